# A small configuration for the datasheet generator's tests, with one row of its own
include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "miscounts"
figure = "divider.miscounts"
max = 0
about = "divider cycles whose count differs from the ratio"
