[[bench]]
name = "law"
deck = "benches/law.sp"
