[[bench]]
name = "law"
deck = "tests/cases/bench_levels/absent.sp"
