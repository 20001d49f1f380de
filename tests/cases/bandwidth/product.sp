bandwidth case: a product part of 0.125m / (1 + jf / 20 MHz) on a flat feedthrough of 0.5m
Vin in 0 dc 0 ac 1
R1 in p 1k
C1 p 0 7.957747e-12
Gfeed 0 out in 0 0.5m
Gproduct 0 out p 0 0.125m
Vout out 0 0
.control
set wr_singlescale
ac dec 100 100k 10g
wrdata ac_x_pos.txt i(vout)
wrdata ac_y_pos.txt i(vout)
alter gproduct gain = -0.125m
ac dec 100 100k 10g
wrdata ac_x_neg.txt i(vout)
wrdata ac_y_neg.txt i(vout)
.endc
.end
