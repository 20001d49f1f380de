squaring loop law with io into a resistor instead of a source
.param ib=10u
Vdd vdd 0 {vdd}
Iref vdd iref {ib}
Iin 0 iin dc 0
Rload io 0 30k
Xdut iin io iref vdd 0 sqloop
.end
