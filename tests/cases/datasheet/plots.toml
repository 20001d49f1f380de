kind = "analog"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.71
temp = -40

[[bench]]
name = "dc"
deck = "benches/dc.sp"

[[bench]]
name = "ac"
deck = "benches/ac.sp"
post = ".venv/bin/python -m jalquad.measure.bandwidth"

[[bench]]
name = "thd"
deck = "benches/thd.sp"
post = ".venv/bin/python -m jalquad.measure.thd --periods 3 --samples 64"

[[bench]]
name = "mc"
deck = "benches/mc.sp"

[[spec]]
name = "thd"
figure = "thd.thd_pct"
max = 3.0
unit = "%"

[[spec]]
name = "bandwidth"
figure = "ac.bw_mhz"
min = 50
unit = "MHz"

[[spec]]
name = "offset"
figure = "mc.offset_ua"
min = -1.0
max = 1.0
unit = "uA"
samples = 4
statistic = "3sigma"

[[spec]]
name = "gain_mismatch_pp"
figure = "mc.gain_pp"
min = 0.8
max = 1.2
unit = "1"
samples = 4
statistic = "3sigma"

[[spec]]
name = "offset_stretch"
figure = "mc.offset_ua"
min = -0.25
max = 0.25
unit = "uA"
samples = 4
statistic = "3sigma"
stretch = true
