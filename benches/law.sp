* squaring loop law: Io against Iin, with io held at the kit's output level, 0.30 V on SKY130
* The title is a comment as well, because benches/law_sg13g2.sp includes this deck and sets its own vdd and level.
.param vdd=1.8 ib=10u level=0.3
Vdd vdd 0 {vdd}
Iref vdd iref {ib}
Iin 0 iin dc 0
Vio io 0 {level}
Xdut iin io iref vdd 0 sqloop

.control
dc Iin -20u 20u 10u
let io = i(vio)

* sweep points: -20, -10, 0, +10, +20 uA
let square10 = (io[3] + io[1] - 2 * io[2]) * 8 * 10u / (10u * 10u)
let square20 = (io[4] + io[0] - 2 * io[2]) * 8 * 10u / (20u * 20u)
let linear10 = (io[3] - io[1]) / 10u
let linear20 = (io[4] - io[0]) / 20u
let quiescent = io[2] / 10u
echo "square_ratio = $&square10"
echo "square_ratio = $&square20"
echo "linear_ratio = $&linear10"
echo "linear_ratio = $&linear20"
echo "io0_ratio = $&quiescent"
.endc
.end
