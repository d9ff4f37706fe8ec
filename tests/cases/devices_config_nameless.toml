# A configuration with a cell that has no name
[[cell]]
ports = "A B"

[[cell]]
name = "devices_row"
