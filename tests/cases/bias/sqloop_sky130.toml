kit = "sky130"

[[spec]]
name = "square_law"
figure = "law.square_ratio"
min = 0.8
max = 1.2

[[spec]]
name = "linear_term"
figure = "law.linear_ratio"
min = 0.9
max = 1.1
