include = "tests/cases/datasheet_limits.toml"

[[cell]]
name = "tia"
ports = "in out vdd vss"

[[bench]]
name = "ac"
deck = "tests/cases/datasheet_bench.sp"
