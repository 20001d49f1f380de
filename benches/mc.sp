* mul4q mc: Iout(0, 0) and the gain ratio at the four points, from operating points of one mismatch sample, iout held at the kit's output level, 0.30 V on SKY130
* The title is a comment as well, because benches/mc_sg13g2.sp includes this deck and sets its own level.
.param ib=10u level=0.3
Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Iref ref iref {ib}
Ix 0 ix dc 0
Iy 0 iy dc 0
Vout iout 0 {level}
Xdut ix iy iout iref vdd 0 mul4q

.control
* Ix runs inside Iy: point k is Ix = -10 + 10 (k mod 3), Iy = -10 + 10 floor(k / 3) uA
dc Ix -10u 10u 10u Iy -10u 10u 10u
let io = i(vout)
let product = 8 * 10u / (10u * 10u)
let offset = io[4] * 1e6
let gain_pp = (io[8] - io[4]) * product
let gain_pm = (io[2] - io[4]) * (-product)
let gain_mp = (io[6] - io[4]) * (-product)
let gain_mm = (io[0] - io[4]) * product
echo "offset_ua = $&offset"
echo "gain_pp = $&gain_pp"
echo "gain_pm = $&gain_pm"
echo "gain_mp = $&gain_mp"
echo "gain_mm = $&gain_mm"
.endc
.end
