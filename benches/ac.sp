* mul4q ac: responses from each input at both signs of the other, for bw_mhz, and the feedthrough from ix at Iy = 0, iout held at the kit's output level, 0.30 V on SKY130
* The title is a comment as well, because benches/ac_sg13g2.sp includes this deck and sets its own level.
.param ib=10u level=0.3
Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Iref ref iref {ib}
Ix 0 ix dc 0 ac 0
Iy 0 iy dc 0 ac 0
Vout iout 0 {level}
Xdut ix iy iout iref vdd 0 mul4q

.control
* Each response goes to its own record, because the product part takes two of them and the edge search is
* the post script's.
set wr_singlescale

* ix at Iy = +10 and -10 uA
alter @ix[acmag] = 1
alter @iy[acmag] = 0
alter ix dc = 0
alter iy dc = 10u
ac dec 100 100k 10g
wrdata ac_x_pos.txt i(vout)
alter iy dc = -10u
ac dec 100 100k 10g
wrdata ac_x_neg.txt i(vout)

* iy at Ix = +10 and -10 uA
alter @ix[acmag] = 0
alter @iy[acmag] = 1
alter iy dc = 0
alter ix dc = 10u
ac dec 100 100k 10g
wrdata ac_y_pos.txt i(vout)
alter ix dc = -10u
ac dec 100 100k 10g
wrdata ac_y_neg.txt i(vout)

* feedthrough from ix at Iy = 0, at 1 MHz, where the product's gain is zero
alter ix dc = 0
alter iy dc = 0
alter @ix[acmag] = 1
alter @iy[acmag] = 0
ac dec 100 100k 10g
let through = mag(i(vout))
meas ac feedthrough find through at=1e6
.endc
.end
