# jalquad

jalquad is a Python library of typed layout primitives for current-mode analog design. Each
primitive is one object that checks its sizes on construction and writes a SPICE subcircuit, a GDS
cell, a LEF macro and an xschem symbol from a single pin list, and a block with a model also a
Verilog-A model. The library is proved on mul4q, a translinear
four-quadrant current multiplier after "A New Current Mode High Speed Four Quadrant CMOS Analog
Multiplier" (Baharmast, Azhari and Mowlavi). Its first signed-off cell is `sqloop`, the translinear
squaring loop of that paper's section II.A, on SKY130 and on IHP SG13G2.

## Set-up

On a fresh machine `make signoff` and `make test` do all the set-up, because each first runs `make
setup` when `.venv` is missing or older than pyproject.toml.

| command | what it does |
|---|---|
| `make setup` | creates the Python environment in `.venv` and installs jalquad into it with its test packages (`pip install -e ".[test]"`) |
| `make signoff` | builds the views of every block of the kit, sqloop and mul4q on SKY130, under build/sky130 (`make build`), then signs off one configuration, `signoff/$(BLOCK)_$(KIT).toml`, by default sqloop on SKY130, into build/signoff/sqloop_sky130 |
| `make test` | runs the tests (`.venv/bin/python -m pytest -q`) |

`make build`, `make drc`, `make lvs`, `make pex`, `make sim` and `make closure` run the parts on
their own, each into its own run folder. `make datasheet` writes doc/$(BLOCK)_$(KIT).md from the
latest whole run that `make signoff` left. It refuses a run that ended SIGNOFF FAIL or ERROR, a
missing configuration or a missing run, and then leaves the committed datasheet as it was; for a
missing run it names the `make signoff` with the same `BLOCK` and `KIT` that makes one. `KIT`
and `BLOCK` choose the configuration, `signoff/$(BLOCK)_$(KIT).toml`. A `BLOCK` and `KIT` that name
no configuration stop `make signoff`, `drc`, `lvs`, `pex`, `sim` and `datasheet` before anything
runs, naming the configurations that exist, and a `KIT` that is not a known kit stops every goal
that takes one, naming the known kits. CI runs `bash .ci/run`, which runs the tests, builds every view
from source, runs `signoff run` whole on every configuration under signoff/ and prints
signoff/pending.

### Goals

Each goal signs off or measures one configuration, `signoff/$(BLOCK)_$(KIT).toml`, by default sqloop on
SKY130. Every goal but `datasheet`, `schematic` and `bound` first builds the views of every block of
the kit, and each writes into its own run folder, because every signoff run empties its folder first. Several goals can be
given to one make, as in `make KIT=sg13g2 sim drc lvs pex datasheet`. The views are then built once
and each goal runs in turn.

| goal | runs | run folder |
|---|---|---|
| `make signoff` | `signoff run`, every check | build/signoff/$(BLOCK)_$(KIT) |
| `make sim` | `signoff run --only spec`, every bench at its rows' corners | build/signoff/$(BLOCK)_$(KIT).sim |
| `make drc`, `make lvs`, `make pex` | `signoff run --only` that check | build/signoff/$(BLOCK)_$(KIT).drc, .lvs, .pex |
| `make mc` | `signoff sim` of the mc bench with 300 samples, then its summary | build/signoff/$(BLOCK)_$(KIT).mc |
| `make datasheet` | doc/$(BLOCK)_$(KIT).md from the whole run that `make signoff` left | none of its own |
| `make schematic` | `signoff sim` of mul4q's sizes on the study's schematic, every bench at every corner | build/signoff/mul4q_$(KIT).schematic |
| `make bias` | the bias direction study of sqloop on SG13G2, into doc/bias_sg13g2.md | build/sizing/bias/sg13g2 |
| `make crossings` | `signoff sim` of sqloop's law bench and mul4q's dc bench at every crossing, into doc/crossings_$(KIT).md | build/crossings/$(KIT) |
| `make bound` | the mirror speed-accuracy constant of the kit's devices, into doc/bound.toml and doc/bound.md | build/bound/$(KIT) |

A block whose configuration names no layout is not laid out on that kit, and signoff judges every
row on its schematic, an item ROW/schematic beside each row, which waits for the layout. For such a
block `make sim`, `drc`, `lvs`, `pex`, `datasheet` and `mc` stop before anything runs, with a message
read from the configuration, such as "mul4q is not built on sg13g2 yet: signoff/mul4q_sg13g2.toml
names no layout". `make signoff` still runs it whole, because that run prints each of the block's rows
on its schematic, with its reason in signoff/pending. Every block is laid out on both kits now.

### Monte Carlo

`make mc BLOCK=mul4q` runs the mc bench through `signoff sim` with 300 mismatch samples at each
corner that the bench's rows name, the seven locked corners. `CORNERS` takes a list in their
place, such as `CORNERS=tt,ss_cold`, and `WORKERS` sets the cores that signoff uses, 2 unless given.
Only the multiplier's configurations have an mc bench, and `make mc` on any other configuration
stops and names the benches it has.

`signoff sim` exits non-zero when a row is missed, so `make mc` goes on after it and stops only when
signoff could not run. `.venv/bin/python -m jalquad.measure.montecarlo CONFIG RUN --samples N` then
reads each sample's figures from its run's log under RUN/spec/mc and prints these figures for each
corner.

| figure | statistic |
|---|---|
| offset_ua | mean, sigma and \|mean\| + 3 sigma, in uA |
| gain_pp, gain_pm, gain_mp, gain_mm | mean - 3 sigma and mean + 3 sigma |

Sigma is the sample standard deviation. The summary also names the corner of the greatest offset
figure and of each gain point's least and greatest value. It exits 1 and names the cause when a
sample's run or figure is missing or is no finite number, when a corner holds other than N samples,
when every sample gave the same value, and when signoff's spec/values.csv lacks a figure at a
corner or gives it otherwise. signoff leaves a row's values out of that file when any of its runs
failed, so a run that signoff voided stops the summary.

On this machine, `time taskset -c 2-7 make mc BLOCK=mul4q KIT=sky130 WORKERS=4` took 3 min 34 s
in a clean copy of the repository, build included, for 2100 runs of the bench.

