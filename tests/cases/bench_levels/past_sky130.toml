[[bench]]
name = "dc"
deck = "tests/cases/bench_levels/past_sky130.sp"
