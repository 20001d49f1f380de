* mul4q dc: gain ratio at the four points, supply current over the grid, input resistance, Iout(0, 0) and the family of Iout against Ix, iout held at the kit's output level, 0.30 V on SKY130
* The title is a comment as well, because benches/dc_sg13g2.sp includes this deck and sets its own level.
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
let gain_pp = (io[8] - io[4]) * product
let gain_pm = (io[2] - io[4]) * (-product)
let gain_mp = (io[6] - io[4]) * (-product)
let gain_mm = (io[0] - io[4]) * product
let iout0 = io[4] * 1e6
echo "gain_ratio = $&gain_pp"
echo "gain_ratio = $&gain_pm"
echo "gain_ratio = $&gain_mp"
echo "gain_ratio = $&gain_mm"
echo "iout0_ua = $&iout0"

* supply current over the grid in 5 uA steps, without the reference current
dc Ix -10u 10u 5u Iy -10u 10u 5u
let idd = -i(vdd) * 1e6
let k = 0
while k < length(idd)
  let value = idd[k]
  echo "idd_ua = $&value"
  let k = k + 1
end

* input resistance at ix over Ix at Iy = 20 uA, against its value at Ix = 0
alter iy dc = 20u
dc Ix -20u 20u 1u
let rin = deriv(v(ix))
let centre = rin[20]
let k = 0
while k < length(rin)
  let value = rin[k] / centre
  echo "rin_ratio = $&value"
  let k = k + 1
end

* family of Iout against Ix at five values of Iy, for the datasheet's plot
* The swept value of Iy is saved as a vector so that the record names each curve's Iy itself.
set wr_singlescale
save all @iy[current]
dc Ix -10u 10u 1u Iy -10u 10u 5u
wrdata dc_family.txt i(vout) @iy[current]
.endc
.end