### Crossings

`make crossings KIT=sky130` runs each block's nominal bench, sqloop's law bench and mul4q's dc bench,
on its extracted layout at every crossing of the five process corners with both ends of the supply,
both ends of the temperature and both settings of res and cap. The ends are those of the locked
corners. Every process meets both passive settings, so the slow transistors meet the fast passives
as well as the slow ones that the locked corners give them, and res and cap move together. That makes
40 crossings for each block on each kit, 80 runs of `signoff sim` in all. Each run uses one core and
a folder of its own under build/crossings/$(KIT), and `WORKERS` runs go at once, 2 unless given. The
crossings are corners of a configuration that the goal writes beside the runs, the block's own
without its faults, without the rows that set their own supply or temperature and without the rows
held to some of the locked corners, which includes the block's locked limits.

The goal writes the document Crossings on SKY130 (or on SG13G2). It gives each crossing's figure of
every row and whether the row is met there, the worst crossing of each row, and at each block's
worst crossing the law bench's figures for sqloop and one more run of the mc and ac benches for
mul4q. A run that fails, that gives no value of a row, or on which signoff's verdict differs from
the document's, stops the goal before it writes anything, and so does a layout that changes during
the runs. A kit without crossings, or a kit that the Makefile does not know, stops before anything
runs. The document's section Judging gives the rule for the worst crossing.

On this machine, `time taskset -c 2-7 make crossings KIT=sky130 WORKERS=4` took 71 s, build
included, and `make crossings KIT=sg13g2 WORKERS=4` took 48 s.

The crossings on SKY130 found sqloop's linear term below its row with fs transistors at -40 C,
which the wider loop PMOS mended, and the configuration keeps that crossing as its corner fs_cold.
They find mul4q's gain below its row at 34 of 40 crossings, a row that the locked corners miss too
and that signoff/pending lists with its worst crossing. On SG13G2 no row misses at a crossing. The
passive corners change no figure, because neither block holds a resistor or a capacitor.

The goal runs no thd or ac bench, so mul4q's SKY130 configuration keeps those benches at crossings
in rows of its own. thd_fs_cold holds the THD with fs transistors at 1.71 V and -40 C, the worst
crossing of the thd bench. bandwidth_crossings holds the bandwidth at the 20 crossings of process,
supply and temperature. It misses with fs transistors at 1.71 V and with ss transistors at 1.89 V
and 85 C, and signoff/pending lists it. On SG13G2,
`signoff sim signoff/mul4q_sg13g2.toml ac thd` at the same 20 crossings met the thd and bandwidth
rows, with at most 2.18 % and at least 56.9 MHz.

### Required tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the benches on the extracted netlist at every locked corner |
| ngspice, Magic, Netgen, KLayout | run by signoff |
| xschem | netlists the symbol in the symbol tests |
| openvaf | compiles the Verilog-A model in its tests |
| `PDK_ROOT` holding sky130A and ihp-sg13g2 | layers, rules, models and, on SG13G2, the transistor PCells of each kit |
| Python 3.11 | gdstk, klayout, jinja2, sympy, numpy, scipy, pint, matplotlib and pytest, installed by `make setup` into `.venv` |

The build stops with a message naming each of these tools that is not on PATH, and names a missing
`PDK_ROOT` or kit folder.

Only the last line of `signoff run` decides. A block is signed off only when it reads SIGNOFF
PASS. SIGNOFF OPEN means that every item that failed is listed in signoff/pending with its reason,
and SIGNOFF FAIL or ERROR stops CI.

## Use

The library runs in the set-up's environment. After `make setup` (or `make signoff` or `make test`), start
`.venv/bin/python` and type

```python
from jalquad import kit, blocks

k = kit.load("sky130")
sq = blocks.SquaringLoop(k, ib=10e-6, wn=2.74e-6, ln=1.92e-6, wp=20e-6, lp=1.92e-6, pfingers=4)
sq.write("build/sky130")
```

`write` gives sqloop.spice, sqloop.gds and sqloop.lef. It writes all three or, when one cannot be
written, none, and the OSError names the path. An empty folder name raises a ValueError. Values are
plain SI numbers (metres and amperes). A pint quantity, from jalquad's registry or the user's own, is
accepted too, and so is a string of one number and one unit, such as `"0.5 um"` or `"10 uA"`. A
string is never evaluated as an expression, so `"2 0.25 um"` or `"1/0 um"` is refused. A value of
the wrong dimension, outside its field's range, off the kit's 5 nm grid or below the kit's least
width or length raises a ValueError that names the field, the value as typed and the limit. Finger
and unit counts are whole numbers from 1 to 64, and a mirror's count of trim fingers is a whole
number from 0 to 64, Python's or numpy's. `kit.load` knows `sky130` and `sg13g2` and raises a
ValueError listing the known kits for any other name or value.

A squaring loop's `ib` must be the bias current that the kit's sizes in jalquad/blocks/sizes.py were
solved for, 10 uA on both kits. No transistor view changes with it, so any other value raises a ValueError
naming the field, the value, the value allowed and why. `pfingers` has no default, because the
signed-off designs differ: sqloop uses four PMOS fingers on SKY130 and two on SG13G2, and mul4q's
unit pair one. A loop without it raises a ValueError listing these counts.

Units are checked with pint rather than with hand-written unit algebra, because it does not
measurably slow generation. `.venv/bin/python doc/units_cost.py` times it: it prints the time to
construct sqloop from plain numbers and from pint quantities, which come out about equal, and the
time to construct and draw it.

## Views

`write(folder)` writes the views of a primitive or block from its one pin list. It writes all of them or, when one cannot be written, none, and the OSError names the path. It returns a dict from each kind to its path.

| kind | file | content |
|---|---|---|
| spice | NAME.spice | the subcircuit, after those of its parts |
| gds | NAME.gds | the layout cell |
| lef | NAME.lef | the LEF macro, each pin with its direction |
| sym | NAME.sym | the xschem symbol |
| va | NAME.va | the Verilog-A model, written only for a block that has one |

A block has a model when its `behaviour()` returns the model's text. For every other cell `behaviour()` returns None and `write` gives the first four views.

