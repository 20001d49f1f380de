Design review findings
======================

The plan of mul4q was reviewed against the specification and "A New Current Mode High Speed Four
Quadrant CMOS Analog Multiplier". Each finding is kept here with the case that fails, its severity,
what the design does about it and the test or run that covers it. The rows of a part that is not
built yet, and every row that is not met, stand in the pending list with their reasons.

Findings 14 to 16 came from a second reading of the plan. No part of the multiplier is built yet to
simulate them on, so their figures were recomputed from (4) with ideal loops and, for finding 15,
by evaluating the transfer of the two paths numerically. All three held.

Findings 17 and 21 came from ngspice runs on the first signed-off sqloop and on copies of its pair
at 30 times the gate area. The bias direction study in jalquad/analysis/bias.py answers both with
the real bias source of each direction at every corner.

Findings 18 to 20, 22 and 23 came from the same reading of the changed plan as finding 21, with
arithmetic and with ngspice on the built sqloop and on scaled copies of its pair. Findings 24 to 26
came from a schematic prototype of the paper's form on SKY130 at tt, with ideal input copies and 30
mismatch samples.

Findings 27 to 30 came from the sizing study of mul4q on SKY130, on the study's schematic at the
chosen sizes, without wiring.

Finding 31 came from the bias direction study of sqloop on SG13G2 in doc/sizing_sg13g2.md, on a
schematic of one loop at the sqloop's loop sizes at every locked corner.

Finding 32 came from the dc bench on the netlist of the first drawn mul4q at every locked corner,
and from the whole signoff run of its layout.

Findings 33 to 37 came from a third reading of the plan after the first layout of mul4q on SKY130,
with arithmetic on (4) and ngspice operating points on SKY130 at five corners, without Monte Carlo
or AC. They concern the folded structure, in which L3 and L4 are taken at their NMOS drains
through a PMOS fold in place of path B's mirror. The sizing study of mul4q on SKY130 answers them
in its section Bound table, which counts every stage of each candidate structure with the mirror
constant of the kit's devices that ``make bound`` measures.

Findings 38 to 41 came from the layout of the redesigned mul4q on SKY130: its whole signoff run
after extraction, ngspice operating points of the extracted netlist at tt at (-10, -10), (0, 0) and
(+10, +10) uA, AC runs at ss_hot with the wiring of one net removed at a time, attempts at path B on
the study's schematic through ``signoff sim``, and the proof of the extracted cell.

