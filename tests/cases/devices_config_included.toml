# The included part of devices_config.toml
[[cell]]
name = "devices_included"