### xschem symbol

The symbol holds one pin box for each pin, in the order of the .subckt line. The first half of the pins, rounded up, sit on the left side and the rest on the right, each side from top to bottom.

| block | left side | right side |
|---|---|---|
| sqloop | iin, io, iref | vdd, vss |
| mul4q | ix, iy, iout | iref, vdd, vss |

Each pin carries the direction that the LEF macro gives it (in, out or inout). A pin that the cell gives no direction is inout in both views. sqloop's iin and iref and mul4q's ix, iy and iref are inputs, io and iout are outputs, and vdd and vss are inout. The symbol's format is `@name @pinlist NAME`. An instance therefore netlists as `x1` followed by its nets in the .subckt's pin order and the subcircuit's name.

The symbol is of type primitive, so xschem writes only the instance line and the subcircuit comes from NAME.spice. Include it in the testbench, for instance with a code block holding `.include build/sky130/mul4q.spice`. A schematic places the symbol by its path, or by its name once its folder is on `XSCHEM_LIBRARY_PATH`. A symbol of type subcircuit would make xschem look for NAME.sch and, finding none, write an empty `.subckt NAME` into the netlist beside the included one.

`symbol.sym` refuses a direction other than INPUT, OUTPUT or INOUT, a direction for a name that is not a pin, and a pin or cell name that is not made of letters, digits and underscores.

#### Symbol tests

tests/test_symbol.py writes sqloop and mul4q, places each written symbol in a testbench schematic with a port on every pin, netlists it with xschem in batch mode and compares the instance line with the .subckt line of NAME.spice. xschem runs with `HOME` in the test's own folder, since it keeps files under `~/.xschem`. It needs no xschemrc of its own. The tests were run with xschem 3.4.7.

| case | result |
|---|---|
| symbol as written | instance line equals the .subckt line |
| emitter that leaves out the last pin (a planted bug patch) | fails |
| pin renamed, pins swapped, format without `@pinlist` | fails |
| pin box without a direction | fails |
| empty, truncated or unclosed symbol, symbol without pins, no symbol | fails |
| symbol of type subcircuit, with or without NAME.sch beside it | fails |
| NAME.spice without the .subckt line | fails |
| xschem not on PATH | fails |

### Verilog-A model

`write` also gives NAME.va, a behavioural model of the block in Verilog-A, when the block has the sizes of
jalquad/blocks/sizes.py that the build writes. The module takes the block's name, and its ports are the block's
pins in the same order. Its equations are those of jalquad/analysis/hand.py, printed from sympy, and its other
figures were measured on the extracted cell at tt. jalquad/emit/veriloga.py lists those figures with the commands
that measured them. A block of other sizes has no measured figures, so `write` writes no model for it.

mul4q's model gives Iout = Ix Iy / (8 IB) (9) out of iout, through one pole at the measured -3 dB frequency of the
product part. Each input draws its current through Rin from (13), at the conveyors' half scale, from a rest voltage
below vdd. Each input is also held softly inside the conveyor's input limit (10) of 2 IB. The clamp takes 0.05 %
off an input at half the limit, and no input passes the limit. vdd supplies the measured supply current at zero
input together with the output current. sqloop's model gives Io from law (4) at io for the current into iin, with
Rin from (13) and the limit (10) of 4 IB as the same soft clamp. On both blocks iref is a conductance that holds the
pin at its measured voltage at any `ib`.

On SKY130, (13) at 10 uA and at the K of the bias pair's NMOS at its operating point, 93.4 uA/V^2 in
`make proof KIT=sky130`, gives 16.4 kohm at ix, while the cell has 14.0 kohm. Each model therefore takes the K at
which (13) gives the measured Rin at 10 uA.

#### Use

openvaf compiles the model into an OSDI library, which ngspice loads with `pre_osdi` in a `.control` block or
with `osdi` in .spiceinit. The block is an N device of a model card of the module.

```
openvaf --target_cpu generic mul4q.va -o mul4q.osdi
```

```
.model mul4q_model mul4q ib=10u
Nmul ix iy iout iref vdd 0 mul4q_model
.control
pre_osdi mul4q.osdi
op
.endc
```

Without `--target_cpu generic`, openvaf compiles for the host's own processor, and the library may fail to load
on another machine.

| port | mul4q | sqloop |
|---|---|---|
| input | ix and iy, each Rin to a rest voltage `drop` below vdd, returning to vss | iin, the same |
| output | iout, (9) through the pole, drawn from vdd | io, law (4), drawn from vdd |
| iref | a conductance to vss of ib / vref | the same |
| vdd | supply current `supply` times ib, and the output current | the output current |
| vss | return of the inputs, the supply current and iref | the same |

| parameter | meaning | mul4q, SKY130 | mul4q, SG13G2 | sqloop, SKY130 | sqloop, SG13G2 |
|---|---|---|---|---|---|
| ib | bias current IB, the current into iref | 10 uA | 10 uA | 10 uA | 10 uA |
| k | K at which (13) gives the measured Rin | 127.0 uA/V^2 | 133.6 uA/V^2 | 219.8 uA/V^2 | 136.9 uA/V^2 |
| drop | input's rest voltage below vdd | 0.783 V | 1.320 V | 0.697 V | 1.318 V |
| vref | voltage of iref | 0.544 V | 0.741 V | 0.532 V | 0.918 V |
| pole | pole of the product part | 76.2 MHz | 80.1 MHz | | |
| supply | supply current at zero input over ib | 7.186 | 7.533 | | |

The default of `ib` is the block's own `ib`. A user who sets `ib` on the model card gets a model at that bias, in
which the product, Rin, the input limit and the supply current follow `ib`, and `drop` and `pole` stay as
measured at 10 uA. The block itself still takes only the `ib` for which its sizes were solved, because its
transistor views do not change with it.

#### Limits of the model

The model carries no feedthrough from an input to iout, and its product part has one pole. Its gain ratio is 1 at
every point, where the cell's misses the gain row at (-10, -10) uA. Its supply current is the value at zero input,
71.9 uA, where the cell draws 69.1 to 91.6 uA over the grid at tt.

#### Verification

