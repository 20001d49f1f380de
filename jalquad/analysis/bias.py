import argparse
import dataclasses
import datetime
import itertools
import re
import sys
from pathlib import Path

from .. import configuration as configurations
from .. import kit as kits
from ..blocks import sizes
from ..prim.mirror import Mirror
from . import ngspice

IB = 10e-6
POINTS = (-20e-6, -10e-6, 0.0, 10e-6, 20e-6)
ROOT = Path("build/sizing/bias")
WORKERS = 2
PAIR_NODES = ("gn", "s", "gp")
TRIMS = (0.0, 0.42e-6, 0.8e-6, 1.2e-6, 1.45e-6, 2.0e-6)
COLD = "ss_cold"
SIGNOFF = Path("signoff")

# the law rows of the signoff limits, by the Figures field that holds their values
ROWS = {"square_law": "square", "linear_term": "linear", "quiescent": "quiescent"}

# ngspice names a device inside its model's subcircuit by the model's letter. PSP 103, which SG13G2 loads through
# OSDI, also names the drain current and the saturation voltage apart from BSIM4.
PROBES = {
    "sky130": ("m", {"id": "id", "vds": "vds", "vdsat": "vdsat"}),
    "sg13g2": ("n", {"id": "ids", "vds": "vds", "vdsat": "vdss"}),
}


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

    @property
    def feed(self):
        """The instance and polarity of one finger of the device that sets the pair's current."""
        return ("xsourceb0", "pmos") if self.top else ("xsinkb0", "nmos")


def probe(kit, instance, polarity, figure):
    """The ngspice vector of one figure (id, vds or vdsat) of the device in a model subcircuit's instance."""
    if kit.name not in PROBES:
        raise ValueError(f"there are no probe names for the devices of {kit.name}")
    letter, names = PROBES[kit.name]
    return f"@{letter}.{instance}.{letter}{kit.device(polarity).name}[{names[figure]}]"


def loop_sizes(kit):
    table = sizes.SQLOOP[kit.name]
    return {name: table[name] for name in ("wn", "ln", "wp", "lp", "nfingers", "pfingers")}


def nmos_body(kit):
    """The node of the loop NMOS bodies: the pocket tied to s, or the substrate."""
    return "s" if sizes.SQLOOP[kit.name]["body"] == "pocket" else "0"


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


# the top-fed variants weighed against the bottom on a kit that studies more than one, each as the PMOS mirror, the
# level device and the level device's gate
VARIANTS = {
    "sg13g2": (
        (Part(8e-6, 2e-6, 1), Part(1e-6, 1e-6, 1), "gp"),
        (Part(40e-6, 2e-6, 2), Part(1e-6, 1e-6, 1), "gp"),
        (Part(40e-6, 2e-6, 2), Part(9e-6, 0.9e-6, 1), "gp"),
        (Part(40e-6, 2e-6, 2), Part(4.5e-6, 0.9e-6, 1), "gn"),
        (Part(40e-6, 4e-6, 2), Part(4.5e-6, 0.9e-6, 1), "gn"),
    ),
}


def variants(kit):
    """The kit's top-fed variants, named top_1 and on, their iref mirror untrimmed."""
    if kit.name not in VARIANTS:
        raise ValueError(f"there are no top-fed variants to study on {kit.name}")
    sink = dataclasses.replace(iref_mirror(kit), trim=0, w_trim=0.0)
    return [Direction(f"top_{index}", sink, source=source, level=level, level_gate=gate)
            for index, (source, level, gate) in enumerate(VARIANTS[kit.name], 1)]


def microns(value):
    return f"{value * 1e6:.6g}"


