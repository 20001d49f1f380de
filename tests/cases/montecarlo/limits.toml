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

[[spec]]
name = "gain"
figure = "dc.gain_ratio"
min = 0.8
max = 1.2

[[spec]]
name = "offset"
figure = "mc.offset_ua"
min = -1.0
max = 1.0
samples = 30
statistic = "3sigma"
corners = ["tt", "ss_cold"]

[[spec]]
name = "offset_stretch"
figure = "mc.offset_ua"
min = -0.25
max = 0.25
samples = 30
statistic = "3sigma"
stretch = true

[[spec]]
name = "gain_mismatch_pp"
figure = "mc.gain_pp"
min = 0.8
max = 1.2
samples = 30
statistic = "3sigma"
corners = ["tt", "ss_cold"]

[[spec]]
name = "gain_mismatch_pm"
figure = "mc.gain_pm"
min = 0.8
max = 1.2
samples = 30
statistic = "3sigma"
corners = ["tt", "ss_cold"]

[[spec]]
name = "gain_mismatch_mp"
figure = "mc.gain_mp"
min = 0.8
max = 1.2
samples = 30
statistic = "3sigma"
corners = ["tt", "ss_cold"]

[[spec]]
name = "gain_mismatch_mm"
figure = "mc.gain_mm"
min = 0.8
max = 1.2
samples = 30
statistic = "3sigma"
corners = ["tt", "ss_cold"]