tests/test_veriloga.py compiles each model with openvaf, runs it in ngspice and compares mul4q's model with the
extracted netlist of the layout that it builds, under the SKY130 models at tt, at one point of each kind. The
comparison fails, because the cell's own gain ratio at (-10, -10) uA misses the gain row, and the test stands as a
strict expected failure until that row is met.

| figure | model | transistor netlist | rule |
|---|---|---|---|
| gain ratio at (+10, +10) uA | 0.999 | 0.995 | each within the gain row |
| gain ratio at (+10, -10) uA | 0.999 | 1.011 | each within the gain row |
| gain ratio at (-10, +10) uA | 0.999 | 1.011 | each within the gain row |
| gain ratio at (-10, -10) uA | 0.999 | 0.580 | each within the gain row |
| Rin at Ix = 0 | 14.03 kohm | 14.03 kohm | ratio within the proof's band for Rin |
| product part's -3 dB frequency | 76.20 MHz | 76.19 MHz | within 20 % |

These figures are printed by `.venv/bin/python -m pytest -q -s tests/test_veriloga.py -k matches`. A model whose
product is doubled, or whose pole is ten times higher, fails the comparison beyond what the cell misses on its own, and a garbled model fails to compile
with openvaf's report. sqloop's model is held against law (4) from -20 to +20 uA on both kits.

`.venv/bin/python -m jalquad.emit.veriloga BLOCK NETLIST --kit KIT` prints the figures that the model takes
from a netlist at tt, `rin_ohm`, `drop_v` and `iref_v`. It exits 1 on a missing netlist, a failed run or a figure
that the run does not print.

## Primitives

| primitive | pins | content |
|---|---|---|
| `Mos` | d g s, or d g s b | one transistor of one or more fingers with its body tap (nfet_01v8_lvt or pfet_01v8_lvt on SKY130, sg13_hv_nmos or sg13_hv_pmos on SG13G2), its body on s, or on its own pin b with `tied=False` |
| `TLPair` | dn gn s gp dp b | series NMOS-PMOS pair, sources joined at s, the PMOS in its own n-well on s |
| `FingerRow` | the nets of its columns, gate and body | fingers of one polarity and size in one diffusion under one gate line, each source or drain column on a net of the block, the body tapped below, a PMOS row in its own n-well |
| `Mirror` | in out rail | simple mirror, diode and leg interdigitated, one dummy finger at each end, and any trim fingers of the leg in their own diffusion |
| `GuardRing` | vss | p-tap ring with contacts, local interconnect and metal1, closed around a box |
| `CentroidArray` | g rail d1 ... dN | matched devices of one size on one gate and rail, each of a given number of two-finger units, in common-centroid order (ABBA) with a dummy finger at each end, or with the units split between two rows mirrored about one shared tap (ABBA over BAAB), the shorter row ending in dummy fingers |
| `MultiMirror` | in out1 ... outN rail | one diode and several legs of given unit counts in one `CentroidArray` of one or two rows, and where the ratio needs it one or two longer trim fingers of the diode in their own diffusion |
| `TrackingMirror` | in out feed vdd vss | NMOS mirror at twice its input, its input drain held at out's voltage; four cells that a block places, with SPICE of its own |
| `Pocket` | well | deep n-well under a box, closed by an n-well ring, an isolated p-well inside |

On SKY130 the library draws its own transistors from the kit's rules. On SG13G2 the transistor
itself, its diffusion, gates, contacts and source and drain metal, comes from the kit's SG13_dev
PCells (nmosHV and pmosHV) through a KLayout batch run, and the library adds the gate bar and its
contact, the body tap, the n-well, the thick-oxide layer and the metal1 strips. The PCell layouts are
kept under `$XDG_CACHE_HOME/jalquad/pcells` (or `~/.cache/jalquad/pcells`), one folder for each kit
release, and a cached file that cannot be read raises an error naming it. Every device carries its
own body tap, so each row of devices has ties within the kit's latch-up reach. On SG13G2 one
thick-oxide region covers each block.

Blocks place primitives in rows and wire them in channels between the rows, metal1 from each
device's strip to its net's metal2 track, and a metal3 spine over the rows for a net in more than
one channel. The spine lies near the middle of its net's terminals, clear of every other spine.
Nets whose tracks do not overlap share a lane of a channel, and a net whose wire from below shares
a column with another net's wire from above takes the lower lane. Neighbours in a row stand at the
implants' spacing, or at the n-well spacing where both have wells, and a channel is as tall as its
lanes need or as the wells of any two rows need, whichever is more: the deep n-well of a pocket keeps
its spacing to every other n-well, across a row between them where there is one. One guard ring
closes around each block.

A block's utilisation is its device diffusion, the diffusion that poly crosses, over the area of its
bounding box. `.venv/bin/python -m jalquad.measure.utilisation build/sky130/mul4q.gds mul4q --kit sky130`
prints `diffusion_um2`, `area_um2` and `utilisation` in the "name = number" form of a bench, and
exits non-zero with a one-line message and no figures when the GDS is missing or unreadable, the
cell or kit is unknown, or the cell is empty or has no device diffusion. `make datasheet` prints both
figures of each layout that the run signed off, read from that very file, whose digest must match the
run's.

| block | kit | device diffusion (um^2) | area (um^2) | utilisation |
|---|---|---|---|---|
| mul4q | SKY130 | 605.4 | 2410 | 0.251 |
| mul4q | SG13G2 | 339.5 | 2611 | 0.130 |
| sqloop | SKY130 | 423.2 | 1005 | 0.421 |
| sqloop | SG13G2 | 59.2 | 394.6 | 0.150 |

The figures are from `make datasheet` on the whole runs of `make signoff` named in each datasheet.
The library's density target is a utilisation of 60 %, which no block meets yet.

## sqloop

The bias pair is fed from the bottom. Its NMOS has gate and drain on vdd, and the leg of an NMOS
mirror whose diode takes `iref` sinks IB from the pair's PMOS diode at gp. That leg is the only
current source in series with the pair. The loop's NMOS has gate and drain on vdd as well. The
loop's source node is `iin` and its PMOS drain is `io`. Both translinear NMOS share one diffusion,
whose middle column is their common drain vdd, in one isolated p-well tied to the bias pair's source,
and each PMOS sits in an n-well tied to its own source. The layout is two rows: the iref mirror below,
and above it the two PMOS `FingerRow`s beside the NMOS `FingerRow` in its pocket, at the deep n-well's
spacing to the PMOS wells.

