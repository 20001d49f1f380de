import argparse
import datetime
import hashlib
import math
import pickle
import re
import statistics
import sys
from pathlib import Path

import numpy as np

from .. import kit as kits
from ..blocks import sizes
from . import bias, ngspice, schematic

IB = 10e-6
POINTS = ((10e-6, 10e-6), (10e-6, -10e-6), (-10e-6, 10e-6), (-10e-6, -10e-6))
GRID = tuple((x * 1e-6, y * 1e-6) for x in range(-10, 11, 5) for y in range(-10, 11, 5))
SUPPLY_LIMIT = 100e-6
AREA_LIMIT = 2500e-12
BANDWIDTH_LIMIT = 50e6
SAMPLES = 30
PROBE = re.compile(r"^@m\.xdut\.x(\w+)\.m\w+\[(\w+)\] = (\S+)\s*$", re.M)
SENSITIVITY = re.compile(r"^sens_(\w+) = (\S+)\s*$", re.M)
STEP = 1e-3
MARK = re.compile(r"^point = (\d+)\s*$", re.M)

# the groups of the offset and gain tables, by instance prefix
GROUPS = {
    "L1": ("ml1",), "L2": ("ml2",), "L3": ("ml3",), "L4": ("ml4",), "bias pair": ("mpair",),
    "conveyors": ("mcx", "mcy"), "copy diodes": ("mdx", "mdy", "mtx", "mty"), "copies to L2": ("mkx", "mky"),
    "copies to L3 and L4": ("mhx", "mhy"), "path B mirror": ("mbin", "mbout"), "path B cascode and replica": ("mcas", "mrep", "mrs"),
    "bias sink": ("mref", "msink"),
}


class StudyError(Exception):
    pass


def table(kit_name="sky130"):
    return sizes.MUL4Q[kit_name]


def group_of(name):
    for group, prefixes in GROUPS.items():
        if name.startswith(prefixes):
            return group
    raise StudyError(f"instance {name} belongs to no group of the study")


# models and mismatch

def mismatch_slopes(kit):
    """The kit's threshold mismatch per unit sqrt(area), in V m, from the sw_mm_vth0 parameters of its models."""
    path = kit.pdk_root / "libs.tech/combined/continuous/models_global.spice"
    if not path.is_file():
        raise StudyError(f"the kit's model parameters {path} are missing")
    text = path.read_text()
    found = {}
    for role, device in kit.devices.items():
        match = re.search(rf"sw_mm_vth0_{device.name}\s*=\s*(\S+)", text)
        if match is None:
            raise StudyError(f"{path} gives no sw_mm_vth0_{device.name}")
        try:
            # the kit writes it in V um, since its models are scaled to micrometres
            found[role] = float(match[1]) * 1e-6
        except ValueError:
            raise StudyError(f"sw_mm_vth0_{device.name} = {match[1]!r} is no number") from None
    return found


def mismatch_check(kit, root, count=40, seed=11, workers=2):
    """sigma(VTH) of count instances of each device at W = L = 1 um, from the kit's Monte Carlo models at tt."""
    corner = kit.corner("tt")
    decks = {}
    for role in kit.devices:
        lines = [f"threshold mismatch of {role}", *ngspice.header(kit, corner, mismatch=True, seed=seed)]
        supply = 0.9 if role == "nmos" else -0.9
        lines += [f"Vg g 0 {supply * 2 / 3:g}", f"Vd d 0 {supply:g}"]
        lines += [f"X{i} d g 0 0 {kit.device(role).name} w=1 l=1" for i in range(count)]
        lines += [".control", "op", *[f"print @m.x{i}.m{kit.device(role).name}[vth]" for i in range(count)], ".endc", ".end"]
        decks[role] = "\n".join(lines) + "\n"
    ngspice.run_all(kit, decks, Path(root) / "mismatch", workers)
    found = {}
    for role in kit.devices:
        log = (Path(root) / "mismatch" / role / "run.log").read_text()
        values = [float(v) for v in re.findall(r"^@m\.x\d+\.m\w+\[vth\] = (\S+)\s*$", log, re.M)]
        if len(values) != count:
            raise StudyError(f"the mismatch run of {role} printed {len(values)} thresholds, not {count}")
        found[role] = statistics.stdev(values)
    return found


def device_tables(kit, root, workers=2):
    """gm/ID, ID and VGS of each device at each corner, W 10 um at the loop's length, VDS 0.6 V, into CSV files."""
    length = table(kit.name)["loop_n"][2]
    decks = {}
    for corner in kit.corners:
        for role, device in kit.devices.items():
            sign = 1 if role == "nmos" else -1
            lines = [f"{role} at {corner.name}", *ngspice.header(kit, corner), f"Vg g 0 0", f"Vd d 0 {0.6 * sign:g}",
                     f"X1 d g 0 0 {device.name} w=10 l={length * 1e6:.4g}", ".control",
                     f"dc Vg 0 {sign * corner.vdd:g} {sign * 0.01:g}",
                     f"let id = abs(@m.x1.m{device.name}[id])", f"let gm = @m.x1.m{device.name}[gm]",
                     "set wr_singlescale", "wrdata table.txt id gm", ".endc", ".end"]
            # DC sweeps cannot save device parameters without a save line
            lines.insert(4, f".save @m.x1.m{device.name}[id] @m.x1.m{device.name}[gm]")
            decks[f"{role}_{corner.name}"] = "\n".join(lines) + "\n"
    ngspice.run_all(kit, decks, Path(root) / "tables", workers)
    found = {}
    for name in decks:
        data = read_columns(Path(root) / "tables" / name / "table.txt", 3)
        np.savetxt(Path(root) / "tables" / f"{name}.csv", data, delimiter=",", header="vgs,id,gm", comments="")
        found[name] = data
    return found


def read_columns(path, count):
    try:
        return ngspice.read_table(path, count)
    except ngspice.SimulationError as error:
        raise StudyError(str(error)) from None


def at_current(data, current):
    """VGS and gm/ID where the table's current crosses current, by interpolation on the rising part."""
    vgs, ids, gms = np.abs(data[:, 0]), data[:, 1], data[:, 2]
    if not ids.min() < current < ids.max():
        raise StudyError(f"the table does not reach {current:g} A")
    index = int(np.argmax(ids >= current))
    if index == 0:
        raise StudyError(f"the table starts above {current:g} A, so it does not rise through it")
    fraction = (current - ids[index - 1]) / (ids[index] - ids[index - 1])
    gate = vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1])
    gm = gms[index - 1] + fraction * (gms[index] - gms[index - 1])
    return gate, gm / current


# the cell

