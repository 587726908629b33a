# Small configuration for the window plot's tests: both ports' window rows
include = "tests/cases/datasheet_config.toml"

[[spec]]
name = "keeper_window_b"
figure = "read_access.window_ratio_b"
min = 1.3
at = {temp = [-40, 125]}