The sink's leg is 6 % wider than its diode, by one trim finger beside its own two. The sizing
study's trim of the sink (doc/sizing_sky130.md, written by `make sizing`) finds that without it the
leg's drain sits at V(gp) = 0.165 V at ss_cold and the pair carries 0.955 of iref there, so that the
square row misses at ss_cold. With the trim finger of W 1.45 um, IB / iref runs from 0.992 to 1.053
over the locked corners, and the square and quiescent rows keep about equal margins at their worst
corners, ss_cold and ff_hot_low.

The loop PMOS is 20 um wide. At the 17.5 um of its first sizes the crossings of the specification's
ranges found the linear term at 0.896 with fs transistors at 1.71 V and -40 C, a corner that the
locked ones do not hold. The configuration keeps that corner, fs_cold, as one of its own, where the
whole run now gives 0.921.

| port | meaning |
|---|---|
| iin | input current into the loop's source node |
| io | output, the loop PMOS current, held at 0.30 V by the load |
| iref | bias reference, 10 uA into the pin |
| vdd | 1.8 V |
| vss | ground and substrate |

The sizes live in jalquad/blocks/sizes.py.

| device | W / L (um) |
|---|---|
| loop and bias pair NMOS | 2.74 / 1.92 |
| loop and bias pair PMOS | 20 / 1.92, four fingers |
| iref mirror, each side | 24 / 4, two fingers |
| iref mirror, trim finger of the leg | 1.45 / 4 |

## mul4q on SG13G2

mul4q on SG13G2 is the same class at the sizes of the SG13G2 entry of jalquad/blocks/sizes.py, with
sg13_hv_nmos and sg13_hv_pmos at 3.3 V and iout held at 0.60 V. `build.multiplier(kit.load("sg13g2"))`
gives it, and `mul.write(folder)` writes its views from the same pin list as on SKY130. The loops'
NMOS bodies are the substrate, and the loop unit is a quarter of the SG13G2 squaring loop's pair.
Its layout is six rows in one guard ring, 48.14 um by 54.23 um. The NMOS copies are two-row arrays
side by side at the top, since each would be 30.6 um long in one row at their length, and path B's
PMOS source stands beside the PMOS copies at the bottom.

| part | SKY130 | SG13G2 |
|---|---|---|
| loop unit, NMOS and PMOS (um) | 0.42 / 1.8 and 3.07 / 1.8 | 0.375 / 0.9 and 2.25 / 0.9 |
| loop NMOS body | isolated p-well on s | substrate |
| copies, PMOS and NMOS (um) | 2.5 / 0.5 and 1.5 / 0.5 | 2.5 / 0.5 and 1 / 2 |
| copy ratio | 0.95, by two trim fingers in each copy's diode | 1, without trim fingers |
| path B cascode units | 4 | 16 |
| bias tree sink, each unit (um) | 12 / 4 | 8 / 2 |

The NMOS copies are long on SG13G2 because their output conductance skews the gain between
(+10, +10) and (-10, -10) uA. At tt, through `signoff sim` of the dc bench on the schematic, the
gain there is 1.64 and 0.53 with the copies at L 0.5 um, 4 cascode units and a ratio of 0.95, and
1.05 and 0.90 at the sizes above, in the run of signoff/mul4q_sg13g2.toml. Path B's cascode at 16
units meets the replica's current density at the middle of path B's input range, so that the input
drain follows iout on both sides of it. At ratio 1 the gain is centred over the corners, and the
copies need no trim fingers.

The decks benches/dc_sg13g2.sp, ac_sg13g2.sp, thd_sg13g2.sp and mc_sg13g2.sp include the SKY130 decks
and set the level of iout to 0.60 V.

## sqloop on SG13G2

The SG13G2 loop is the same class at the sizes of the SG13G2 entry of jalquad/blocks/sizes.py,
with sg13_hv_nmos and sg13_hv_pmos at 3.3 V. The bias pair is fed from the bottom as on SKY130.
The translinear NMOS bodies are the substrate, because SG13G2 has no isolated p-well short of an
n-buried layer, and each PMOS sits in an n-well tied to its own source. io is held at 0.60 V.
The law bench on SG13G2, benches/law_sg13g2.sp, includes the SKY130 law bench and sets vdd to
3.3 V and the level of io to 0.60 V, so that both kits share one sweep and one set of figures.

```python
from jalquad import kit, blocks

k = kit.load("sg13g2")
sq = blocks.SquaringLoop(k, ib=10e-6, wn=1.5e-6, ln=0.9e-6, wp=9e-6, lp=0.9e-6, pfingers=2)
sq.write("build/sg13g2")
```

| device | W / L (um) |
|---|---|
| loop and bias pair NMOS | 1.5 / 0.9 |
| loop and bias pair PMOS | 9 / 0.9, two fingers |
| iref mirror, each side | 4 / 2, two fingers |

## mul4q

mul4q is the four-quadrant multiplier, Iout = Ix Iy / (8 IB), built from the library's blocks at
the sizes of the sizing study and laid out as one cell. In the set-up's environment,
`.venv/bin/python`,

```python
from jalquad import kit, blocks

k = kit.load("sky130")
sq = blocks.SquaringLoop(k, ib=10e-6, wn=0.42e-6, ln=1.8e-6, wp=3.07e-6, lp=1.8e-6, nfingers=1, pfingers=1)
mul = blocks.Multiplier4Q(k, loop=sq, bias=blocks.BiasTree(k, outputs=2))
mul.write("build/sky130")
```

