import dataclasses
import itertools
import re
import tomllib
from pathlib import Path

from .. import kit as kits
from ..blocks import sizes
from ..prim.mirror import Mirror
from . import ngspice

IB = 10e-6
POINTS = (-20e-6, -10e-6, 0.0, 10e-6, 20e-6)
ROOT = Path("build/sizing/bias")
WORKERS = 4
PAIR_NODES = ("gn", "s", "gp")
TRIMS = (0.0, 0.42e-6, 0.8e-6, 1.2e-6, 1.45e-6, 2.0e-6)
COLD = "ss_cold"
SIGNOFF = Path("signoff")

# the law rows of the signoff limits, by the Figures field that holds their values
ROWS = {"square_law": "square", "linear_term": "linear", "quiescent": "quiescent"}


@dataclasses.dataclass(frozen=True)
class Part:
    """A mirror of w per side in twice units fingers, or a single device of w in units fingers.

    A mirror's leg may carry trim extra fingers of w_trim each, as Mirror draws them.
    """

    w: float
    l: float
    units: int = 1
    trim: int = 0
    w_trim: float = 0.0


@dataclasses.dataclass(frozen=True)
class Direction:
    """How the bias pair gets its current from iref.

    Fed from the top, the iref mirror's leg feeds a PMOS mirror whose leg sources into gn, and the pair's
    PMOS diode returns to vss through the level device gated on level_gate. Fed from the bottom, the iref
    mirror's leg and its trim fingers sink at gp and the pair's NMOS has gate and drain on vdd.
    """

    name: str
    sink: Part
    source: Part | None = None
    level: Part | None = None
    level_gate: str = "gn"

    @property
    def top(self):
        return self.source is not None

    @property
    def gn(self):
        return "gn" if self.top else "vdd"

    def probe(self, kit):
        """The ngspice prefix of one finger of the device that sets the pair's current."""
        if self.top:
            return f"@m.xsourceb0.m{kit.device('pmos').name}"
        return f"@m.xsinkb0.m{kit.device('nmos').name}"


def loop_sizes(kit):
    table = sizes.SQLOOP[kit.name]
    return {name: table[name] for name in ("wn", "ln", "wp", "lp", "nfingers", "pfingers")}


def iref_mirror(kit):
    """The signed-off sqloop's sink, with its trim."""
    table = sizes.SQLOOP[kit.name]
    return Part(table["w_sink"], table["l_sink"], table["units_sink"], table["trim_sink"], table["w_trim_sink"])


def bottom(kit):
    """The signed-off sqloop's bias."""
    return Direction("bottom", iref_mirror(kit))


def top(kit):
    """The best top-fed variant found within the drawing code's 100 um width, its iref mirror untrimmed.

    A level device ten times wider than the first sqloop's holds gp within about 20 mV of vss, and the
    source is long, so that its leg keeps its current with about 0.15 V across it at ss_cold.
    """
    sink = dataclasses.replace(iref_mirror(kit), trim=0, w_trim=0.0)
    return Direction("top", sink, source=Part(100e-6, 6e-6, 5), level=Part(4.2e-6, 1e-6, 1), level_gate="gn")


def trimmed(kit, width):
    """The bottom direction with trim fingers of width each, as many as sqloop has or one if it has none.

    A width of 0 gives no trim. The sink is built as a Mirror first, so that a width which the drawing code
    refuses is refused here too.
    """
    table = sizes.SQLOOP[kit.name]
    count = trim_fingers(kit) if width else 0
    Mirror(kit, "nmos", w=table["w_sink"], l=table["l_sink"], units=table["units_sink"], trim=count, w_trim=width)
    sink = dataclasses.replace(iref_mirror(kit), trim=count, w_trim=width)
    return Direction(f"trim_{width_name(width)}", sink)


def trim_fingers(kit):
    return sizes.SQLOOP[kit.name]["trim_sink"] or 1


def width_name(width):
    return f"{microns(width)}um".replace(".", "p") if width else "none"


def directions(kit):
    return [top(kit), bottom(kit)]