def fingers(kit, name, nodes, polarity, w, l, count):
    each = w / count
    unit = kit.length_suffix
    return [f"X{name}{i} {' '.join(nodes)} {kit.device(polarity).name} w={microns(each)}{unit} l={microns(l)}{unit}"
            for i in range(count)]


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
    body = nmos_body(kit)
    lines = []

    # bias delivery
    if direction.top:
        lines += mirror(kit, "sink", "nmos", direction.sink, "iref", "nb", "0")
        lines += mirror(kit, "source", "pmos", direction.source, "nb", "gn", "vdd")
        level = direction.level
        lines += fingers(kit, "level", ("gp", direction.level_gate, "0", "0"), "nmos", level.w, level.l, level.units)
    else:
        lines += mirror(kit, "sink", "nmos", direction.sink, "iref", "gp", "0")

    # bias pair and loop, the NMOS bodies as in sqloop
    lines += fingers(kit, "biasn", (gn, gn, "s", body), "nmos", loop["wn"], loop["ln"], loop["nfingers"])
    lines += fingers(kit, "biasp", ("gp", "gp", "s", "s"), "pmos", loop["wp"], loop["lp"], loop["pfingers"])
    lines += fingers(kit, "loopn", ("vdd", gn, "iin", body), "nmos", loop["wn"], loop["ln"], loop["nfingers"])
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
    instance, polarity = direction.feed
    pair = " + ".join(probe(kit, f"xbiasn{i}", "nmos", "id") for i in range(loop_sizes(kit)["nfingers"]))
    lines += [
        ".control",
        "op",
        f"let v_gn = v({direction.gn})",
        "let v_gp = v(gp)",
        f"let vds = {probe(kit, instance, polarity, 'vds')}",
        f"let vdsat = {probe(kit, instance, polarity, 'vdsat')}",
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
    room: float


def law(io):
    """The law bench's figures from Io at the five points of POINTS: square and linear ratios at 10 and 20 uA, and Io(0) / IB."""
    if len(io) != len(POINTS):
        raise ValueError(f"the sweep holds {len(io)} points, not {len(POINTS)}")
    square = tuple((io[2 + k] + io[2 - k] - 2 * io[2]) * 8 * IB / POINTS[2 + k] ** 2 for k in (1, 2))
    linear = tuple((io[2 + k] - io[2 - k]) / POINTS[2 + k] for k in (1, 2))
    return square, linear, io[2] / IB


def read(found):
    square, linear, quiescent = law(ngspice.expect(found, "io", len(POINTS)))
    # vds and vdsat carry the device's sign in BSIM4, so a PMOS source reads negative in both
    room = abs(ngspice.expect(found, "vds"))
    margin = room - abs(ngspice.expect(found, "vdsat"))
    pair = abs(ngspice.expect(found, "i_pair")) / IB
    return Figures(square, linear, quiescent, ngspice.expect(found, "v_gn"), ngspice.expect(found, "v_gp"), margin, pair, room)


def study(kit, chosen=None, root=ROOT, workers=WORKERS):
    """The figures of each direction at each of the kit's corners, as {direction: {corner: Figures}}."""
    chosen = directions(kit) if chosen is None else chosen
    decks = {f"{direction.name}_{corner.name}": deck(kit, direction, corner) for direction in chosen for corner in kit.corners}
    printed = ngspice.run_all(kit, decks, root, workers=min(workers, WORKERS))
    return {direction.name: {corner.name: read(printed[f"{direction.name}_{corner.name}"]) for corner in kit.corners}
            for direction in chosen}


def table(results, room=False):
    """One direction's figures, {corner: Figures}, as a Markdown table with a row per corner.

    With room, the table also gives VDS of the device that sets the pair's current and the pair's current over iref.
    """
    head = ["corner", "square 10", "square 20", "linear 10", "linear 20", "quiescent", "V(gn)", "V(gp)"]
    head += ["room", "margin", "IB / iref"] if room else ["margin"]
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for corner, one in results.items():
        ratios = [*one.square, *one.linear, one.quiescent]
        cells = [corner, *(f"{value:.3f}" for value in ratios), f"{one.v_gn:.3f} V", f"{one.v_gp:.3f} V"]
        if room:
            cells.append(f"{one.room:.3f} V")
        cells.append(f"{one.margin * 1e3:.0f} mV")
        if room:
            cells.append(f"{one.pair:.3f}")
        lines.append("| " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def law_limits(kit, root=SIGNOFF):
    """The law rows' limits, as {row: (least, greatest)}, from the signoff configuration of the kit's sqloop."""
    path = Path(root) / f"sqloop_{kit.name}.toml"
    if not path.is_file():
        raise ValueError(f"there is no signoff configuration {path}")
    table = configurations.read(path)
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


def nearest(results, limits, row):
    """The value of row nearest its limits, or farthest past them, over {corner: Figures}, as (value, corner)."""
    low, high = limits[row]
    found = [(value, corner) for corner, figures in results.items() for value in row_values(figures, row)]
    return min(found, key=lambda item: min(item[0] - low, high - item[0]))


def spread(results, row):
    """The least and greatest value of row over {corner: Figures}."""
    found = [value for figures in results.values() for value in row_values(figures, row)]
    return min(found), max(found)


def least_room(results):
    """The least room over {corner: Figures}, as (room, corner)."""
    return min(((one.room, corner) for corner, one in results.items()), key=lambda item: item[0])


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
    """The decision's part of the sizing document, as a list of Markdown lines.

    On a kit with top-fed variants, they are weighed against the bottom. Elsewhere the one top-fed variant is, and
    the section goes on to size the sink's trim.
    """
    kit = kits.load("sky130") if kit is None else kit
    if kit.name in VARIANTS:
        return variant_section(kit, root, workers)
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


def level_text(direction):
    how = "diode on gp" if direction.level_gate == "gp" else f"gated on {direction.level_gate}"
    return f"{part_text(direction.level, mirror=False)}, {how}"


def variant_table(tops, results, limits):
    """The top-fed variants' figures over the corners, as a Markdown table with a row per variant."""
    lines = ["| variant | PMOS mirror a side | level device | worst square | quiescent | least room | least margin to a limit |",
             "|---|---|---|---|---|---|---|"]
    for one in tops:
        found = results[one.name]
        square = max(((max(figures.square), corner) for corner, figures in found.items()), key=lambda item: item[0])
        quiescent = spread(found, "quiescent")
        room = least_room(found)
        margin, row, corner = least_margin(found, limits)
        lines.append(f"| {one.name} | {part_text(one.source)} | {level_text(one)} | {square[0]:.3f} at {square[1]} | "
                     f"{quiescent[0]:.3f} to {quiescent[1]:.3f} | {room[0]:.3f} V at {room[1]} | {margin:.3f}, {row} at {corner} |")
    return "\n".join(lines) + "\n"


def best_variant(tops, least):
    """The variant of the largest least margin, least being {name: (margin, row, corner)}; the first of equal ones is kept."""
    return max(tops, key=lambda one: least[one.name][0])


def variant_section(kit, root=ROOT, workers=WORKERS):
    """The bias direction weighed over the kit's top-fed variants and the bottom, as a list of Markdown lines."""
    limits = law_limits(kit)
    tops, low = variants(kit), bottom(kit)
    results = study(kit, [*tops, low], root, workers)
    return variant_lines(kit, tops, low, results, limits)


def variant_lines(kit, tops, low, results, limits):
    least = {name: least_margin(found, limits) for name, found in results.items()}
    best = best_variant(tops, least)
    if least[best.name][0] >= least[low.name][0]:
        raise ValueError(f"{best.name} keeps a least margin of {least[best.name][0]:.3f} to the law limits, against "
                         f"{least[low.name][0]:.3f} from the bottom, which sqloop is built with")
    bodies = "the NMOS bodies on s" if nmos_body(kit) == "s" else "the NMOS bodies on vss"
    lines = ["## Decision 1: bias direction", "",
             "Each direction was simulated on a schematic of one full-scale loop at the sqloop's loop sizes, with iref at "
             f"{IB * 1e6:g} uA, io held at {kit.output_level:.2f} V and Iin at "
             f"{', '.join(f'{p * 1e6:+g}' if p else '0' for p in POINTS)} uA, with {bodies} and each PMOS body on its "
             "source as in sqloop. The ratios are those of the law bench. The room is VDS of the device that sets the "
             "pair's current, which is VDD less V(gn) for the top's PMOS mirror and V(gp) for the bottom's sink, and the "
             "margin is the room less that device's Vdsat. IB / iref is the pair's current over iref. The margin to a "
             "limit is the least distance of any value of the law rows to the limits that "
             f"{SIGNOFF / f'sqloop_{kit.name}.toml'} sets, and is negative where a value lies outside them.", "",
             "### Fed from the top", "",
             f"The iref mirror ({part_text(best.sink)} a side) feeds a PMOS mirror whose leg sources into gn, and the "
             "pair's PMOS diode returns to vss through a level device on gp. The level device is either a diode, with "
             f"its gate on gp, or a switch gated on gn. Each of the {len(tops)} variants below was simulated at every corner.", ""]
    lines += variant_table(tops, results, limits).splitlines()
    lines += ["", f"{best.name} keeps the largest least margin of the variants. Its figures at each corner:", ""]
    lines += table(results[best.name], room=True).splitlines()
    lines += ["", "### Fed from the bottom", "",
              f"The leg of the iref mirror ({part_text(low.sink)} a side) sinks IB at gp, and the pair's NMOS has gate "
              "and drain on vdd, as sqloop is built.", ""]
    lines += table(results[low.name], room=True).splitlines()

    # the choice, with the figures that decide it
    below = results[low.name]
    margin, row, corner = least[low.name]
    top_margin, top_row, top_corner = least[best.name]
    value, at = nearest(results[best.name], limits, top_row)
    square, linear, quiescent = (spread(below, name) for name in ROWS)
    sink, sink_corner = min(((one.margin, name) for name, one in below.items()), key=lambda item: item[0])
    text = [f"sqloop is fed from the bottom. Its least margin to a limit is {margin:.3f} ({row} at {corner}), against "
            f"{top_margin:.3f} ({top_row} at {top_corner}) for {best.name}, the best of the top-fed variants. From the "
            f"bottom the square ratio runs from {square[0]:.3f} to {square[1]:.3f}, the linear ratio from {linear[0]:.3f} "
            f"to {linear[1]:.3f} and the quiescent ratio from {quiescent[0]:.3f} to {quiescent[1]:.3f} over the "
            f"corners, and the sink keeps at least {sink * 1e3:.0f} mV above its Vdsat, at {sink_corner}.",
            f"{best.name} takes the {top_row} row to {value:.3f} at {at}, where its pair carries "
            f"{results[best.name][at].pair:.3f} of iref."]
    if top_margin < 0:
        text.append("None of the top-fed variants keeps every law value inside its limits at every corner.")
    diodes = [one for one in tops if one.level_gate == "gp"]
    if diodes:
        (room, where), name = min(((least_room(results[one.name]), one.name) for one in diodes), key=lambda item: item[0][0])
        text.append(f"With a diode on gp as the level device, the PMOS mirror is left as little as {room:.3f} V, by "
                    f"{name} at {where}.")
    return lines + ["", "### Decision", "", " ".join(text), ""]


def design(kit):
    """The sqloop's devices, bodies and corners on the kit, as a list of Markdown lines."""
    table = sizes.SQLOOP[kit.name]
    nmos, pmos = kit.device("nmos").name, kit.device("pmos").name
    bodies = ("share one isolated p-well tied to the bias pair's source s" if nmos_body(kit) == "s"
              else "have the substrate, vss, for their bodies")
    lines = ["## Design", "",
             f"sqloop on {kit.name.upper()} is built from {nmos} and {pmos} at VDD = {kit.vdd:g} V. The bias pair is fed "
             "from the bottom. Its NMOS has gate and drain on vdd, so gn is vdd, and the leg of an NMOS mirror whose "
             f"diode takes iref sinks IB at gp. The loop's NMOS {bodies}, and each PMOS sits in an n-well tied to its "
             f"source. The law bench holds io at {kit.output_level:.2f} V. The sizes are those of jalquad/blocks/sizes.py.", "",
             "| part | device | W (um) | L (um) | fingers |", "| --- | --- | --- | --- | --- |",
             f"| bias pair and loop NMOS | {nmos} | {microns(table['wn'])} | {microns(table['ln'])} | {table['nfingers']} |",
             f"| bias pair and loop PMOS | {pmos} | {microns(table['wp'])} | {microns(table['lp'])} | {table['pfingers']} |",
             f"| iref mirror and sink, a side | {nmos} | {microns(table['w_sink'])} | {microns(table['l_sink'])} | "
             f"{2 * table['units_sink']} |"]
    if table["trim_sink"]:
        lines.append(f"| sink trim | {nmos} | {microns(table['w_trim_sink'])} | {microns(table['l_sink'])} | {table['trim_sink']} |")
    lines += ["", "Every figure is from ngspice with the kit's models at its locked corners.", "",
              "| corner | process | VDD (V) | temperature (C) |", "| --- | --- | --- | --- |"]
    lines += [f"| {corner.name} | {corner.process} | {corner.vdd:g} | {corner.temp:g} |" for corner in kit.corners]
    return lines + [""]


def document(kit, decision, command, made, version, root):
    lines = [f"<!-- Generated by {command}; do not edit. -->", "", f"# Bias direction study of sqloop on {kit.name.upper()}", ""]
    lines += design(kit)
    lines += [f"These figures come from one run of the study on {made} with {version}, whose runs are under {root}.", ""]
    return "\n".join(lines + decision)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jalquad.analysis.bias")
    parser.add_argument("--kit", default="sg13g2")
    parser.add_argument("--root", type=Path, default=None, help="folder for the runs (default build/sizing/bias/KIT)")
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)
    command = "python -m jalquad.analysis.bias " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        kit = kits.load(options.kit)
        root = ROOT / kit.name if options.root is None else options.root
        decision = section(kit, root, options.workers)
        made = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
        text = document(kit, decision, command, made, ngspice.version(), root)
    except (ngspice.SimulationError, ValueError, RuntimeError) as error:
        print(f"bias: {error}", file=sys.stderr)
        return 1
    options.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
