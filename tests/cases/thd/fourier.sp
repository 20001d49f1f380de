* ideal transfer io = 10u vin + 0.4u vin^2 + 0.4u vin^3 of a 1 V sine at 1 MHz, whose harmonics 1 to 3 are 10.3u, 0.2u and 0.1u
Vin in 0 sin(0 1 1meg)
Bout 0 out I = 10u * v(in) + 0.4u * v(in) * v(in) + 0.4u * v(in) * v(in) * v(in)
Vout out 0 0

.control
set num_threads=1

* The 0.5 ns step holds the error of the straight lines that linearize draws between the transient's points to
* about 1e-5 of the third harmonic.
tran 30.2734375n 32u 1u 0.5n

* fourier takes only the last period of the transient, interpolates it onto fourgridsize points and gives the THD of
* harmonics 2 to nfreqs - 1 over the fundamental; nfreqs = 10 counts harmonics 2 to 9, the same ones as thd_pct.
set nfreqs=10
set fourgridsize=1024
fourier 1meg i(vout)

* 31 periods in 1024 steps from the end of settling at 1 us
linearize i(vout)
set wr_singlescale
wrdata thd.txt i(vout)
.endc

.end