def microns(value):
    return f"{value * 1e6:.6g}"


def fingers(kit, name, nodes, polarity, w, l, count):
    each = w / count
    return [f"X{name}{i} {' '.join(nodes)} {kit.device(polarity).name} w={microns(each)} l={microns(l)}" for i in range(count)]


def mirror(kit, name, polarity, part, diode, leg, rail):
    count = 2 * part.units
    lines = (fingers(kit, name + "a", (diode, diode, rail, rail), polarity, part.w, part.l, count)
             + fingers(kit, name + "b", (leg, diode, rail, rail), polarity, part.w, part.l, count))
    if part.trim:
        lines += fingers(kit, name + "t", (leg, diode, rail, rail), polarity, part.trim * part.w_trim, part.l, part.trim)
    return lines


def elements(kit, direction):
    loop = loop_sizes(kit)
    gn = direction.gn
    lines = []

    # bias delivery
    if direction.top:
        lines += mirror(kit, "sink", "nmos", direction.sink, "iref", "nb", "0")
        lines += mirror(kit, "source", "pmos", direction.source, "nb", "gn", "vdd")
        level = direction.level
        lines += fingers(kit, "level", ("gp", direction.level_gate, "0", "0"), "nmos", level.w, level.l, level.units)
    else:
        lines += mirror(kit, "sink", "nmos", direction.sink, "iref", "gp", "0")

    # bias pair and loop, the NMOS bodies on s
    lines += fingers(kit, "biasn", (gn, gn, "s", "s"), "nmos", loop["wn"], loop["ln"], loop["nfingers"])
    lines += fingers(kit, "biasp", ("gp", "gp", "s", "s"), "pmos", loop["wp"], loop["lp"], loop["pfingers"])
    lines += fingers(kit, "loopn", ("vdd", gn, "iin", "s"), "nmos", loop["wn"], loop["ln"], loop["nfingers"])
    lines += fingers(kit, "loopp", ("io", "gp", "iin", "iin"), "pmos", loop["wp"], loop["lp"], loop["pfingers"])
    return lines


def feeds(deck):
    """The elements that push a current into the bias pair from outside it, a device's fingers counted once.

    That is every ideal source on gn, s or gp, and every device outside the pair with its drain or source
    there whose gate is not on one of those nodes. A device gated from the pair, such as the level device,
    follows the pair's current and is not counted. Fingers on the same drain, gate and source, such as a
    mirror leg's trim, are one device and go by the name of the first.
    """
    found = []
    devices = {}
    for line in deck.splitlines():
        words = line.lower().split()
        if not words or words[0][0] in "*.+":
            if words[:1] == [".control"]:
                break
            continue
        name = words[0]
        if name[0] in "iv" and set(words[1:3]) & set(PAIR_NODES):
            found.append(name)
        elif name[0] in "xm" and not name.startswith("xbias") and len(words) >= 5:
            drain, gate, source = words[1:4]
            if {drain, source} & set(PAIR_NODES) and gate not in PAIR_NODES:
                found.append(devices.setdefault((drain, gate, source), re.sub(r"\d+$", "", name)))
    return list(dict.fromkeys(found))


def deck(kit, direction, corner):
    lines = [f"bias study: {direction.name} at {corner.name}", *ngspice.header(kit, corner),
             f"Vdd vdd 0 {corner.vdd:g}", f"Iref vdd iref {IB:g}", "Iin 0 iin dc 0", f"Vio io 0 {kit.output_level:g}",
             *elements(kit, direction)]
    probe = direction.probe(kit)
    pair = " + ".join(f"@m.xbiasn{i}.m{kit.device('nmos').name}[id]" for i in range(loop_sizes(kit)["nfingers"]))
    lines += [
        ".control",
        "op",
        f"let v_gn = v({direction.gn})",
        "let v_gp = v(gp)",
        f"let vds = {probe}[vds]",
        f"let vdsat = {probe}[vdsat]",
        f"let i_pair = {pair}",
        *[f'echo "{name} = $&{name}"' for name in ("v_gn", "v_gp", "vds", "vdsat", "i_pair")],
        f"dc Iin {POINTS[0]:g} {POINTS[-1]:g} {POINTS[1] - POINTS[0]:g}",
        "let io = i(vio)",
        *[f"let io{index} = io[{index}]" for index in range(len(POINTS))],
        *[f'echo "io = $&io{index}"' for index in range(len(POINTS))],
        ".endc",
        ".end",
    ]
    text = "\n".join(lines) + "\n"
    sources = feeds(text)
    if len(sources) != 1 or sources[0][0] not in "xm":
        raise ValueError(f"the {direction.name} deck feeds the bias pair from {', '.join(sources) or 'nothing'}, not from one device")
    return text


