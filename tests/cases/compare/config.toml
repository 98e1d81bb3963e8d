# Project rows for the comparison tests
include = "tests/cases/compare/limits.toml"

[[spec]]
name = "track"
figure = "sine.track_error_pct"
max = 0.05

[[spec]]
name = "offset"
figure = "ota_offset.offset_mv"
max = 2
samples = 30
statistic = "sigma"
