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
name = "square_law"
figure = "law.square_ratio"
min = 0.8
max = 1.2

[[spec]]
name = "quiescent"
figure = "law.io0_ratio"
min = 0.9
max = 1.1
