include = "tests/cases/crossings/limits.toml"

[[cell]]
name = "sqloop"
layout = "build/sky130/sqloop.gds"
schematic = "build/sky130/sqloop.spice"

[[bench]]
name = "law"
deck = "benches/law.sp"

[[fault]]
name = "poly_spacing_cut"
patch = "tests/faults/poly_spacing_cut.patch"
build = ".venv/bin/python -m jalquad.build --kit sky130"
fails = "drc:sqloop/poly.2"

[[spec]]
name = "square_law_stretch"
figure = "law.square_ratio"
min = 0.9
max = 1.1
unit = "1"
stretch = true
