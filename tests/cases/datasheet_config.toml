# Small configuration for the datasheet tests: project part
include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "keeper_window"
figure = "read_access.window_ratio"
min = 1.3
at = {temp = [-40, 125]}

[[spec]]
name = "keeper_hold"
figure = "lbl.hold_drop_mv"
max = 100
unit = "mV"

[[spec]]
name = "sample_access"
figure = "read_access.t_access_ns"
stretch = true
samples = 2
unit = "ns"
corners = ["ss_cold"]
reason = "test"