writes mul4q.spice, mul4q.gds and mul4q.lef from one pin list. The loop gives the sizes of the unit pair from which the bias pair, the four
loops and the two conveyors are built. The bias tree's first leg, with its trim finger, sinks IB
at gp, and its outputs sink a quarter of IB each. mul4q uses two of them for path B's replica and
ties any others to vss. A tree of fewer than two outputs raises a ValueError naming that count, and
a tree of more outputs than its one `CentroidArray` holds, 14, is refused when it is made. A loop
or tree of another kit than the multiplier's raises a one-line ValueError naming both kits, and a
`BiasTree` on a kit without mul4q's sizes raises a ValueError naming the kits that have them.
The tree is two cells that the block places: a two-row `CentroidArray` of fingers half an output's
width, the diode and the pair's leg interleaved around the outputs and their units split between the
rows, and the trim finger as a device of its own. Its netlist lists the same fingers, so the
schematic and the layout hold the same devices.

| port | meaning |
|---|---|
| ix, iy | operands, positive into the pin, +-10 uA specified, the bandwidth holding for ideal current sources (see the bandwidth below the benches) |
| iout | product, positive out of the pin, held at 0.30 V by the load |
| iref | bias reference, 10 uA into the pin |
| vdd | 1.8 V |
| vss | ground and substrate |

| part | structure |
|---|---|
| bias | the pair fed from the bottom, its NMOS with gate and drain on vdd, four units |
| conveyors | one pair of two units for each operand, whose currents a PMOS and an NMOS `MultiMirror` copy |
| L1, L2 | four units each, at IB, their PMOS drains on iout (path A) |
| L3, L4 | two units each, their PMOS drains into path B |
| path B | a `TrackingMirror` at twice its input, whose input drain is held at iout's voltage |

The copies give L2 the operands' negated sum and L3 and L4 a negated half of one operand each,
unscaled but for the common trim of 0.95. Each copy is a `MultiMirror` of two-finger units, two in
the diode, two in the leg to L2 and one in the leg to L3 or L4, in one common-centroid array. Two
trim fingers of the units' width and a longer length (4.75 um against 0.5 um) join the diode, which
sets the ratio while every finger keeps one width.

The pairs are drawn as `FingerRow`s, one diffusion of fingers under one gate line each. Each
group's PMOS has an n-well of its own on its source. The NMOS of the bias pair and of the four loops
share one diffusion whose drain columns are all vdd, so that two fingers share each source column,
and the conveyors' NMOS lie in their own diffusions at its ends. All of them share one isolated
p-well on s.

The layout is six rows inside one guard ring, 54.84 um by 43.955 um. The floor plan of each kit, the
entry of `FLOOR` in jalquad/blocks/sizes.py, names the instances of each row from the bottom, and the
block refuses a plan that leaves out one of its instances or names one twice. Nets whose tracks do not overlap share a lane of a
wiring channel, and a net in more than one channel has a metal3 spine over the rows near its
terminals. A narrow sink from iout, W 0.85 um and L 4 um on iref, takes out the systematic excess of
path B's replica over its sink (design review, finding 29).

| row | content |
|---|---|
| 1, the bottom | the x conveyor's PMOS and the PMOS copies of x and y |
| 2 | the PMOS of L1, L3, the bias pair, L4, L2 and the y conveyor, each group in its own n-well |
| 3 | path B, its mirror array, cascode, replica and PMOS source, with the bias tree's trim finger |
| 4 | the bias tree's two-row array |
| 5 | the pairs' NMOS in the isolated p-well |
| 6, the top | the NMOS copies of x and y and the narrow sink from iout |

L1 and L2, and L3 and L4, lie mirrored about the bias pair in both rows of pairs, so that a linear
gradient along a row moves each group and its partner by equal and opposite amounts against the bias
pair. L3 and L4 lie next to the bias pair under path B, which keeps path B's input b short. The NMOS
diffusion has no dummy fingers at its ends, where the conveyors' diffusions stand at the implants'
spacing, because a dummy finger at each end would take the block to 2523 um^2. The deep n-well of
the p-well keeps its spacing to the PMOS wells with path B and the bias array between them.

The benches print the figures that the locked rows name.

Every bench holds iout, or io for the squaring loop, at its kit's output level, 0.30 V on SKY130
and 0.60 V on SG13G2. tests/test_bench_levels.py reads each configuration's decks with the decks
that they include, and fails when a source holds the output at another level, when a deck is
missing and when a deck holds no output. The multiplier's benches serve SKY130 only, so the SG13G2
multiplier needs decks of its own at 0.60 V when it is built, and the test holds its configuration,
which names no bench yet, as an expected failure.

| bench | prints |
|---|---|
| benches/dc.sp | gain_ratio at the four points, idd_ua over the grid, rin_ratio over Ix at Iy = 20 uA, iout0_ua |
| benches/ac.sp | the responses from ix at Iy = +10 and -10 uA and from iy at Ix = +10 and -10 uA, and feedthrough at Iy = 0, and through `.venv/bin/python -m jalquad.measure.bandwidth` a bw_mhz for each response and for the product part of each input |
| benches/thd.sp | thd_pct, from `.venv/bin/python -m jalquad.measure.thd` on 31 periods in 1024 samples |
| benches/mc.sp | offset_ua and the gain ratio at each of the four points, gain_pp, gain_pm, gain_mp and gain_mm |

A response's bandwidth is the lowest frequency at which it leaves a 3 dB window around its value at
1 MHz, found by interpolating in log frequency and dB between the sweep's points. A response that
never leaves the window is given the sweep's top, 10 GHz, and is judged on it. The product part of
an input is half the difference of its responses at the two signs of the other input, so that the
input's feedthrough, which is common to both, drops out. The bandwidth row takes all six figures,
and the configuration's own rows bandwidth_x_pos to bandwidth_y_product judge each alone.

The bandwidth figures are for ideal current sources at ix and iy, which every bench uses. A source's
capacitance at the pin lowers the bandwidth, and with 70 fF at each input the product part fails the
bandwidth row with fs transistors at 1.71 V and 85 C.

## Datasheet

`make datasheet` writes a plot for each bench of the configuration that has a kind of plot, beside the datasheet as doc/$(BLOCK)_$(KIT)_PLOT.svg. The datasheet shows each plot under its Plots heading with a line that names the run that made it, in the same words as the run line above the table. Plots are drawn with matplotlib on the Agg canvas and need no display.

