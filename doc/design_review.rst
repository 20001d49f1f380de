Design review findings
======================

The plan of mul4q was reviewed against the specification and "A New Current Mode High Speed Four
Quadrant CMOS Analog Multiplier". Each finding is kept here with the case that fails, its severity,
what the design does about it and the test or run that covers it. A part that is not built yet is
covered by a later issue.

Findings 14 to 16 came from a second reading of the plan. No part of the multiplier is built yet to
simulate them on, so their figures were recomputed from (4) with ideal loops and, for finding 15,
by evaluating the transfer of the two paths numerically. All three held.

Findings 17 and 21 came from ngspice runs on the first signed-off sqloop and on copies of its pair
at 30 times the gate area. The bias direction study in jalquad/analysis/bias.py answers both with
the real bias source of each direction at every corner.

Findings 27 to 30 came from the sizing study of mul4q on SKY130, on the study's schematic at the
chosen sizes, without wiring.

Finding 31 came from the bias direction study of sqloop on SG13G2 in doc/sizing_sg13g2.md, on a
schematic of one loop at the sqloop's loop sizes at every locked corner.

Finding 32 came from the dc bench on the netlist of the first drawn mul4q at every locked corner,
and from the whole signoff run of its layout.

.. list-table::
   :header-rows: 1
   :widths: 4 22 30 8 36 20

   * - #
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Moderate inversion breaks the square law
     - SKY130 tt, W 4 um and 16 um at L 0.5 um: gain ratio 0.92 to 1.50
     - critical
     - L 0.35 um, narrow devices, PMOS about six times the NMOS width; the loop is solved with the
       kit's models at every corner
     - sqloop_sky130 spec rows square_law and linear_term at seven corners; mul4q gain in a later
       issue
   * - 2
     - The SKY130 bias stack does not fit at ss, -40 C, 1.71 V
     - V(gn) 1.81 V with W 1 um and 6 um at L 0.5 um, before the bias source's headroom
     - critical
     - the loop NMOS share one isolated p-well tied to the bias pair's source, and the pair is fed
       from the bottom (findings 17 and 21), so that no current source sits above gn. A trim finger
       on the sink's leg makes up the current that the leg loses at ss_cold (finding 17)
     - sqloop_sky130 spec rows at ss_cold; the headroom table of the sizing study
   * - 3
     - Output compliance at VDD/3
     - SKY130 tt with the output at 0.6 V: the loop PMOS leaves saturation and Io(0) collapses
     - critical
     - The output is held at 0.30 V on SKY130 and 0.60 V on SG13G2, as the locked rows state
     - the law bench holds io at 0.30 V; the compliance window of the sizing study
   * - 4
     - The supply budget does not close with margin
     - moderate inversion gives 97.6 uA at (-10, -10) uA
     - serious
     - the pair fed from the bottom needs no second branch from vdd; the budget recomputed from
       operating points
     - the supply table of the sizing study; mul4q supply_current, which the SKY130 schematic meets
   * - 5
     - Offset misses by about four times
     - 3 sigma of 2.4 to 4.2 uA against 1.0 uA
     - critical
     - a per-device offset table from operating points and the kit's mismatch slopes; the output
       mirror's VDS matched to its input
     - the offset table of the sizing study; mul4q offset, which the SKY130 schematic misses
   * - 6
     - Offset, area and bandwidth collide
     - about 1370 um2 of matched gate area for 1.0 uA
     - critical
     - one optimisation over offset, node capacitance and area
     - decision 3 of the sizing study; mul4q offset, bandwidth and area, listed as missed
   * - 7
     - A -3 dB search misses peaking
     - the direct and mirrored paths of X leave a zero that lifts the gain by 3 dB
     - serious
     - bandwidth is where the gain leaves a 3 dB window around its 1 MHz value, as the locked row
       states, and is also taken on each input's product part, half the difference of its responses
       at the two signs of the other input, which the input's feedthrough cannot fill in
     - benches/ac.sp at both signs of the DC operand, the edge search of
       ``jalquad.measure.bandwidth`` and its tests in tests/test_bandwidth.py
   * - 8
     - (33) as printed disagrees with (31)
     - delta 0.2: (31) gives 1.078, 0.998 and 0.928, (33) gives 0.725, 0.800 and 0.875
     - serious
     - the mismatch law is derived from (31) and (33) is evaluated beside it
     - tests/test_hand.py and the analysis of the squaring loop and the multiplier
   * - 9
     - A bias tree with five outputs is refused
     - ``BiasTree(k, outputs=5)`` raised
     - serious
     - the tree's spare outputs are tied to vss, where they stand as dummies
     - tests/test_multiplier.py
   * - 10
     - Make goals wipe each other's runs
     - every signoff run empties its output folder
     - serious
     - each goal of the Makefile passes its own ``--out``
     - tests/test_makefile.py
   * - 11
     - A half-width PMOS fault can pass
     - on L1 the gain subtracts Iout(0, 0); on L4 the THD bench holds Iy at DC
     - serious
     - the fault is planted on L3's PMOS
     - the fault entries, which come with mul4q's layout
   * - 12
     - A missing guard ring is invisible to the latch-up rules
     - with ties inside, removing the ring changes nothing that LU.2 sees
     - serious
     - every device carries its own tap, and the project's closure rule asks for a closed p-tap
       ring on vss around every device
     - tests/test_guardring_rule.py and the fault guard_ring_missing of sqloop_sky130
   * - 13
     - CI time
     - 55 to 100 minutes estimated against 60
     - serious
     - rin in the dc deck, offset from an operating point, whole runs timed
     - the CI log's closing time, with mul4q's benches on its schematic
   * - 14
     - Gain is signed off without mismatch
     - ideal loops and an output mirror 3 % high: Iout(0, 0) is -0.6 uA and passes the offset row,
       while the gain ratio at (-10, -10) uA is 0.73
     - serious
     - the mc bench prints the gain ratio at each of the four points from the same samples as
       offset_ua, and the four locked rows gain_mismatch_pp, _pm, _mp and _mm each hold one point's
       mean +- 3 sigma within 0.8 to 1.2 at every corner
     - mul4q gain_mismatch_pp to gain_mismatch_mm on both kits; the SKY130 layout misses all four
       after extraction
   * - 15
     - The output mirror pole budget holds only for Iy = +10 uA
     - with L1 and L2 driving iout directly, a single pole p in path B lifts the gain 3 dB at
       0.38 p for Iy = +10 uA but at 0.21 p for Iy = -10 uA, so a 130 MHz mirror gives 27 MHz
     - critical
     - path B poles at 240 MHz or more for a direct path A, or matched paths; the structure is
       chosen from operating points before layout
     - mul4q bandwidth at both signs of the DC operand, which the SKY130 layout misses after
       extraction; the pole tables of the sizing study, with and without the extracted wiring
   * - 16
     - Offset is held only at tt
     - an output mirror 2 % high at ss_cold gives Iout(0, 0) = -0.4 uA and 1.3 uA of
       \|mean\| + 3 sigma there, while the gain rows read 1.14 and 0.82 and pass
     - serious
     - the locked offset row runs its 30 samples at every corner, and the mc bench prints
       Iout(0, 0) at each
     - mul4q offset at seven corners; the SKY130 layout misses it after extraction at ff_cold
   * - 17
     - The sqloop misses at ss_cold through its bias, not its loop
     - the first signed-off sqloop misses its square and quiescent rows at ss_cold, while an ideal
       10 uA into gn meets them at all seven corners and leaves 89 mV for the source that feeds gn
     - critical
     - the study compares a pair fed from the top, with a level device that drops less when cold
       and a wider source, against a pair fed from the bottom, each with one current source in
       series with the pair; sqloop is fed from the bottom. At ss_cold the sink's leg sits 0.43 V
       below its diode and an equal leg sinks only 0.95 of iref, so the leg is made 6 % wider than
       the diode by one trim finger
     - sqloop_sky130 spec rows at ss_cold; tests/test_bias.py
   * - 21
     - The offset remedy takes the headroom
     - at 30 times the gate area with the same W/L, V(gn) rises to 1.672 V at ss_cold with an ideal
       source, leaving 38 mV
     - serious
     - the direction is chosen at the loop sizes that the offset row needs, which sqloop now has
     - sqloop_sky130 spec rows at ss_cold
   * - 27
     - L2 leaves strong inversion at the ends of the specified input range
     - at \|Ix + Iy\| = 20 uA one device of L2 carries about 0.4 uA by (4), so the gain ratios of
       the four points spread by up to 0.30 at one corner (0.843 to 1.142 at ss_hot), and the THD
       from the static transfer reaches 4.05 % at ff_cold
     - serious
     - the pfet to nfet width ratio of the loop unit and a common copy trim centre the gain ratio
       within 0.8 to 1.2 at all seven corners; the THD row stays predicted to miss
     - mul4q gain and thd; the SKY130 layout meets gain and misses thd after extraction
   * - 28
     - The copies' PMOS diode node is the slowest pole, and both paths share it
     - with the copies sized for the gain spread, that node's pole lies at 11 to 14 MHz, and the
       predicted bandwidth is 15 MHz at sf against the 50 MHz row
     - critical
     - none within the area row; the study tabulates bandwidth against the gain spread over the
       areas of path B and the copies, and the bandwidth row is predicted to miss
     - mul4q bandwidth; the SKY130 layout misses it after extraction
   * - 29
     - Path B's replica adds a systematic offset
     - the replica that holds path B's input drain at iout's voltage passes its current through
       iout and takes it out again through a second sink, and the two legs differ by their drain
       voltages, so Iout(0, 0) is +0.17 to +0.28 uA before mismatch
     - serious
     - listed with the offset row, which is predicted to reach 1.29 uA at ff_cold
     - mul4q offset; the SKY130 layout misses it after extraction
   * - 30
     - The conveyors' NMOS run in triode under GN = vdd
     - the conveyor's NMOS has its gate on vdd and its drain on a PMOS diode from vdd, so its VDS
       falls 164 to 431 mV short of Vdsat, and Rin at ix over Ix from -20 to +20 uA at Iy = 20 uA
       runs from 0.376 to 1.303 of its value at zero input
     - minor
     - none; the copies stay exact by Kirchhoff's current law, and rin_flatness is a stretch row
     - rin_flatness, printed and not gating
   * - 31
     - On SG13G2 the pair fed from the top through a PMOS mirror misses the law rows
     - with a diode on gp as the level device, the mirror into gn keeps 23 to 42 mV at ss_cold and
       the square ratio reaches 2.1 to 3.6 there. Gated on gn, the level device leaves the mirror
       0.79 V, but the loop NMOS drain sits at vdd while the bias NMOS diode's does not, and the
       quiescent ratio reaches 1.136 at ff_cold
     - serious
     - the pair is fed from the bottom as on SKY130, with GN on vdd, so that both NMOS drains sit
       at vdd. The square ratio then runs from 1.048 to 1.110 and the sink keeps 432 mV above its
       Vdsat
     - sqloop_sg13g2 spec rows, signed off after extraction
   * - 32
     - A copy ratio set by finger width carries the narrow-width effect
     - the study set the copies' ratio by width, 8 um diode fingers against 5.71 um legs. Drawn in
       one common-centroid array, every finger has one width, and at that width and the same trim
       the gain ratio at ss_cold rose from 0.845 to 1.188 on the study's schematic to 0.930 to
       1.257, against 1.2
     - serious
     - the copies keep one finger width, and two longer trim fingers in the diode set the ratio;
       the study's schematic now holds the same fingers, and the trim centres the gain ratio on the
       gain row's geometric middle, 0.980
     - mul4q gain, met after extraction from 0.804 at ss_hot to 1.197 at ss_cold
