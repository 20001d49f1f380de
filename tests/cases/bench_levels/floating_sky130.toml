[[bench]]
name = "law"
deck = "tests/cases/bench_levels/floating_sky130.sp"
