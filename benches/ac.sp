mul4q ac: bandwidth from each input at both signs of the other, and the feedthrough from ix at Iy = 0
.param ib=10u
Vdd vdd 0 {vdd}
Vref ref 0 {vdd}
Iref ref iref {ib}
Ix 0 ix dc 0 ac 0
Iy 0 iy dc 0 ac 0
Vout iout 0 0.3
Xdut ix iy iout iref vdd 0 mul4q

.control
* X at Iy = +10 and -10 uA, then Y at Ix = +10 and -10 uA
let case = 0
while case < 4
  if case < 2
    alter ix dc = 0
    alter @ix[acmag] = 1
    alter @iy[acmag] = 0
    if case = 0
      alter iy dc = 10u
    else
      alter iy dc = -10u
    end
  else
    alter iy dc = 0
    alter @iy[acmag] = 1
    alter @ix[acmag] = 0
    if case = 2
      alter ix dc = 10u
    else
      alter ix dc = -10u
    end
  end
  ac dec 100 100k 10g

  * the lowest frequency above 1 MHz where the gain leaves 3 dB around its value at 1 MHz, either way
  let gain = mag(i(vout))
  let f = real(frequency)
  let k = 0
  while f[k] < 0.999999e6
    let k = k + 1
  end
  let reference = gain[k]
  let edge = f[length(f) - 1]
  let found = 0
  while k < length(f)
    if found = 0
      if gain[k] < reference / sqrt(2) | gain[k] > reference * sqrt(2)
        let edge = f[k]
        let found = 1
      end
    end
    let k = k + 1
  end
  let bw = edge / 1e6
  echo "bw_mhz = $&bw"
  let case = case + 1
end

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