@dataclasses.dataclass(frozen=True)
class Figures:
    square: tuple
    linear: tuple
    quiescent: float
    v_gn: float
    v_gp: float
    margin: float
    pair: float


def law(io):
    """The law bench's figures from Io at the five points of POINTS: square and linear ratios at 10 and 20 uA, and Io(0) / IB."""
    if len(io) != len(POINTS):
        raise ValueError(f"the sweep holds {len(io)} points, not {len(POINTS)}")
    square = tuple((io[2 + k] + io[2 - k] - 2 * io[2]) * 8 * IB / POINTS[2 + k] ** 2 for k in (1, 2))
    linear = tuple((io[2 + k] - io[2 - k]) / POINTS[2 + k] for k in (1, 2))
    return square, linear, io[2] / IB


def read(found):
    square, linear, quiescent = law(ngspice.expect(found, "io", len(POINTS)))
    # vds and vdsat carry the device's sign, so a PMOS source reads negative in both
    margin = abs(ngspice.expect(found, "vds")) - abs(ngspice.expect(found, "vdsat"))
    pair = abs(ngspice.expect(found, "i_pair")) / IB
    return Figures(square, linear, quiescent, ngspice.expect(found, "v_gn"), ngspice.expect(found, "v_gp"), margin, pair)


def study(kit, chosen=None, root=ROOT, workers=WORKERS):
    """The figures of each direction at each of the kit's corners, as {direction: {corner: Figures}}."""
    chosen = directions(kit) if chosen is None else chosen
    decks = {f"{direction.name}_{corner.name}": deck(kit, direction, corner) for direction in chosen for corner in kit.corners}
    printed = ngspice.run_all(kit, decks, root, workers=min(workers, WORKERS))
    return {direction.name: {corner.name: read(printed[f"{direction.name}_{corner.name}"]) for corner in kit.corners}
            for direction in chosen}


def table(results):
    """One direction's figures, {corner: Figures}, as a Markdown table with a row per corner."""
    lines = ["| corner | square 10 | square 20 | linear 10 | linear 20 | quiescent | V(gn) | V(gp) | margin |",
             "|---|---|---|---|---|---|---|---|---|"]
    for corner, one in results.items():
        ratios = [*one.square, *one.linear, one.quiescent]
        lines.append(f"| {corner} | " + " | ".join(f"{value:.3f}" for value in ratios)
                     + f" | {one.v_gn:.3f} V | {one.v_gp:.3f} V | {one.margin * 1e3:.0f} mV |")
    return "\n".join(lines) + "\n"


def law_limits(kit, root=SIGNOFF):
    """The law rows' limits, as {row: (least, greatest)}, from the signoff configuration of the kit's sqloop."""
    path = Path(root) / f"sqloop_{kit.name}.toml"
    if not path.is_file():
        raise ValueError(f"there is no signoff configuration {path}")
    table = tomllib.loads(path.read_text())
    if "include" in table:
        table = tomllib.loads(Path(table["include"]).read_text()) | table
    found = {spec["name"]: (spec["min"], spec["max"]) for spec in table.get("spec", []) if spec["name"] in ROWS}
    if missing := [row for row in ROWS if row not in found]:
        raise ValueError(f"{path} gives no limits for {', '.join(missing)}")
    return {row: found[row] for row in ROWS}


def row_values(figures, row):
    value = getattr(figures, ROWS[row])
    return value if isinstance(value, tuple) else (value,)


