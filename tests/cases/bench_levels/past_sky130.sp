mul4q dc with iout held 1 mV below the kit's output level
.param ib=10u
Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Iref ref iref {ib}
Ix 0 ix dc 0
Iy 0 iy dc 0
Vout iout 0 dc 299m
Xdut ix iy iout iref vdd 0 mul4q
.end
