[[bench]]
name = "law"
deck = "tests/cases/bench_levels/past_sg13g2.sp"
