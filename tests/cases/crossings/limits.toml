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
res = "high"
cap = "high"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.89
temp = 85
res = "low"
cap = "low"

[[spec]]
name = "square_law"
figure = "law.square_ratio"
min = 0.8
max = 1.2
unit = "1"

[[spec]]
name = "linear_term"
figure = "law.linear_ratio"
min = 0.9
max = 1.1
unit = "1"

[[spec]]
name = "quiescent"
figure = "law.io0_ratio"
min = 0.9
max = 1.1
unit = "1"
