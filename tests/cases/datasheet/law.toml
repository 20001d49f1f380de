include = "tests/cases/datasheet/limits.toml"

[[bench]]
name = "law"
deck = "benches/law.sp"
