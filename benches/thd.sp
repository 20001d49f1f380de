* mul4q thd: Ix 10 uA at 1 MHz, Iy 10 uA DC, 31 periods in 1024 samples after 2 us of settling, iout held at the kit's output level, 0.30 V on SKY130
* The title is a comment as well, because benches/thd_sg13g2.sp includes this deck and sets its own level.
.param ib=10u level=0.3
Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Iref ref iref {ib}
Ix 0 ix dc 0 sin(0 10u 1meg)
Iy 0 iy dc 10u
Vout iout 0 {level}
Xdut ix iy iout iref vdd 0 mul4q

.control
* The step is 31 us over 1024 samples, so that linearize gives the coherent record from 2 us on.
tran 30.2734375n 33u 2u 5n
linearize i(vout)
set wr_singlescale
wrdata thd.txt i(vout)
.endc
.end
