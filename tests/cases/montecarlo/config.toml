include = "tests/cases/montecarlo/limits.toml"

[[cell]]
name = "mul4q"
layout = "build/sky130/mul4q.gds"
schematic = "build/sky130/mul4q.spice"

[[bench]]
name = "mc"
deck = "benches/mc.sp"

[[bench]]
name = "dc"
deck = "benches/dc.sp"