Findings 42 to 48 came from mul4q on SG13G2: ``signoff sim`` of the dc, ac and thd benches on its
schematic at every locked corner with one lever changed at a time, the DRC of its layout, the
project's IHP rules, and its whole signoff run with faults.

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
     - sqloop_sky130 spec rows square_law and linear_term at seven corners; mul4q gain at seven
       corners, which the SKY130 layout meets after extraction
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
     - every bench of a configuration holds io or iout at its kit's output level, as
       tests/test_bench_levels.py checks; the compliance window of the sizing study
   * - 4
     - The supply budget does not close with margin
     - moderate inversion gives 97.6 uA at (-10, -10) uA
     - serious
     - the pair fed from the bottom needs no second branch from vdd; the budget recomputed from
       operating points
     - the supply table of the sizing study; mul4q supply_current at seven corners, which the
       SKY130 layout meets after extraction
   * - 5
     - Offset misses by about four times
     - 3 sigma of 2.4 to 4.2 uA against 1.0 uA
     - critical
     - a per-device offset table from operating points and the kit's mismatch slopes; the output
       mirror's VDS matched to its input
     - the offset table of the sizing study, set beside a Monte Carlo of the whole cell at tt;
       mul4q offset with 30 samples at every corner, which the SKY130 layout misses after
       extraction and the pending list holds with its three attempts and the figure of ``make mc``
       with 300 samples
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
     - the time that CI prints at its end; the minutes of each bench in the SKY130 configuration
       of mul4q, set from a whole run of its layout on two cores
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
   * - 18
     - The opposite-type mirror structure, as first written, inverts the product
     - with path A through its own NMOS mirror and L3 and L4 through a PMOS mirror, L2 at
       +(Ix + Iy) and L3 and L4 at -Ix / 2 and -Iy / 2 give Iout = -Ix Iy / (8 IB), a gain ratio
       of -1.000 at all four points
     - serious
     - the inputs u2 = Ix - Iy, u3 = -Ix / 2 and u4 = +Iy / 2 keep the sign, checked against (4),
       and need positive copies of Y. Path A stayed direct, so this structure was not built and
       L2 takes the negated sum as in the paper
     - decision 2 of the sizing study; mul4q gain, which the SKY130 layout meets after extraction
   * - 19
     - That structure loses law (4) on SKY130
     - a PMOS diode of W 16 um, L 2 um on the L3 and L4 NMOS drains leaves them 23 mV above their
       sources, and the square and quiescent ratios read 1.66 and 0.71 at ss_cold, 2.88 and 0.44 at
       30 times the gate area
     - serious
     - the PMOS mirror would need a level-shifted input with a headroom row of its own. The
       structure was not built, since path A stayed direct, and the loop NMOS drains stay on vdd
     - decision 2 and the headroom table of the sizing study
   * - 20
     - A common-gate NMOS cannot carry path A
     - the L1 and L2 drains already source current into the node, so an NMOS with its source on
       iout and a fixed gate runs in triode below 32.5 uA and its pole moves with the signal. As a
       diode it lifts the drains to 0.91 to 1.02 V, where Io(0) falls to 0.165 of its value at
       ss_cold
     - serious
     - only a PMOS common-gate stage gated near V(GP) - Vov could carry path A, with its pole
       matched to path B's by added capacitance at all seven corners. Path A stayed direct,
       because that match would slow both paths
     - decision 2 and the pole tables of the sizing study; mul4q bandwidth, which the pending list
       holds
   * - 21
     - The offset remedy takes the headroom
     - at 30 times the gate area with the same W/L, V(gn) rises to 1.672 V at ss_cold with an ideal
       source, leaving 38 mV
     - serious
     - the direction is chosen at the loop sizes that the offset row needs, which sqloop now has
     - sqloop_sky130 spec rows at ss_cold
   * - 22
     - A mirror sized for the offset row fails gain_mismatch
     - path B rises from 20 to 31.25 uA at (-10, -10) uA, so the gain ratio there moves by several
       times the output mirror's ratio error. 40 um2 a unit at gm/ID 8 gives 0.85 % of ratio sigma
       and a 3 sigma gain ratio of 0.77 with ideal loops
     - serious
     - gain_mismatch is a sizing constraint beside offset and bandwidth, and the collision of the
       gain_mismatch and bandwidth rows is stated with the figures of each area
     - decision 3 and the gain over mismatch table of the sizing study; mul4q gain_mismatch_pp to
       gain_mismatch_mm and bandwidth, which the SKY130 layout misses after extraction and the
       pending list holds with their three attempts
   * - 23
     - A level-shifted path B has two poles
     - with two equal poles the gain leaves the 3 dB window at 0.108 p for Iy = -10 uA, so each must
       lie at 464 MHz or more
     - minor
     - the pole table names the nodes of each path and gives each node's pole at every corner
     - the pole tables of the sizing study, with and without the extracted wiring
   * - 24
     - A plain diode cannot be the SKY130 path B mirror
     - its input sits at 0.59 to 0.66 V, which takes the L3 and L4 PMOS out of saturation, so
       Iout(0, 0) is 9.9 uA and the gain ratio at (+10, +10) uA is -1.05
     - critical
     - path B is a ``TrackingMirror``, an NMOS mirror at twice its input whose input drain is held
       at iout's voltage through a cascode gated from a replica on iout
     - the headroom table of the sizing study; mul4q gain, which the SKY130 layout meets after
       extraction
   * - 25
     - The loop drain voltage sets the offset
     - path B's input at 0.2 or 0.4 V in place of iout's 0.30 V moves Iout(0, 0) by -1.21 or
       +1.73 uA
     - serious
     - the replica holds path B's input drain at iout's voltage, and the compliance table gives the
       window of V(iout) over which Iout(0, 0) holds
     - the compliance table of the sizing study; mul4q offset at seven corners, which the pending
       list holds
   * - 26
     - The loops' own mismatch needs about 15 times the sqloop's gate area for gain_mismatch
     - the loops alone give a gain sigma at (-10, -10) uA of 0.19 at the sqloop's unit and 0.088 at
       five times its gate area, against 0.067 with a perfect mirror and a mean of exactly 1
     - critical
     - the loop unit is sized for the offset and gain rows, with the bias pair fed from the bottom
       to keep the headroom; a row that cannot close stays in the pending list
     - the gain over mismatch table of the sizing study, with each group's share; mul4q
       gain_mismatch_pp to gain_mismatch_mm and area, which the pending list holds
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
   * - 33
     - The fold as written does not multiply
     - L3 and L4 at half scale, fed +Ix / 2 and +Iy / 2, pass Io(-Ix) / 2 and Io(-Iy) / 2 through a
       1:1 common gate where path B had a leg of twice its input. Iout(0, 0) is then 10 uA and the
       gain ratio reads -2.50 at (+10, +10) uA and 5.50 at (-10, -10) uA
     - critical
     - L3 and L4 at full scale, fed +Ix and +Iy at ratio 1, which doubles their current and the
       fold's. The fold is not built and stands only as a candidate in the bound table
     - the bound table of the sizing study (``make sizing KIT=sky130``), which counts every stage of
       each candidate
   * - 34
     - The fold breaks the supply row
     - the fold's source carries Io(-Ix) + Io(-Iy), 31.25 uA at (-10, -10) uA, so the supply
       reaches at least 112.5 uA there, and 117.5 to 132.5 uA with the extra copy stage
     - serious
     - loops at scale a with copies at sqrt(a) keep the product, and L2's input limit becomes
       4 IB sqrt(a). At a = 1/2 the fold draws 81 to 96 uA before channel-length modulation
     - the bound table of the sizing study, with each candidate's supply; mul4q supply_current at
       every corner
   * - 35
     - The fold node adds offset and gain error
     - a common gate of W 20 um, L 0.5 um gated from a replica, with an ideal 35 uA source and a
       matched sink, shifts Iout(0, 0) by +0.29 to +0.38 uA over five corners. The node falls 80 to
       104 mV from (0, 0) to (-10, -10) uA, which moves the gain ratio there by +0.07 to +0.42, and
       at 1.71 V the loop NMOS needs its drain above 1.53 to 1.56 V, which leaves 0.15 to 0.18 V
       for the fold rather than 0.3 V
     - serious
     - a fold needs the L1 and L2 drains held at a replica of its node, a regulated common gate
       with its stability shown, and the drain-voltage terms in the offset and gain budgets. The
       bound table lists these terms as not computed, so the fold's figures there are lower
       bounds, and the fold is not built
     - the bound table of the sizing study, with the fold node's terms; mul4q offset and gain at
       every corner
   * - 36
     - The fold needs an inverting copy stage in one path
     - L2 and L3 take opposite signs of Ix, so each input needs one more mirror, in one path only,
       whose pole must reach 240 MHz. At 5 uA the mirror constant gives that stage 3.7 % (NMOS) or
       5.0 % (PMOS) of ratio sigma, 0.66 uA of offset and 0.67 to 0.88 of gain 3 sigma at
       (-10, -10) uA from that stage alone
     - serious
     - the stage is counted in the bound table, which leaves the fold no better than the present
       structure, so the fold is not the design's choice
     - the bound table of the sizing study; the mirror constant of each kit's devices, which
       ``make bound KIT=...`` measures into the mirror speed-accuracy constant document
   * - 37
     - The fixed source and sink, and the density target
     - a source and a sink from different mirror chains reach iout 1:1, so 0.3 uA of 3 sigma at
       35 uA needs about 1600 um2 of gate. 1486 um2 of device diffusion needs a utilisation of 59 %
       to fit 2500 um2
     - medium
     - every fixed pair is budgeted in the offset and area tables, and the next layout of mul4q
       targets a utilisation of 60 %
     - the bound table of the sizing study, with its fixed pairs counted; mul4q area, which the
       pending list holds until the next layout

   * - 38
     - Path B's input drain follows the cascode and not iout
     - on the layout of 2405 um2, at (-10, -10) uA at tt the extracted path B sank 2.033 times its
       input of 16.1 uA, and at (+10, +10) uA 2.006 times 6.2 uA, because its input drain sits one
       cascode VGS at that current below a replica biased at a fixed current. The 0.53 uA excess
       gave a gain of 0.586 at (-10, -10) uA at tt and 0.426 at sf
     - serious
     - the gain row is unmet and pending. Path B at L 1.5 and 2 um gave 0.481 and 0.512 at sf on the
       schematic with the bandwidth at 24.7 and 13.0 MHz, and a cascode on its output matched to
       the input's gave 0.623 at fs and 57.3 MHz, the rest of the skew coming from the copies'
       output conductance, so no attempt is laid out
     - mul4q gain at every corner in every whole run; the pending list's gain row
   * - 39
     - The wiring takes a third of the bandwidth
     - on its schematic the redesign reaches 75.4 MHz at ss_hot. The first dense floor gave 44.0 MHz
       after extraction, with 21 to 23 fF of wiring on path B's input b, and the run without b's
       wiring gave 62.7 MHz
     - serious
     - L3 and L4 lie next to the bias pair under path B, which puts b's wiring at 16.1 fF and the
       bandwidth at 50.45 MHz at ss_hot after extraction, a margin of 0.9 %. With L3 and L4 side by
       side and the bias pair at the end of the row the margin was 3 %, and the mirrored order was
       kept for the matching of each loop to the bias pair
     - mul4q bandwidth and its six conditions at every corner in every whole run
   * - 40
     - The utilisation stays below the density target
     - the laid-out redesign holds 605 um2 of device diffusion in 2410 um2, a utilisation of 25.1 %,
       against the library's target of 60 % (finding 37)
     - low
     - the area row is met because the redesign has less than half the first design's diffusion;
       the wells of seven PMOS groups, the pocket's ring and its spacing to the wells, and the
       channels take the rest. The datasheet prints the figure
     - the utilisation in the datasheet of every block, from the layout that the run signed off
   * - 41
     - The extraction names a shared column either way
     - fingers that share a column come out of the extraction with drain and source in either
       order, so the proof found two of the bias pair's four fingers and fitted IB at 5.16 uA
     - medium
     - the proof counts a finger of the bias pair with its gate on either terminal and s on the
       other, and fits IB at 10.33 uA
     - the proof's tests with the pair's device written in both orders
   * - 42
     - The NMOS copies' output conductance skews the gain on SG13G2
     - with the copies at L 0.5 um the schematic gives a gain of 1.64 at (+10, +10) uA and 0.53 at
       (-10, -10) uA at tt. The PMOS copies at L 2 um change nothing, the NMOS copies at L 2 um give
       1.03 and 0.78
     - serious
     - the NMOS copies run at L 2 um and W 1 um, and the copies at ratio 1, which centres the gain at
       0.881 to 1.062 over the corners after extraction
     - mul4q gain on SG13G2 at every corner in every whole run
   * - 43
     - Path B's input drain follows iout only at one current
     - the cascode at 4 units meets the replica's current density at 5 uA, where path B's input runs
       from 5.6 to 15.9 uA; on SG13G2 16 units put that point at the middle of the range and raise the
       worst gain from 0.78 to 0.86 on the schematic with the copies at L 2 um. On SKY130 the same
       lever gives 0.654 at sf and 65.3 MHz on the schematic, which the wiring would take below 50 MHz
     - medium
     - path B's cascode has 16 units on SG13G2 and 4 on SKY130, where the gain row is unmet and
       pending
     - mul4q gain and bandwidth on both kits in every whole run
   * - 44
     - The kit's PCell library shares one file under /tmp between KLayout runs
     - the library writes and deletes a file of a fixed name under /tmp as it loads, and two fault
       builds that drew a new PCell at once broke each other, so the fault bias_ratio_doubled ended
       in an error rather than a catch
     - medium
     - the PCell runs take turns through a lock in the cache folder, and all seven faults of mul4q on
       SG13G2 ran
     - the faults of mul4q on SG13G2 in every whole run
   * - 45
     - A long substrate tie breaks the kit's latch-up reach
     - a tap of its own on a 16-finger device or a 23 um diffusion had one contact at its end, and
       the kit's rule lets a tie reach no more than 6 um beyond a contact
     - medium
     - such a tap takes a contact on a pad of its own under each column whose strip leaves away from
       it
     - the DRC of every SG13G2 layout; the test of a long tie's contacts
   * - 46
     - The spines are wide metal under the project's IHP rule
     - spines 0.4 um wide stood 0.21 to 0.23 um apart, where metal beside a line wider than 0.39 um
       needs 0.24 um over a run of 1 um
     - low
     - spines keep the wide-metal spacing on a kit that has the rule
     - ``make rules KIT=sg13g2`` on every SG13G2 layout
   * - 47
     - The rows of a two-row array meet across the tap
     - in a two-row array whose rows hold different numbers of units, a rail strip of one row ran
       across the tap to 80 nm from a drain strip of the other on SG13G2's taller cells
     - medium
     - the shorter row ends in dummy fingers on rail, and every rail ends on the tap's far side
     - the DRC of both multipliers; the test of a two-row array's metal1 spacing
   * - 48
     - mul4q on SG13G2 does not fit the area row
     - the layout is 2611 um2, of which the six wiring channels take a third of the height, and
       each of six PMOS groups keeps an n-well enclosure of 0.62 um and a spacing of 1.8 um
     - medium
     - the area row is unmet and pending with its three attempts
     - mul4q area on SG13G2 in every whole run
   * - 49
     - THD misses at fs, 1.71 V and -40 C
     - mul4q on SKY130 gave 3.15 % against 3 %
     - low
     - the loop PMOS widened to 3.07 um, and a row keeps the case
     - thd_fs_cold in every whole run
   * - 50
     - No input drive is named for the bandwidth
     - 70 fF at each input fails the product part at fs, 1.71 V and 85 C
     - low
     - the README names the drive beside the bandwidth
     - the README's mul4q section
   * - 51
     - A wider loop PMOS lost the gain at ss_cold
     - 3.15 um gave 0.789 at (-10, -10) uA
     - low
     - the loop PMOS is 3.07 um, where both rows hold, and a row keeps the case
     - gain_ss_cold in every whole run