def least_margin(results, limits, rows=None):
    """The least distance of any value of rows to its nearer limit over {corner: Figures}, as (margin, row, corner).

    A value outside its limits gives a negative margin. The first of equal margins is kept.
    """
    rows = list(limits) if rows is None else rows
    found = [(min(value - limits[row][0], limits[row][1] - value), row, corner)
             for corner, figures in results.items() for row in rows for value in row_values(figures, row)]
    return min(found, key=lambda item: item[0])


@dataclasses.dataclass(frozen=True)
class Trim:
    """One trim width's figures over the corners, each margin as (margin, row, corner)."""

    square: tuple
    quiescent: float
    greatest: tuple
    pair: tuple
    margins: dict

    @property
    def least(self):
        return min(self.margins.values(), key=lambda item: item[0])

    @property
    def balance(self):
        """The lesser of the square row's margin and the quiescent row's."""
        return min(self.margins["square_law"][0], self.margins["quiescent"][0])


def summary(results, limits):
    """A trim width's row of the trim table from its {corner: Figures}."""
    cold = results[COLD]
    corner, greatest = max(results.items(), key=lambda item: item[1].quiescent)
    pairs = [one.pair for one in results.values()]
    margins = {row: least_margin(results, limits, [row]) for row in limits}
    return Trim(cold.square, cold.quiescent, (greatest.quiescent, corner), (min(pairs), max(pairs)), margins)


def trim_study(kit, widths=TRIMS, root=ROOT, workers=WORKERS):
    """The bottom direction's figures at each trim finger width, as {width: {corner: Figures}}; 0 is no trim."""
    chosen = {width: trimmed(kit, width) for width in widths}
    results = study(kit, list(chosen.values()), root, workers)
    return {width: results[direction.name] for width, direction in chosen.items()}


def trim_text(width):
    return f"W {microns(width)} um" if width else "none"


def trim_table(rows):
    """The trim study's figures, {width: Trim}, as a Markdown table with a row per width."""
    lines = [f"| trim finger | square 10 at {COLD} | square 20 at {COLD} | quiescent at {COLD} | greatest quiescent | IB / iref | least margin to a limit |",
             "|---|---|---|---|---|---|---|"]
    for width, one in rows.items():
        margin, row, corner = one.least
        lines.append(f"| {trim_text(width)} | {one.square[0]:.3f} | {one.square[1]:.3f} | {one.quiescent:.3f} | "
                     f"{one.greatest[0]:.3f} at {one.greatest[1]} | {one.pair[0]:.3f} to {one.pair[1]:.3f} | "
                     f"{margin:.3f}, {row} at {corner} |")
    return "\n".join(lines) + "\n"


def part_text(part, mirror=True):
    fingers = 2 * part.units if mirror else part.units
    text = f"W {microns(part.w)} um, L {microns(part.l)} um"
    return text if fingers == 1 else f"{text} in {fingers} fingers"


def trim_count(count):
    return "one trim finger" if count == 1 else f"{count} trim fingers"