A row that sets its own supply or temperature at a corner, through `at`, has a table of its own below the corners' table, with its least and its greatest value and the corner, supply and temperature of each. A value at a place that is neither a corner of the run, a set point of one, nor a layout figure fails the datasheet, and so does a row whose values lie at two kinds of place, such as corners and set points.

| plot | bench | corner | drawn from |
|---|---|---|---|
| dc | dc | tt | Iout against Ix from -10 to +10 uA in 1 uA steps, one curve for each Iy from -10 to +10 uA in 5 uA steps, from the bench's dc_family.txt |
| ac | ac | tt | the gain to iout in dB against frequency in MHz from ix at Iy = +10 and -10 uA and from iy at Ix = +10 and -10 uA, with each input's product part, from ac_x_pos.txt and the three other records, each labelled with its bandwidth |
| thd | thd | tt | the spectrum of Iout in dBc against frequency in MHz from thd.txt, with harmonics 2 to 9 as the THD measure finds them |
| mc | mc | each row's worst | a histogram of each row over mismatch samples, from the figure that each sample's run.log prints, with mean - 3 sigma, mean + 3 sigma and the row's limits marked |
| law | law | every corner | each row of the squaring loop from values.csv, against the row's limits |

The worst corner of a row over samples is the corner of its value that lies least inside, or farthest outside, the row's limits. The first line of each SVG names the command that made it. It is a processing instruction rather than a comment, because an XML comment may not hold the options' "--". An equal run and an equal command give equal bytes.

A plot's input is checked before anything is written. The thd record must give the THD figure of values.csv at tt within a relative 1e-5, and the mc samples at a row's worst corner must give its two values in values.csv within a relative 1e-9. A missing or garbled record, a missing sample, or a figure that does not match fails the whole datasheet, and then neither the datasheet nor any plot is written. A row or corner of the law plot without a value in values.csv keeps its place with no point, as it keeps an empty cell in the table, and the law plot fails only when no row of the law bench has a value. A run that ended SIGNOFF FAIL or ERROR writes no plot and leaves the committed ones as they were. The datasheet on standard output, without `--out`, has no plots.

## Own layout rules

`.venv/bin/python -m jalquad.rules.guardring FILE.gds [CELL ...] [--kit KIT]` checks that a closed p-tap ring on vss
encloses every device of a cell. It names the cell and the first device outside the ring, and
exits non-zero on a missing or open ring, a missing file or an unreadable GDS. `make closure`
runs it on the chosen block and kit.

`.venv/bin/python -m jalquad.rules.ihp FILE.gds [CELL ...]` checks the SG13G2 rules below on each
cell with its subcells, and `make rules KIT=sg13g2` runs it on every SG13G2 layout, as CI does.
It prints one PASS line for each clean cell and one FAIL line for each violation, naming the cell,
the rule and the place in um. It exits 1 on a violation and 2 on a missing, garbled or empty file
or a cell that is not in it.

| rule | requirement |
|---|---|
| LU.b | every part of an N+ area outside an n-well lies within 20 um of a substrate tie, a contacted p+ area outside the n-wells |
| M1.wide | 0.22 um beside a Metal1 line wider than 0.3 um, where the run exceeds 1 um |
| Mx.wide | 0.24 um beside a Metal2 to Metal5 line wider than 0.39 um, where the run exceeds 1 um |
| M1.wide10, Mx.wide10 | 0.6 um where the width and the run both pass 10 um |
| TM2.wide | 5 um beside a TopMetal2 line wider than 5 um, where the run exceeds 50 um |

## Analysis

jalquad/analysis/hand.py recomputes sections II and III of the paper in sympy, each result from the
equations before it, and jalquad/analysis/model.py is a numpy model of one loop and of the
multiplier, written apart from the sympy code. doc/analysis.md lists their results, where the paper
as printed disagrees with them, and the proof's residuals. `make analysis` writes it from the latest
proof run.

`make proof` extracts sqloop with `signoff extract` and runs `.venv/bin/python -m jalquad.analysis.proof sqloop`.
The proof simulates the extracted netlist with ngspice at tt, with io held at 0.30 V and Iin from
-37.5 to +37.5 uA in 2.5 uA steps, and prints the residual of the model at each point as a
percentage of the loop's 40 uA full scale. The residual is reported and not judged. The proof
then compares Rin at Iin = 0, from the slope of V(iin), with (13) at the K and IB of the operating
point, and fails when their ratio leaves 0.75 to 1.33. It fails as well when the netlist, ngspice
or any value it reads is missing. CI runs it after the build on both kits. It probes each
transistor's gm and drain current under the name that the kit's device subcircuit gives it, a
MOSFET m with id on SKY130 and a PSP device n with ids on SG13G2.

`make proof` then extracts mul4q and runs `.venv/bin/python -m jalquad.analysis.proof mul4q`.
It simulates the extracted netlist at tt, with iout held at the kit's output level, over Ix and Iy from -10 to
+10 uA in 2.5 uA steps, and prints at each point the residual of two models as a percentage of the
1.25 uA product at 10 uA by 10 uA. The first model has IB at 10 uA and equal K, the second the
bias pair's K mismatch and current from the operating point, summed over every finger of the pair
whose gate lies on one terminal and whose other terminal is s, since the extraction names a shared
column as either. Both use the block's loop scales and copy ratio. The residuals are reported and not judged. The proof fails when the gain ratio at any
of the four points (+-10, +-10) uA, after Iout(0, 0), leaves 0.75 to 1.33 of the second model's.

## Sizing study

`make sizing` runs `.venv/bin/python -m jalquad.analysis.sizing`, which sizes mul4q on SKY130 from
ngspice runs of the study's schematic (jalquad/analysis/schematic.py) at every locked corner and
over the kit's mismatch, and writes doc/sizing_sky130.md. The runs go under build/sizing, one
folder each, two at a time unless `WORKERS` says otherwise. The study is not part of CI, and
`--reuse` renders the document again from the last run's saved figures.

