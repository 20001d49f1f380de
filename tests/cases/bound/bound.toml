# one kit with one device, for the tests of constant

[sky130]
ngspice = "ngspice-45"

[sky130.nmos]
device = "sky130_fd_pr__nfet_01v8_lvt"
kn = 1.2e18