def deck(kit, corner, design, control, probes=False, seed=None):
    text, _ = schematic.multiplier(kit, design, probes=probes)
    lines = ["mul4q sizing study", *ngspice.header(kit, corner, mismatch=seed is not None, seed=seed), text,
             f"Vdd vdd 0 {corner.vdd:g}", f"Vref ref 0 {corner.vdd:g}", f"Iref ref iref {IB:g}",
             "Ix 0 ix dc 0", "Iy 0 iy dc 0", f"Vout iout 0 {kit.output_level:g}", "Xdut ix iy iout iref vdd 0 mul4q",
             ".control", *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def at_point(x, y):
    return [f"alter ix dc = {x:g}", f"alter iy dc = {y:g}"]


def figures_at(points, extra=()):
    control = []
    for index, (x, y) in enumerate(points):
        control += at_point(x, y) + ["op", f'echo "point = {index}"', "let iout = i(vout)", "let idd = -i(vdd)",
                                     'echo "iout = $&iout"', 'echo "idd = $&idd"', *extra]
    return control


def instance_probes(kit, instances, names):
    return [f"print @m.xdut.x{one.name}.m{kit.device(one.unit.polarity).name}[{name}]" for one in instances for name in names]


def split_points(log, count):
    """The log's text after each 'point = k' mark, for k from 0 to count - 1."""
    marks = list(MARK.finditer(log))
    if [int(mark[1]) for mark in marks] != list(range(count)):
        raise StudyError(f"the run marked points {[int(mark[1]) for mark in marks]}, not 0 to {count - 1}")
    ends = [mark.start() for mark in marks[1:]] + [len(log)]
    return [log[mark.end():end] for mark, end in zip(marks, ends)]


def probes_of(text, instances, names):
    found = {}
    for name, parameter, value in PROBE.findall(text):
        try:
            found.setdefault(name, {})[parameter] = float(value)
        except ValueError:
            raise StudyError(f"the run printed {parameter} of {name} as {value!r}") from None
    for one in instances:
        if set(names) - set(found.get(one.name, {})):
            raise StudyError(f"the run printed no {', '.join(sorted(set(names) - set(found.get(one.name, {}))))} of {one.name}")
    return found


def operating_points(kit, design, root, workers=2):
    """At every corner and at (0, 0) and the four points: Iout, the supply current and each device's bias."""
    points = ((0.0, 0.0),) + POINTS
    _, instances = schematic.multiplier(kit, design)
    names = ("id", "vds", "vdsat", "gm", "cgg", "cdd")
    extra = instance_probes(kit, instances, names) + ['echo "vgp = $&v(xdut.gp)"', 'echo "vs = $&v(xdut.s)"']
    decks = {corner.name: deck(kit, corner, design, figures_at(points, extra)) for corner in kit.corners}
    runs = ngspice.run_all(kit, decks, Path(root) / "op", workers)
    found = {}
    for corner in kit.corners:
        figures = runs[corner.name]
        log = (Path(root) / "op" / corner.name / "run.log").read_text()
        parts = split_points(log, len(points))
        found[corner.name] = {
            "iout": ngspice.expect(figures, "iout", len(points)),
            "idd": ngspice.expect(figures, "idd", len(points)),
            "vgp": ngspice.expect(figures, "vgp", len(points)),
            "vs": ngspice.expect(figures, "vs", len(points)),
            "devices": [probes_of(part, instances, names) for part in parts],
        }
    return found, instances


def gain_ratios(iout):
    """The four gain ratios from Iout at (0, 0) followed by Iout at the four points."""
    if len(iout) != 1 + len(POINTS):
        raise StudyError(f"{len(iout)} currents, not {1 + len(POINTS)}")
    return [(current - iout[0]) * 8 * IB / (x * y) for current, (x, y) in zip(iout[1:], POINTS)]


def supply(kit, design, root, workers=2):
    decks = {corner.name: deck(kit, corner, design, figures_at(GRID)) for corner in kit.corners}
    runs = ngspice.run_all(kit, decks, Path(root) / "supply", workers)
    return {name: ngspice.expect(figures, "idd", len(GRID)) for name, figures in runs.items()}


def worst(values, where):
    """The greatest value and where it lies."""
    if not values or len(values) != len(where):
        raise StudyError("nothing to pick the worst of")
    index = max(range(len(values)), key=lambda i: values[i])
    return values[index], where[index]


def compliance(kit, design, root, workers=2, tolerance=0.25e-6):
    """The window of V(iout) over which Iout(0, 0) and Iout(-10, -10) stay within tolerance of their values at the
    specified level."""
    levels = np.round(np.arange(0.0, 1.2001, 0.02), 4)
    control = []
    for index, (x, y) in enumerate(((0.0, 0.0), (-10e-6, -10e-6))):
        control += at_point(x, y) + [f"dc Vout 0 1.2 0.02", "set wr_singlescale", f"wrdata window{index}.txt i(vout)"]
    decks = {corner.name: deck(kit, corner, design, control) for corner in kit.corners}
    ngspice.run_all(kit, decks, Path(root) / "compliance", workers)
    found = {}
    for corner in kit.corners:
        edges = []
        for index in range(2):
            data = read_columns(Path(root) / "compliance" / corner.name / f"window{index}.txt", 2)
            if data.shape[0] != len(levels):
                raise StudyError(f"the compliance sweep at {corner.name} holds {data.shape[0]} levels, not {len(levels)}")
            edges.append(window(data[:, 0], data[:, 1], kit.output_level, tolerance))
        found[corner.name] = (max(edge[0] for edge in edges), min(edge[1] for edge in edges))
    return found


def window(levels, currents, level, tolerance):
    """The widest run of levels around level over which currents stay within tolerance of its value there."""
    levels, currents = np.asarray(levels), np.asarray(currents)
    if levels.shape != currents.shape or not levels.size:
        raise StudyError(f"{levels.size} levels against {currents.size} currents")
    centre = int(np.argmin(np.abs(levels - level)))
    if abs(levels[centre] - level) > 1e-6:
        raise StudyError(f"the sweep does not hold the level {level} V")
    inside = np.abs(currents - currents[centre]) <= tolerance
    low = high = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(levels) - 1 and inside[high + 1]:
        high += 1
    return float(levels[low]), float(levels[high])


def sensitivities(kit, design, root, workers=2, corners=None):
    """dIout/dVTH of every instance at (0, 0) and at the four points, at every corner, each from a 1 mV step of a
    source in its gate. ngspice's own sens perturbs every model length too, which the kit's BSIM4 models refuse."""
    points = ((0.0, 0.0),) + POINTS
    _, instances = schematic.multiplier(kit, design)
    control = []
    for index, (x, y) in enumerate(points):
        control += at_point(x, y) + [f'echo "point = {index}"', "op", "let base = i(vout)", 'echo "base = $&base"']
        for one in instances:
            # a step of the gate source lowers the gate, as a higher threshold does on an NMOS; a PMOS sees the opposite
            sign = 1 if one.unit.polarity == "nmos" else -1
            control += [f"alter v.xdut.vg_{one.name} dc = {sign * STEP:g}", "op", "let moved = i(vout)",
                        f'echo "sens_{one.name} = $&moved"', f"alter v.xdut.vg_{one.name} dc = 0"]
    chosen = corners or kit.corners
    decks = {corner.name: deck(kit, corner, design, control, probes=True) for corner in chosen}
    ngspice.run_all(kit, decks, Path(root) / "sens", workers)
    found = {}
    for corner in chosen:
        log = (Path(root) / "sens" / corner.name / "run.log").read_text()
        parts = split_points(log, len(points))
        per_point = []
        for part in parts:
            base = re.search(r"^base = (\S+)\s*$", part, re.M)
            if base is None:
                raise StudyError(f"sens at {corner.name} printed no base current")
            values = {name: (float(value) - float(base[1])) / STEP for name, value in SENSITIVITY.findall(part)}
            if missing := [one.name for one in instances if one.name not in values]:
                raise StudyError(f"sens at {corner.name} gave nothing for {', '.join(missing[:3])}")
            per_point.append(values)
        found[corner.name] = per_point
    return found, instances


def shares(per_point, instances, slopes):
    """Each group's sigma of Iout(0, 0) and of the four gain ratios, the instances' thresholds independent."""
    offset, gain = {}, {}
    for one in instances:
        sigma = slopes[one.unit.polarity] / math.sqrt(one.unit.area)
        group = group_of(one.name)
        offset[group] = offset.get(group, 0.0) + (per_point[0][one.name] * sigma) ** 2
        for index, (x, y) in enumerate(POINTS):
            slope = (per_point[index + 1][one.name] - per_point[0][one.name]) * 8 * IB / (x * y)
            gain.setdefault(group, [0.0] * len(POINTS))[index] += (slope * sigma) ** 2
    return ({group: math.sqrt(value) for group, value in offset.items()},
            {group: [math.sqrt(value) for value in values] for group, values in gain.items()})


def total(share):
    return math.sqrt(sum(value ** 2 for value in share.values()))


def monte_carlo(kit, design, root, corner="tt", samples=SAMPLES, workers=2):
    """Iout(0, 0) and the four gain ratios over samples of the kit's mismatch, seeds 1 to samples."""
    points = ((0.0, 0.0),) + POINTS
    decks = {f"seed{seed}": deck(kit, kit.corner(corner), design, figures_at(points), seed=seed) for seed in range(1, samples + 1)}
    runs = ngspice.run_all(kit, decks, Path(root) / "mc" / corner, workers)
    offsets, gains = [], []
    for figures in runs.values():
        iout = ngspice.expect(figures, "iout", len(points))
        offsets.append(iout[0])
        gains.append(gain_ratios(iout))
    return offsets, np.array(gains)


PATH_B = ("mbin", "mbout", "mcas", "mrep", "mrs", "mref")


def path_b_cell(kit, design):
    """Path B alone, from the study's schematic: its mirror, cascode and replica, and the iref diode that biases the
    replica's sinks."""
    _, instances = schematic.multiplier(kit, design)
    kept = [one for one in instances if one.name.startswith(PATH_B)]
    cell = schematic.Netlist(kit)
    cell.instances = kept
    return "\n".join([".subckt pathb b iout iref vdd vss", *cell.lines(), ".ends pathb"]) + "\n"


def path_b_check(kit, design, currents, root, samples=SAMPLES, workers=2):
    """Iout of path B alone fed with each of currents into b, over samples of the kit's mismatch at tt."""
    corner = kit.corner("tt")
    control = []
    for index, current in enumerate(currents):
        control += [f"alter ib dc = {current:g}", "op", f'echo "point = {index}"', "let iout = i(vout)", 'echo "iout = $&iout"']
    decks = {}
    for seed in range(1, samples + 1):
        lines = ["path B over mismatch", *ngspice.header(kit, corner, mismatch=True, seed=seed), path_b_cell(kit, design),
                 f"Vdd vdd 0 {corner.vdd:g}", f"Vref ref 0 {corner.vdd:g}", f"Iref ref iref {IB:g}", f"Ib vdd b dc {currents[0]:g}",
                 f"Vout iout 0 {kit.output_level:g}", "Xpath b iout iref vdd 0 pathb", ".control", *control, ".endc", ".end"]
        decks[f"seed{seed}"] = "\n".join(lines) + "\n"
    runs = ngspice.run_all(kit, decks, Path(root) / "pathb", workers)
    return np.array([ngspice.expect(figures, "iout", len(currents)) for figures in runs.values()])


# poles

NODES = ("ix", "cpx", "cnx", "s2", "s3", "b", "x")


# the study's name for each net of the extracted layout that it names otherwise
EXTRACTED_NAMES = {"feed": "pr"}


def wiring(path):
    """The capacitors of an extracted netlist of mul4q as (net, net, farads), in the study's net names."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"the extracted netlist {path} is missing: run signoff extract signoff/mul4q_sky130.toml mul4q")
    found = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0][0] not in "cC":
            continue
        try:
            value = float(words[3])
        except (IndexError, ValueError):
            raise StudyError(f"{path} line {number} is no capacitor of two nets and a value") from None
        if not math.isfinite(value) or value < 0:
            raise StudyError(f"{path} line {number} holds a capacitance that is no finite positive number")
        found.append((EXTRACTED_NAMES.get(words[1], words[1]), EXTRACTED_NAMES.get(words[2], words[2]), value))
    if not found:
        raise StudyError(f"{path} holds no capacitors")
    return found


def node_wiring(capacitors, nodes):
    """Each node's summed capacitance to every other net."""
    return {node: sum(value for a, b, value in capacitors if node in (a, b)) for node in nodes}


def node_poles(kit, design, root, workers=2, capacitors=()):
    """Each signal node's own pole: where the impedance seen by a small current into it falls 3 dB, at (0, 0).

    capacitors, as wiring gives them, are added between the study's nets, and a net the study lacks is an error.
    """
    _, instances = schematic.multiplier(kit, design)
    nets = {net for one in instances for net in (one.drain, one.gate, one.source, one.body)} | set(schematic.PINS)
    if stray := sorted({net for a, b, _ in capacitors for net in (a, b)} - nets):
        raise StudyError(f"the extracted wiring reaches nets the study does not have: {', '.join(stray)}")
    added = "".join(f"Cwire{index} {a} {b} {value:.6g}\n" for index, (a, b, value) in enumerate(capacitors))
    nodes = [node for node in NODES if node == "ix" or any(node in (one.drain, one.gate, one.source) for one in instances)]
    decks = {}
    for corner in kit.corners:
        # inner nodes take their probe sources inside the cell
        cell, _ = schematic.multiplier(kit, design)
        inner = "".join(f"Iprobe_{node} vss {node} dc 0 ac 0\n" for node in nodes if node != "ix") + added
        cell = cell.replace(".ends mul4q", inner + ".ends mul4q")
        control = []
        for node in nodes:
            source = "@iprobe_ix" if node == "ix" else f"@i.xdut.iprobe_{node}"
            target = "ix" if node == "ix" else f"xdut.{node}"
            control += [f"alter {source}[acmag] = 1", "ac dec 40 1e5 1e12", f"let z = abs(v({target}))",
                        "let edge = z[0] / sqrt(2)", f"meas ac pole_{node} when z = edge fall = 1", f"alter {source}[acmag] = 0"]
        lines = ["mul4q node poles", *ngspice.header(kit, corner), cell, f"Vdd vdd 0 {corner.vdd:g}", f"Vref ref 0 {corner.vdd:g}",
                 f"Iref ref iref {IB:g}", "Ix 0 ix dc 0", "Iy 0 iy dc 0", "Iprobe_ix 0 ix dc 0 ac 0",
                 f"Vout iout 0 {kit.output_level:g}", "Xdut ix iy iout iref vdd 0 mul4q", ".control", *control, ".endc", ".end"]
        decks[corner.name] = "\n".join(lines) + "\n"
    runs = ngspice.run_all(kit, decks, Path(root) / ("poles_wired" if capacitors else "poles"), workers)
    return {name: {node: ngspice.expect(figures, f"pole_{node}") for node in nodes} for name, figures in runs.items()}


def bandwidth(frequencies, gains):
    """The lowest frequency where |gain| leaves 3 dB around its value at 1 MHz, in either direction."""
    frequencies, gains = np.asarray(frequencies), np.abs(np.asarray(gains))
    if len(frequencies) < 2 or not frequencies[0] <= 1e6 <= frequencies[-1]:
        raise StudyError("the sweep does not hold 1 MHz")
    if frequencies.shape != gains.shape or not np.all(np.isfinite(gains)):
        raise StudyError("the response holds a gain that is no finite number")
    reference = float(np.interp(1e6, frequencies, gains))
    low, high = reference / math.sqrt(2), reference * math.sqrt(2)
    for index in range(int(np.searchsorted(frequencies, 1e6)), len(frequencies)):
        if not low <= gains[index] <= high:
            previous = index - 1
            edge = low if gains[index] < low else high
            fraction = (edge - gains[previous]) / (gains[index] - gains[previous])
            return float(frequencies[previous] * (frequencies[index] / frequencies[previous]) ** fraction)
    return float(frequencies[-1])


def path_bandwidths(kit, design, root, corners=None, workers=2):
    """bw as the locked row defines it: from ix at Iy = +10 and -10 uA, and from iy at Ix = +10 and -10 uA."""
    cases = (("ix", 0.0, 10e-6), ("ix", 0.0, -10e-6), ("iy", 10e-6, 0.0), ("iy", -10e-6, 0.0))
    decks = {}
    for corner in corners or kit.corners:
        control = []
        for index, (source, x, y) in enumerate(cases):
            control += at_point(x, y) + [f"alter @i{source[1]}[acmag] = 1", "ac dec 40 1e5 1e10", "set wr_singlescale",
                                         f"wrdata case{index}.txt mag(i(vout))", f"alter @i{source[1]}[acmag] = 0"]
        text = deck(kit, corner, design, control).replace("Ix 0 ix dc 0", "Ix 0 ix dc 0 ac 0").replace("Iy 0 iy dc 0", "Iy 0 iy dc 0 ac 0")
        decks[corner.name] = text
    ngspice.run_all(kit, decks, Path(root) / "ac", workers)
    found = {}
    for name in decks:
        values = []
        for index in range(len(cases)):
            data = read_columns(Path(root) / "ac" / name / f"case{index}.txt", 2)
            values.append(bandwidth(data[:, 0], data[:, 1]))
        found[name] = values
    return found


# margins

HEADROOM = (
    ("bias sink at gp", ("msink",)), ("bias pair NMOS", ("mpairn",)), ("bias pair PMOS", ("mpairp",)),
    ("loop NMOS", ("ml1n", "ml2n", "ml3n", "ml4n")), ("L1 and L2 PMOS into iout", ("ml1p", "ml2p")),
    ("L3 and L4 PMOS into path B", ("ml3p", "ml4p")), ("conveyor NMOS", ("mcxn", "mcyn")), ("conveyor PMOS", ("mcxp", "mcyp")),
    ("copy PMOS legs", ("mkxp", "mkyp", "mhxp", "mhyp")), ("copy NMOS legs", ("mkxn", "mkyn", "mhxn", "mhyn")),
    ("path B input", ("mbin",)), ("path B cascode", ("mcas",)), ("path B output leg", ("mbout",)),
)


def margins(devices):
    """Each headroom group's least VDS - Vdsat over the points, from each point's device table."""
    found = {}
    for label, prefixes in HEADROOM:
        values = [abs(bias["vds"]) - abs(bias["vdsat"]) for point in devices for name, bias in point.items()
                  if name.startswith(prefixes)]
        if values:
            found[label] = min(values)
    return found


def gate_voltage(tables, role, corner, current, scale):
    """VGS of a device of the loop's length at current, from the 10 um device table scaled by width."""
    gate, _ = at_current(tables[f"{role}_{corner}"], current * 10e-6 / scale)
    return gate


# the document

def row(cells):
    return "| " + " | ".join(cells) + " |"


def heading(columns):
    return [row(columns), row(["---"] * len(columns))]


def collect(kit, root, workers, extracted):
    """Every simulation of the study, into one mapping."""
    design = table(kit.name)
    capacitors = wiring(extracted)
    op, instances = operating_points(kit, design, root, workers)
    sens, _ = sensitivities(kit, design, root, workers)
    offsets, gains = monte_carlo(kit, design, root, workers=workers)
    return {
        "made": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"), "ngspice": ngspice.version(),
        "root": str(root), "design": design, "slopes": mismatch_slopes(kit), "measured": mismatch_check(kit, root, workers=workers),
        "tables": device_tables(kit, root, workers), "op": op, "instances": instances,
        "grid": supply(kit, design, root, workers), "windows": compliance(kit, design, root, workers), "sens": sens,
        "poles": node_poles(kit, design, root, workers), "wiring": capacitors,
        "extracted": f"{extracted} (sha256 {hashlib.sha256(Path(extracted).read_bytes()).hexdigest()[:12]})",
        "poles_wired": node_poles(kit, design, root, workers, capacitors), "bands": path_bandwidths(kit, design, root, workers=workers),
        "offsets": offsets, "gains": gains, "thd": static_thd(kit, design, root, workers),
        "options": trade_off(kit, design, root, workers), "rin": input_resistance(kit, design, root, workers), "bias": bias.section(kit, Path(root) / "bias", workers),
        "untrimmed": untrimmed_gains(kit, design, root, workers),
        "path_b": path_b_check(kit, design, path_b_currents(op["tt"]["devices"]), root, workers=workers),
    }


def report(kit, data, command):
    corners = [corner.name for corner in kit.corners]
    design, op, instances = data["design"], data["op"], data["instances"]
    offset_shares, gain_shares = {}, {}
    for corner in corners:
        offset_shares[corner], gain_shares[corner] = shares(data["sens"][corner], instances, data["slopes"])
    lines = [f"<!-- Generated by {command}; do not edit. -->", "", "# Sizing study of mul4q on SKY130", ""]
    lines += design_section(design)
    lines += [f"These figures come from one run of the study on {data['made']} with {data['ngspice']}, whose runs are under "
              f"{data['root']}.", ""]
    lines += device_section(kit, data["slopes"], data["measured"], data["tables"], design)
    lines += data["bias"]
    lines += trim_section(data["untrimmed"], design)
    lines += headroom_section(kit, op, data["tables"], design, corners)
    lines += compliance_section(data["windows"], corners, kit)
    lines += supply_section(data["grid"], corners)
    lines += offset_section(op, offset_shares, data["offsets"], corners)
    lines += gain_section(op, gain_shares, data["gains"], corners)
    lines += path_b_section(data["path_b"], path_b_currents(op["tt"]["devices"]), offset_shares["tt"], gain_shares["tt"])
    lines += pole_section(op, data["poles"], data["bands"], corners)
    lines += wiring_section(op, data["wiring"], data["poles"], data["poles_wired"], data["extracted"], corners)
    lines += area_section(kit, instances)
    lines += decision_sections(kit, data, offset_shares, gain_shares, corners)
    return "\n".join(lines) + "\n"


def design_section(design):
    lines = ["## Design", "",
             "The study sizes the schematic of mul4q that jalquad/analysis/schematic.py writes from the sizes in "
             "jalquad/blocks/sizes.py. The bias pair is fed from the bottom (decision 1): its NMOS has gate and drain on "
             "vdd, so GN is vdd, and a leg of the iref mirror sinks IB at GP. Every pair is built from one unit pair: "
             f"{design['pair_units']} units in the bias pair, {design['loop_units']} in L1 and L2, {design['loop_units'] // 2} in L3 "
             f"and L4 and {design['conveyor_units']} in each conveyor. L1 and L2 therefore run at "
             f"{design['loop_units'] / design['pair_units']:g} of IB, and the copies scale the inputs by "
             f"{design['input_scale']:g} times the trim, so that the product keeps its gain (decision 3). Path A is direct "
             "(decision 2). Path B is an NMOS "
             "mirror at twice its input, whose input device's drain is held at iout's voltage through a cascode gated "
             "from a replica on iout. Every figure below is from ngspice on this schematic, without wiring, with the "
             "kit's models, iref at 10 uA and iout held at 0.30 V.", ""]
    lines += heading(["part", "device", "W (um)", "L (um)", "units"])
    counts = {"loop_n": "2 a full loop, 1 a half loop", "loop_p": "2 a full loop, 1 a half loop",
              "sink": str(design["sink_units"]), "copy_p": "2 a diode or a ratio 1 leg, 1 a ratio 1/2 leg",
              "copy_n": "2 a diode or a ratio 1 leg, 1 a ratio 1/2 leg", "path_b": f"{design['path_b_units']} in, "
              f"{2 * design['path_b_units']} out", "cascode": f"{design['cascode_units']}, 1 in the replica",
              "replica_sink": "1 each", "replica_source": "1 each"}
    names = {"loop_n": "loop and conveyor NMOS", "loop_p": "loop and conveyor PMOS", "sink": "iref mirror and sink",
             "copy_p": "copy PMOS", "copy_n": "copy NMOS", "path_b": "path B mirror", "cascode": "path B cascode",
             "replica_sink": "replica sinks", "replica_source": "replica source"}
    for key, label in names.items():
        polarity, width, length = design[key]
        lines.append(row([label, polarity, f"{width * 1e6:g}", f"{length * 1e6:g}", counts[key]]))
    return lines + [""]


def device_section(kit, slopes, measured, tables, design):
    lines = ["## Devices", "",
             "The kit's mismatch is a threshold shift of sw_mm_vth0 / sqrt(W L) on each instance. A run of 40 instances "
             "at W = L = 1 um with the kit's Monte Carlo models at tt gives the second figure.", ""]
    lines += heading(["device", "kit slope (mV um)", "sigma(VTH) of 40 instances at 1 um^2 (mV)"])
    for role in slopes:
        lines.append(row([kit.device(role).name, f"{slopes[role] * 1e9:.3f}", f"{measured[role] * 1e3:.2f}"]))
    unit_n, unit_p = design["loop_n"], design["loop_p"]
    lines += ["", f"VGS and gm/ID of the loop devices at 5 uA (one half-scale unit at zero input), from the W 10 um tables "
              "at VDS 0.6 V under build/sizing/tables:", ""]
    lines += heading(["corner", "NMOS VGS (V)", "NMOS gm/ID (1/V)", "PMOS VSG (V)", "PMOS gm/ID (1/V)"])
    for corner in kit.corners:
        cells = [corner.name]
        for role, unit in (("nmos", unit_n), ("pmos", unit_p)):
            gate, efficiency = at_current(tables[f"{role}_{corner.name}"], 5e-6 * 10e-6 / unit[1])
            cells += [f"{gate:.3f}", f"{efficiency:.1f}"]
        lines.append(row(cells))
    return lines + [""]


def path_b_currents(devices):
    """The current of L3 and L4 into path B at (0, 0) and at (-10, -10)."""
    return [sum(abs(bias["id"]) for name, bias in devices[index].items() if name.startswith(("ml3p", "ml4p")))
            for index in (0, len(POINTS))]


def untrimmed_gains(kit, design, root, workers=2):
    """The gain ratios at every corner with the copies at their untrimmed ratio."""
    points = ((0.0, 0.0),) + POINTS
    plain = dict(design, trim=1.0)
    decks = {corner.name: deck(kit, corner, plain, figures_at(points)) for corner in kit.corners}
    runs = ngspice.run_all(kit, decks, Path(root) / "untrimmed", workers)
    return {name: gain_ratios(ngspice.expect(figures, "iout", len(points))) for name, figures in runs.items()}


# the gain row's limits, and their geometric middle, at which the trim aims
GAIN_ROW = (0.8, 1.2)
GAIN_MIDDLE = (GAIN_ROW[0] * GAIN_ROW[1]) ** 0.5


def trim_factor(gains):
    """The common copy ratio that centres the gain ratios' extremes on the gain row's geometric middle, as the product
    goes with the ratio's square. The middle leaves the extremes equal room to each limit in proportion."""
    values = [value for corner in gains.values() for value in corner]
    if not values or min(values) <= 0:
        raise StudyError("the untrimmed gain ratios cannot be centred")
    return (GAIN_MIDDLE ** 2 / (min(values) * max(values))) ** 0.25


def trim_section(untrimmed, design):
    values = [value for corner in untrimmed.values() for value in corner]
    factor = trim_factor(untrimmed)
    return ["## Copy trim", "",
            f"With the copies at their plain ratios the gain ratio runs from {min(values):.3f} to {max(values):.3f} over the "
            f"four points and seven corners. The product goes with the square of a common copy ratio, so a factor of "
            f"{factor:.3f} centres these extremes on {GAIN_MIDDLE:.3f}, the geometric middle of the gain row. "
            f"jalquad/blocks/sizes.py carries {design['trim']:g}, and every figure below is taken with it.", ""]


def headroom_section(kit, op, tables, design, corners):
    lines = ["## Headroom", "",
             "Each entry is the least VDS - Vdsat of the group over Iout(0, 0) and the four points, in mV. A negative "
             "entry is a device in triode.", ""]
    groups = [label for label, _ in HEADROOM]
    lines += heading(["group", *corners])
    found = {corner: margins(op[corner]["devices"]) for corner in corners}
    for label in groups:
        if all(label in found[corner] for corner in corners):
            lines.append(row([label, *(f"{found[corner][label] * 1e3:+.0f}" for corner in corners)]))
    corner = kit.corner("ss_cold")
    unit_n, unit_p = design["loop_n"], design["loop_p"]
    nmos = gate_voltage(tables, "nmos", corner.name, IB, design["pair_units"] * unit_n[1])
    pmos = gate_voltage(tables, "pmos", corner.name, IB, design["pair_units"] * unit_p[1])
    predicted = corner.vdd - nmos - pmos
    cell = op["ss_cold"]["vgp"][0]
    lines += ["", "The bias pair's sum is VDD = VGS(N) + VSG(P) + V(GP). At ss_cold the device tables give "
              f"VGS(N) = {nmos:.3f} V and VSG(P) = {pmos:.3f} V at 10 uA, so V(GP) = {predicted:.3f} V, against "
              f"{cell:.3f} V in the full cell's operating point. The tables take the NMOS body on its source and VDS at "
              "0.6 V, where the pair's NMOS has VDS = VGS.", ""]
    return lines


def compliance_section(windows, corners, kit):
    lines = ["## Compliance", "",
             "The window of V(iout) over which Iout(0, 0) and Iout(-10, -10) stay within 0.25 uA of their values at "
             f"{kit.output_level:.2f} V, from a DC sweep in 20 mV steps.", ""]
    lines += heading(["corner", "low (V)", "high (V)"])
    lines += [row([corner, f"{windows[corner][0]:.2f}", f"{windows[corner][1]:.2f}"]) for corner in corners]
    return lines + [""]


def supply_section(grid, corners):
    lines = ["## Supply", "",
             "Current into vdd over the Ix, Iy grid from -10 to +10 uA in 5 uA steps, without the reference current, "
             f"against {SUPPLY_LIMIT * 1e6:.0f} uA.", ""]
    lines += heading(["corner", "at (0, 0) (uA)", "greatest (uA)", "at Ix, Iy (uA)"])
    for corner in corners:
        value, (x, y) = worst(grid[corner], GRID)
        centre = grid[corner][GRID.index((0.0, 0.0))]
        lines.append(row([corner, f"{centre * 1e6:.1f}", f"{value * 1e6:.1f}", f"{x * 1e6:+.0f}, {y * 1e6:+.0f}"]))
    return lines + [""]


def offset_section(op, offset_shares, offsets, corners):
    lines = ["## Offset", "",
             "Each group's share is the root sum of squares over its instances of dIout/dVTH, from a 1 mV step in each "
             "gate, times the instance's sigma(VTH). The row holds |mean| + 3 sigma within 1.0 uA.", ""]
    groups = list(offset_shares[corners[0]])
    lines += heading(["group, sigma (uA)", *corners])
    for group in groups:
        lines.append(row([group, *(f"{offset_shares[corner][group] * 1e6:.3f}" for corner in corners)]))
    lines.append(row(["Iout(0, 0) (uA)", *(f"{op[corner]['iout'][0] * 1e6:+.3f}" for corner in corners)]))
    lines.append(row(["3 sigma (uA)", *(f"{3 * total(offset_shares[corner]) * 1e6:.3f}" for corner in corners)]))
    lines.append(row(["|mean| + 3 sigma (uA)", *(f"{(abs(op[corner]['iout'][0]) + 3 * total(offset_shares[corner])) * 1e6:.3f}"
                                                for corner in corners)]))
    mean, sigma = statistics.mean(offsets), statistics.stdev(offsets)
    lines += ["", f"A {SAMPLES}-sample Monte Carlo of the whole cell at tt, seeds 1 to {SAMPLES}, gives Iout(0, 0) of "
              f"{mean * 1e6:+.3f} uA mean and {sigma * 1e6:.3f} uA sigma, against {total(offset_shares['tt']) * 1e6:.3f} uA "
              "from the shares.", ""]
    return lines


def gain_section(op, gain_shares, gains, corners):
    lines = ["## Gain over mismatch", "",
             "The nominal gain ratio and its 3 sigma spread at the four points. The row holds mean +- 3 sigma within 0.8 "
             "to 1.2.", ""]
    lines += heading(["corner", *(f"{x * 1e6:+.0f}, {y * 1e6:+.0f}" for x, y in POINTS)])
    for corner in corners:
        nominal = gain_ratios(op[corner]["iout"])
        spread = [3 * math.sqrt(sum(values[i] ** 2 for values in gain_shares[corner].values())) for i in range(len(POINTS))]
        lines.append(row([corner, *(f"{g:.3f} +- {d:.3f}" for g, d in zip(nominal, spread))]))
    lines += ["", "Each group's sigma of the gain ratio at tt:", ""]
    lines += heading(["group", *(f"{x * 1e6:+.0f}, {y * 1e6:+.0f}" for x, y in POINTS)])
    for group, values in gain_shares["tt"].items():
        lines.append(row([group, *(f"{value:.4f}" for value in values)]))
    predicted = math.sqrt(sum(values[3] ** 2 for values in gain_shares["tt"].values()))
    lines += ["", f"The {SAMPLES}-sample Monte Carlo at tt gives a gain ratio at (-10, -10) of {gains[:, 3].mean():.3f} mean and "
              f"{gains[:, 3].std(ddof=1):.4f} sigma, against {predicted:.4f} from the shares.", ""]
    return lines


def path_b_section(samples, currents, offset_share, gain_share):
    groups = ("path B mirror", "path B cascode and replica")
    predicted_offset = math.sqrt(sum(offset_share[group] ** 2 for group in groups))
    predicted_gain = math.sqrt(sum(gain_share[group][len(POINTS) - 1] ** 2 for group in groups))
    x, y = POINTS[-1]
    offset = samples[:, 0].std(ddof=1)
    gain = ((samples[:, 1] - samples[:, 0]) * 8 * IB / (x * y)).std(ddof=1)
    return ["The path B entries against path B alone: a Monte Carlo of its mirror, cascode and replica over "
            f"{samples.shape[0]} samples at tt, fed with the {currents[0] * 1e6:.2f} uA and {currents[1] * 1e6:.2f} uA that L3 and "
            "L4 give at (0, 0) and at (-10, -10), with iout held as in the cell.", "",
            *heading(["entry", "from the shares", "path B alone"]),
            row(["offset sigma (uA)", f"{predicted_offset * 1e6:.3f}", f"{offset * 1e6:.3f}"]),
            row(["gain ratio sigma at (-10, -10)", f"{predicted_gain:.4f}", f"{gain:.4f}"]), ""]


def node_b(op):
    """The transconductance and the gate and drain capacitance at path B's mirror gate b, at tt and zero input."""
    devices = op["tt"]["devices"][0]
    gm = sum(bias["gm"] for name, bias in devices.items() if name.startswith("mbin"))
    capacitance = (sum(bias["cgg"] for name, bias in devices.items() if name.startswith(("mbin", "mbout")))
                   + sum(abs(bias["cdd"]) for name, bias in devices.items() if name.startswith(("mcas", "ml3p", "ml4p"))))
    return gm, capacitance


def pole_section(op, poles, bands, corners):
    nodes = list(poles[corners[0]])
    lines = ["## Poles", "",
             "Each signal node's own pole is where the impedance that a small current into it sees falls 3 dB, at zero "
             "input, in MHz. Path A runs from the input through the conveyor's copy diodes into L2's source node s2 and "
             "out of L2's drain: three poles (ix, cp or cn, s2). Path B runs through the same copy diodes into s3 or s4, "
             "then through the mirror's gate node b and the cascode's source x: four poles (ix, cp or cn, s3, b), with "
             "x far above them.", ""]
    lines += heading(["node", *corners])
    for node in nodes:
        lines.append(row([node, *(f"{poles[corner][node] / 1e6:.0f}" for corner in corners)]))
    lines += ["", "Predicted bandwidth from ngspice AC of the whole cell, as the bandwidth row defines it, in MHz (a value of "
              "10000 did not leave the window below 10 GHz):", ""]
    lines += heading(["case", *corners])
    for index, label in enumerate(("X at Iy = +10 uA", "X at Iy = -10 uA", "Y at Ix = +10 uA", "Y at Ix = -10 uA")):
        lines.append(row([label, *(f"{bands[corner][index] / 1e6:.0f}" for corner in corners)]))
    gm, capacitance = node_b(op)
    estimate = gm / (2 * math.pi * capacitance)
    lines += ["", f"At tt the mirror's gate node b has gm = {gm * 1e6:.1f} uS of the input devices and "
              f"{capacitance * 1e15:.1f} fF of gate and drain capacitance from the operating point, so its pole is "
              f"{estimate / 1e6:.0f} MHz, against {poles['tt']['b'] / 1e6:.0f} MHz from the AC run. The schematic carries no "
              "junction or wiring capacitance, so every pole here is high.", ""]
    return lines


def wiring_section(op, capacitors, poles, wired, extracted, corners):
    nodes = list(wired[corners[0]])
    own = node_wiring(capacitors, nodes)
    gm, capacitance = node_b(op)
    estimate = gm / (2 * math.pi * (capacitance + own["b"]))
    lines = ["### Poles with the extracted wiring", "",
             f"The layout's wiring, from {extracted} ({len(capacitors)} capacitors, {sum(c for _, _, c in capacitors) * 1e15:.1f} fF "
             "in all, each between its two nets), is added to the schematic and each node's pole found again as above, in MHz. "
             "The second column is each node's wiring capacitance to every other net, in fF, and the last the pole at tt "
             "over its value without the wiring.", ""]
    lines += heading(["node", "wiring (fF)", *corners, "tt ratio"])
    for node in nodes:
        lines.append(row([node, f"{own[node] * 1e15:.1f}", *(f"{wired[corner][node] / 1e6:.0f}" for corner in corners),
                          f"{wired['tt'][node] / poles['tt'][node]:.2f}"]))
    lines += ["", f"With its {own['b'] * 1e15:.1f} fF of wiring added to the {capacitance * 1e15:.1f} fF of the operating point, "
              f"gm / (2 pi C) puts node b's pole at tt at {estimate / 1e6:.0f} MHz, against {wired['tt']['b'] / 1e6:.0f} MHz from "
              "the AC run."]
    return lines + [""]


def area_estimate(kit, instances):
    """Gate, diffusion and translinear well area in m^2, from the devices alone."""
    rules = kit.rules
    extension = 2 * (rules["sd_extension"] + rules["licon"]) * 1e-9
    enclosure = 2 * rules["nwell_pdiff_enclosure"] * 1e-9
    translinear = [one for one in instances if one.name.startswith(("ml", "mc", "mpairp")) and one.unit.polarity == "pmos"]
    return {"gate": sum(one.unit.area for one in instances),
            "diffusion": sum(one.unit.w * (one.unit.l + extension) for one in instances),
            "wells": sum((one.unit.w + enclosure) * (one.unit.l + extension + enclosure) for one in translinear),
            "count": len(translinear)}


def area_section(kit, instances):
    area = area_estimate(kit, instances)
    lines = ["## Area", "",
             "An estimate from the devices alone: gate area, diffusion with its contacts, and the n-wells of the "
             f"translinear PMOS, each in its own well ({area['count']} wells). Spacing, the isolated p-well, taps, wiring "
             "and the ring come on top. The table gives the block at two and at four times the diffusion.", ""]
    lines += heading(["part", "um^2"])
    lines += [row(["gate", f"{area['gate'] * 1e12:.0f}"]), row(["diffusion", f"{area['diffusion'] * 1e12:.0f}"]),
              row(["translinear PMOS wells", f"{area['wells'] * 1e12:.0f}"]),
              row(["two times the diffusion", f"{2 * area['diffusion'] * 1e12:.0f}"]),
              row(["four times the diffusion", f"{4 * area['diffusion'] * 1e12:.0f}"]), row(["limit", f"{AREA_LIMIT * 1e12:.0f}"])]
    return lines + [""]


def static_thd(kit, design, root, workers=2):
    """THD of Iout for Ix = 10 uA sin at Iy = 10 uA from the DC transfer curve, harmonics 2 to 9: the distortion that
    the cell's static law gives, without its dynamics."""
    decks = {corner.name: deck(kit, corner, design, at_point(0.0, 10e-6) + ["dc Ix -10.5u 10.5u 0.05u", "set wr_singlescale",
                                                                            "wrdata transfer.txt i(vout)"])
             for corner in kit.corners}
    ngspice.run_all(kit, decks, Path(root) / "thd", workers)
    found = {}
    for name in decks:
        data = read_columns(Path(root) / "thd" / name / "transfer.txt", 2)
        found[name] = harmonic_distortion(data[:, 0], data[:, 1], 10e-6)
    return found


def input_resistance(kit, design, root, workers=2):
    """Rin at ix over Ix from -20 to +20 uA at Iy = 20 uA, as a ratio to its value at Ix = 0, at every corner."""
    control = at_point(0.0, 20e-6) + ["dc Ix -20u 20u 1u", "set wr_singlescale", "wrdata input.txt v(ix)"]
    decks = {corner.name: deck(kit, corner, design, control) for corner in kit.corners}
    ngspice.run_all(kit, decks, Path(root) / "rin", workers)
    found = {}
    for name in decks:
        data = read_columns(Path(root) / "rin" / name / "input.txt", 2)
        found[name] = resistance_ratios(data[:, 0], data[:, 1])
    return found


def resistance_ratios(currents, voltages):
    """The least and greatest slope of voltages against currents, each over the slope at zero current."""
    currents, voltages = np.asarray(currents), np.asarray(voltages)
    if currents.size < 3 or currents.shape != voltages.shape or not currents[0] < 0 < currents[-1]:
        raise StudyError("the input sweep does not span zero current")
    slopes = np.gradient(voltages, currents)
    centre = float(np.interp(0.0, currents, slopes))
    if centre <= 0:
        raise StudyError("the input resistance at zero current is not positive")
    return float(slopes.min() / centre), float(slopes.max() / centre)


def harmonic_distortion(inputs, outputs, amplitude, samples=256):
    """THD in % of outputs(amplitude sin) over one period, from harmonics 2 to 9."""
    if not inputs[0] <= -amplitude or not amplitude <= inputs[-1]:
        raise StudyError("the transfer curve does not span the amplitude on both sides")
    phase = 2 * math.pi * np.arange(samples) / samples
    spectrum = np.abs(np.fft.rfft(np.interp(amplitude * np.sin(phase), inputs, outputs)))
    if spectrum[1] <= 1e-9 * spectrum.max():
        raise StudyError("the transfer curve has no fundamental")
    return float(math.sqrt(sum(spectrum[k] ** 2 for k in range(2, 10))) / spectrum[1] * 100)


def scaled(design, path=1.0, copies=1.0):
    """The design with path B's mirror and the copies at path and copies times their gate area, W/L kept."""
    found = dict(design)
    for key, factor in (("path_b", path), ("copy_p", copies), ("copy_n", copies)):
        polarity, width, length = design[key]
        found[key] = (polarity, width * math.sqrt(factor), length * math.sqrt(factor))
    return found


AREAS = tuple((path, copies) for path in (1, 4, 16) for copies in (1, 4, 16))


def trade_off(kit, design, root, workers=2):
    """Gain spread, offset and bandwidth at tt for path B's mirror and the copies at several gate areas."""
    tt = [kit.corner("tt")]
    slopes = mismatch_slopes(kit)
    found = []
    for path, copies in AREAS:
        variant = scaled(design, path, copies)
        folder = Path(root) / "trade" / f"path{path:g}_copies{copies:g}"
        sens, instances = sensitivities(kit, variant, folder, workers, corners=tt)
        op = iout_at(kit, variant, folder, tt[0])
        offset, gain = shares(sens["tt"], instances, slopes)
        spread = [3 * math.sqrt(sum(values[i] ** 2 for values in gain.values())) for i in range(len(POINTS))]
        nominal = gain_ratios(op)
        bands = path_bandwidths(kit, variant, folder, corners=tt, workers=workers)["tt"]
        _, parts = schematic.multiplier(kit, variant)
        found.append({"path": path, "copies": copies, "spread": max(spread), "area": area_estimate(kit, parts)["diffusion"],
                      "reach": (min(g - d for g, d in zip(nominal, spread)), max(g + d for g, d in zip(nominal, spread))),
                      "offset": abs(op[0]) + 3 * total(offset), "bandwidth": min(bands)})
    return found


def iout_at(kit, design, root, corner):
    """Iout at (0, 0) and at the four points, at one corner."""
    points = ((0.0, 0.0),) + POINTS
    found = ngspice.run(kit, deck(kit, corner, design, figures_at(points)), Path(root) / "op" / corner.name)
    return ngspice.expect(found, "iout", len(points))


def decision_sections(kit, data, offset_shares, gain_shares, corners):
    op, grid, bands, thd, options = data["op"], data["grid"], data["bands"], data["thd"], data["options"]
    area = area_estimate(kit, data["instances"])["diffusion"]
    lowest = min(data["poles"]["tt"].items(), key=lambda item: item[1])
    worst_supply = max(max(grid[corner]) for corner in corners)
    lines = ["## Decision 2: path A", "",
             "Path A stays direct, as in the paper. Its own NMOS mirror would add about 20 uA at zero input and needs "
             f"positive copies of Y, while the direct cell already draws up to {worst_supply * 1e6:.1f} uA of the "
             f"{SUPPLY_LIMIT * 1e6:.0f} uA limit. A PMOS common-gate stage would have to match path B's NMOS mirror pole within "
             "25 % at all seven corners by added capacitance, which slows both paths. With path A direct, path B has one "
             f"pole more than path A, at the mirror's gate node b. At tt the lowest pole is {lowest[0]} at "
             f"{lowest[1] / 1e6:.0f} MHz, and b lies at {data['poles']['tt']['b'] / 1e6:.0f} MHz.", "",
             "## Decision 3: mismatch against bandwidth", "",
             "Path B's mirror and the copies at several multiples of their present gate area, W/L kept so that gm/ID "
             "stays, at tt. Each gain spread is the worst 3 sigma of the four points from the shares, the reach is the "
             "lowest and highest mean +- 3 sigma, the offset is |mean| + 3 sigma, and the bandwidth the least of the four "
             "AC cases.", ""]
    lines += heading(["path B area", "copy area", "gain 3 sigma", "gain reach", "offset (uA)", "bandwidth (MHz)"])
    for option in options:
        lines.append(row([f"{option['path']:g}x", f"{option['copies']:g}x", f"{option['spread']:.3f}",
                          f"{option['reach'][0]:.3f} to {option['reach'][1]:.3f}", f"{option['offset'] * 1e6:.2f}",
                          f"{option['bandwidth'] / 1e6:.0f}"]))
    first, last = options[0], options[-1]
    lines += ["", f"The design point is the first row. Even at {last['path']:g} times path B's area and {last['copies']:g} times "
              f"the copies' the gain reaches {last['reach'][0]:.3f} to {last['reach'][1]:.3f} at {last['bandwidth'] / 1e6:.0f} MHz, "
              f"with {last['area'] / first['area']:.1f} times the diffusion, so neither lever closes gain_mismatch within the "
              "area row, and each one costs bandwidth. The row it predicts to miss, and by how much, is in the next part.", "",
              "The loops' own share of the offset stays whatever path B and the copies cost: at tt L1 to L4 give "
              f"{3 * math.sqrt(sum(offset_shares['tt'][g] ** 2 for g in ('L1', 'L2', 'L3', 'L4'))) * 1e6:.2f} uA of 3 sigma. "
              "Loop bias below IB with unscaled inputs would raise the product against the linear terms, but a direct path "
              "A cannot scale its output back, so the gain would move by 1/a. With the inputs scaled by sqrt(a) as well, "
              "the gain stays, the product rises by 1/sqrt(a) against the linear terms, and each path carries a times its "
              f"DC current. The design takes a = {data['design']['loop_units'] / data['design']['pair_units']:g}, which halves path "
              "B's 20 uA. L2 then reaches its input limit (10) at |Ix + Iy| = 4 sqrt(a) IB, 28 uA, which covers the "
              "specified 20 uA.", ""]
    nominal = {corner: gain_ratios(op[corner]["iout"]) for corner in corners}
    spread = {corner: [3 * math.sqrt(sum(values[i] ** 2 for values in gain_shares[corner].values())) for i in range(len(POINTS))]
              for corner in corners}
    gain_low = min((min(nominal[c]), c) for c in corners)
    gain_high = max((max(nominal[c]), c) for c in corners)
    reach_low = min((min(g - d for g, d in zip(nominal[c], spread[c])), c) for c in corners)
    reach_high = max((max(g + d for g, d in zip(nominal[c], spread[c])), c) for c in corners)
    offset = max(((abs(op[c]["iout"][0]) + 3 * total(offset_shares[c])), c) for c in corners)
    band = min((min(bands[c]), c) for c in corners)
    distortion = max((thd[c], c) for c in corners)
    supply_worst = max((max(grid[c]), c) for c in corners)
    rin_low = min((data["rin"][c][0], c) for c in corners)
    rin_high = max((data["rin"][c][1], c) for c in corners)
    lines += ["## Predicted rows", "",
              "The design point is the one in the Design table. Each row's figure at its worst corner, from the tables "
              "above:", ""]
    lines += heading(["row", "limit", "predicted", "worst corner", "verdict"])
    verdict = lambda ok: "meets" if ok else "misses"
    lines += [
        row(["gain", "0.8 to 1.2", f"{gain_low[0]:.3f} and {gain_high[0]:.3f}", f"{gain_low[1]} and {gain_high[1]}",
             verdict(gain_low[0] >= 0.8 and gain_high[0] <= 1.2)]),
        row(["gain_mismatch", "0.8 to 1.2", f"{reach_low[0]:.3f} and {reach_high[0]:.3f}", f"{reach_low[1]} and {reach_high[1]}",
             verdict(reach_low[0] >= 0.8 and reach_high[0] <= 1.2)]),
        row(["offset", "1.0 uA", f"{offset[0] * 1e6:.2f} uA", offset[1], verdict(offset[0] <= 1e-6)]),
        row(["bandwidth", "50 MHz", f"{band[0] / 1e6:.0f} MHz", band[1], verdict(band[0] >= BANDWIDTH_LIMIT)]),
        row(["thd", "3 %", f"{distortion[0]:.2f} % (static)", distortion[1], verdict(distortion[0] <= 3)]),
        row(["supply_current", "100 uA", f"{supply_worst[0] * 1e6:.1f} uA", supply_worst[1], verdict(supply_worst[0] <= SUPPLY_LIMIT)]),
        row(["offset_stretch (stretch)", "0.25 uA", f"{offset[0] * 1e6:.2f} uA", offset[1], verdict(offset[0] <= 0.25e-6)]),
        row(["thd_stretch (stretch)", "1 %", f"{distortion[0]:.2f} % (static)", distortion[1], verdict(distortion[0] <= 1)]),
        row(["rin_flatness (stretch)", "0.8 to 1.2", f"{rin_low[0]:.3f} and {rin_high[0]:.3f}", f"{rin_low[1]} and {rin_high[1]}",
             verdict(rin_low[0] >= 0.8 and rin_high[0] <= 1.2)]),
        row(["area", "2500 um^2", f"{2 * area * 1e12:.0f} to {4 * area * 1e12:.0f} um^2 (two to four times the diffusion)", "all",
             verdict(4 * area <= AREA_LIMIT) if 4 * area <= AREA_LIMIT or 2 * area > AREA_LIMIT else "undecided before layout"]),
    ]
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jalquad.analysis.sizing")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--root", type=Path, default=Path("build/sizing"))
    parser.add_argument("--out", type=Path, default=Path("doc/sizing_sky130.md"))
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted/mul4q.spice"),
                        help="the extracted netlist of mul4q, whose wiring the pole section adds")
    parser.add_argument("--reuse", action="store_true", help="render from the last run's simulations under --root")
    options = parser.parse_args(argv)
    saved = options.root / "study.pickle"
    try:
        kit = kits.load(options.kit)
        if options.reuse:
            if not saved.is_file():
                raise StudyError(f"{saved} is missing: run the study without --reuse first")
            data = pickle.loads(saved.read_bytes())
        else:
            data = collect(kit, options.root, options.workers, options.extracted)
            saved.write_bytes(pickle.dumps(data))
        text = report(kit, data, "python -m jalquad.analysis.sizing " + " ".join(argv if argv is not None else sys.argv[1:]))
    except (StudyError, ngspice.SimulationError, ValueError, RuntimeError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    options.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