The study sizes the redesign, the MUL4Q entry of jalquad/blocks/sizes.py. The block is built from
that entry, and CI signs off its layout. The first design is the FIRST entry. Its layout no longer
exists, and its figures after extraction are kept in doc/first_layout_sky130.toml. The study takes
the redesign's steps in the order of the plan's section Speed-accuracy bound. Its attempts at the
nominal rows (gain, THD, bandwidth and supply current) each change the first design at one lever
and are judged through `signoff sim` on their schematics at every corner. The attempt that meets
the most rows, then the most with a tenth of the limit to spare, is kept, and the offset is then
sized within the rows it meets. The THD at the crossing that the configuration's row thd_fs_cold
holds, fs transistors at 1.71 V and -40 C, is sized last by the loop PMOS's width, within the
nominal rows and a tenth over the offset's pick. A wider PMOS lowers that THD and the gain at
(-10, -10) uA, which the row gain_ss_cold holds at ss_cold, so the study keeps the width with the
most room on the worse of the two rows. It moves each schematic figure by the layout's shift, the
difference between the two runs of the last section. The study stops before it simulates where
the schematic run took another schematic than that of the present sizes, or the whole run another
layout than the one that the build holds. The bound table gives, for each candidate
structure, the least gain spread and offset that the mirror constant allows at 50 MHz and at the
bandwidth the design reaches.

The last section gives every row of the configuration at its worst corner in three columns.

| column | source | option | default |
|---|---|---|---|
| redesign, schematic | the redesign's run on its schematic, from `make schematic KIT=sky130` | `--redesign-run` | build/signoff/mul4q_sky130.schematic |
| redesign, extracted | the latest whole run of the redesign's layout, from `make signoff BLOCK=mul4q KIT=sky130` | `--layout-run` | build/signoff/mul4q_sky130 |
| first design, extracted | the record of the first layout's last whole run | `--first` | doc/first_layout_sky130.toml |

Both runs must exist before the study starts, and the layout's must be a whole run. The record
gives its `source` and holds, in its table `rows`, each row as `name = [value, "where"]` under a
name that the configuration has. A missing run or record, a run on the other netlist, a layout run
that left a step out, or a record entry other than a finite value with its corner stops the study
before it simulates.

On SKY130 `make sizing` first builds and extracts mul4q and runs `make schematic`. The study adds
the redesign's extracted wiring capacitance to its pole table.

`make bound KIT=...` measures the mirror constant Kn of the kit's NMOS and PMOS from the kit's
mismatch models, on simple mirrors over current, ratio, length and gm/ID, and writes that kit's
table in doc/bound.toml and the document doc/bound.md for every kit in it. The bound table of the
sizing study reads its constants from there.

On SG13G2, `make sizing KIT=sg13g2` runs `make schematic KIT=sg13g2` and then
`.venv/bin/python -m jalquad.analysis.sizing --kit sg13g2`, which writes doc/sizing_sg13g2.md. The
runs go under build/sizing/sg13g2. The study has the sections of the SKY130 study, with mul4q's
SG13G2 entries of jalquad/blocks/sizes.py: its attempts at the nominal rows start from the FIRST
entry, and the offset and then the gain over mismatch are sized on top of the nominal pick, each
attempt judged through `signoff sim` of signoff/mul4q_sg13g2.toml on its schematic. The study takes
no extracted wiring on SG13G2, so its poles and bandwidth are the schematic's. It runs the mc bench
at 300 samples at every corner itself and gives every row at every corner, the rows over mismatch at
30 and at 300 samples. Its last section sets the worst figure of each row that both configurations
hold beside the SKY130 redesign's on its schematic and after extraction.

| column | source | option | default |
|---|---|---|---|
| SG13G2, schematic | mul4q's SG13G2 sizes on their schematic, from `make schematic KIT=sg13g2` | `--redesign-run` | build/signoff/mul4q_sg13g2.schematic |
| SG13G2, 300 samples | the study's own run of the mc bench | none | build/sizing/sg13g2/rows/mc300 |
| SKY130, schematic | the redesign's run on its schematic, from `make schematic KIT=sky130` | `--sky130-run` | build/signoff/mul4q_sky130.schematic |
| SKY130, extracted | the latest whole run of the redesign's layout, from `make signoff BLOCK=mul4q KIT=sky130` | `--layout-run` | build/signoff/mul4q_sky130 |

The three runs must exist before the study starts, and the SG13G2 run must have taken the schematic
of the sizes in jalquad/blocks/sizes.py. A missing run, a run on the other netlist or of another
schematic, or a layout run that left a step out stops the study before it simulates.

The sensitivities of the Offset and Gain over mismatch sections start each point from the solution
that a DC sweep of both inputs from zero reaches, through `.nodeset`, and refuse a step whose
solution lies elsewhere, because an op started afresh at a point can settle in another of the cell's
solutions on some sizes.

`make bias KIT=sg13g2` runs `.venv/bin/python -m jalquad.analysis.bias --kit sg13g2`, which compares
the squaring loop's bias pair fed from the top, through a PMOS mirror into gn with a level device on
gp, against the pair fed from the bottom, at every locked corner, and writes doc/bias_sg13g2.md. The
SG13G2 sizing study cites it for its decision 1. SKY130's bias direction study is part of its sizing
study, so `make bias` refuses KIT=sky130.

The SG13G2 study picks NMOS copies of W 1.5 um for the nominal rows, loops at twice the area for the
offset and PMOS copies at four times the area for the gain over mismatch, and none of them meets the
offset or gain_mismatch rows. jalquad/blocks/sizes.py keeps the nominal sizes of the layout, with
NMOS copies of W 1 um, because those picks would widen a layout already above the area row for rows
they do not meet. signoff/pending gives each unmet row with the study's figures.

## Headroom

`make headroom` builds both kits' sqloop and runs `.venv/bin/python -m jalquad.analysis.headroom`,
which writes doc/headroom.md. For each kit and corner it gives VGS(N) + VSG(P) of the bias pair and
the saturation margin of the sink that feeds it, from single devices at IB, and it compares V(GP)
at each kit's corner of least margin with an operating point of the built cell. It refuses to
write the document when the two differ by more than 30 mV.

## Open items

signoff/pending lists every figure not yet met and every row, cell and fault not yet built, each
with its reason. No release is cut while it holds any row but those out of reach after three
recorded attempts, and a row is called out of reach only where a bound computed by the project's
own code shows that no design of the block meets it. No row is out of reach now.