def section(kit=None, root=ROOT, workers=WORKERS):
    """The decision's part of the sizing document, as a list of Markdown lines."""
    kit = kits.load("sky130") if kit is None else kit
    limits = law_limits(kit)
    chosen = {one.name: one for one in directions(kit)}
    high, low = chosen["top"], chosen["bottom"]

    # the bottom direction is the trim study's run at sqloop's width
    carried = low.sink.w_trim if low.sink.trim else 0.0
    widths = sorted({*TRIMS, carried})
    runs = trim_study(kit, widths, root, workers)
    results = study(kit, [high], root, workers) | {"bottom": runs[carried]}
    trims = {width: summary(runs[width], limits) for width in widths}

    lines = ["## Decision 1: bias direction", "",
             "Each direction was simulated on a schematic of one full-scale loop at the sqloop's loop sizes, with iref at "
             f"{IB * 1e6:g} uA, io held at {kit.output_level:.2f} V and Iin at {', '.join(f'{p * 1e6:+g}' if p else '0' for p in POINTS)} uA. "
             "The ratios are those of the law bench. The margin is VDS less Vdsat of the device that sets the pair's "
             "current.", "",
             f"Fed from the top, the iref mirror ({part_text(high.sink)} a side) feeds a PMOS mirror ({part_text(high.source)} "
             f"a side) whose leg sources into gn, and the pair's PMOS diode returns to vss through a level device of "
             f"{part_text(high.level, mirror=False)} gated on {high.level_gate}.", ""]
    lines += table(results["top"]).splitlines()
    sink = f"the leg of the iref mirror ({part_text(low.sink)} a side)"
    if low.sink.trim:
        sink += f" and {trim_count(low.sink.trim)} of W {microns(low.sink.w_trim)} um beside it"
    lines += ["", f"Fed from the bottom, {sink} sink IB at gp, and the pair's NMOS has gate and drain on vdd.", ""]
    lines += table(results["bottom"]).splitlines()

    # the choice, with the figures that decide it
    worst = {name: max(results[name].items(), key=lambda item: max(item[1].square)) for name in chosen}
    margin = {name: min(one.margin for one in results[name].values()) for name in chosen}
    gate = {"top": gate_area(high.sink) + gate_area(high.source), "bottom": gate_area(low.sink)}
    lines += ["", f"sqloop is fed from the bottom. Its worst square ratio is {max(worst['bottom'][1].square):.3f} at "
              f"{worst['bottom'][0]}, against {max(worst['top'][1].square):.3f} at {worst['top'][0]} from the top. Its "
              f"sink has {gate['bottom'] * 1e12:.0f} um^2 of gate against {gate['top'] * 1e12:.0f} um^2 in the top's two "
              f"mirrors, it draws no second branch of {IB * 1e6:g} uA from vdd, and its margin is at least "
              f"{margin['bottom'] * 1e3:.0f} mV against {margin['top'] * 1e3:.0f} mV.", ""]

    # the trim
    bare = runs[0.0][COLD]
    lines += ["### Trim of the sink", "",
              f"Without a trim, the sink's leg sits at V(gp) = {bare.v_gp:.3f} V at {COLD} and the pair carries "
              f"{bare.pair:.3f} of iref. The bottom direction was simulated again at every corner with "
              f"{trim_count(trim_fingers(kit))} of each width below, of L {microns(low.sink.l)} um, beside the leg. "
              "IB / iref is the pair's current over iref. The least margin is the least distance of any value of the "
              f"law rows to the limits that {SIGNOFF / f'sqloop_{kit.name}.toml'} sets.", ""]
    lines += trim_table(trims).splitlines()
    best = max(widths, key=lambda width: trims[width].balance)
    square, quiescent = trims[best].margins["square_law"], trims[best].margins["quiescent"]
    balance = (f"the smaller of the square row's margin ({square[0]:.3f} at {square[2]}) and the quiescent row's "
               f"({quiescent[0]:.3f} at {quiescent[2]}) is largest")
    drawn = f"{trim_count(low.sink.trim)} of {trim_text(carried)}" if carried else "no trim"
    if best == carried:
        choice = f"sqloop carries {drawn}, the width of those studied at which {balance}."
    else:
        choice = f"sqloop carries {drawn}, although of the widths studied {balance} at {trim_text(best)}."
    return lines + ["", " ".join([choice, *steady(trims)]), ""]


def steady(trims):
    """The least margin in a sentence, where one row and corner hold it at every trimmed width from some width up."""
    widths = sorted((width for width in trims if width), reverse=True)
    row, corner = trims[widths[0]].least[1:]
    held = list(itertools.takewhile(lambda width: trims[width].least[1:] == (row, corner), widths))
    if len(held) < 2:
        return []
    values = [trims[width].least[0] for width in held]
    return [f"From {trim_text(held[-1])} up, the least margin of any row is {row} at {corner}, which stays between "
            f"{min(values):.3f} and {max(values):.3f}."]


def gate_area(part):
    """The gate area of a mirror, both sides and its trim."""
    return 2 * part.w * part.l + part.trim * part.w_trim * part.l
