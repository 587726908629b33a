# Small configuration for the datasheet tests: a row on a bench with no known source
include = "tests/cases/datasheet_limits.toml"

[[spec]]
name = "noise_floor"
figure = "nobench.noise_uv"
max = 10
unit = "uV"
