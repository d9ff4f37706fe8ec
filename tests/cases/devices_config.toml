# A configuration whose cells are split over an included file
include = ["tests/cases/devices_config_included.toml"]

[library]
layout = "build/gds/{cell}.gds"

[[cell]]
name = "devices_top"  # the top cell
ports = "A B"

[[bench]]
name = "devices_bench"

[[cell]]
name = "devices_row"
