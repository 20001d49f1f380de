"""The Offset and Gain over mismatch sections of the sizing study: each group's share of the offset and of the gain
spread from the thresholds' sensitivities, checked by Monte Carlo of the whole cell and of path B alone."""

import itertools
import math
import re
import statistics
from pathlib import Path

import numpy as np

from . import ngspice, schematic
from .study import IB, POINTS, StudyError, at_point, deck, figures_at, gain_ratios, heading, row

SAMPLES = 30
SENSITIVITY = re.compile(r"^sens_(\w+) = (\S+)\s*$", re.M)
HELD = re.compile(r"^held_(\w+) = (\S+)\s*$", re.M)
STEP = 1e-3

# The most that an op or a sweep's first point may differ in Iout from the solution that the inputs reach from zero
# and still be that solution: ngspice's tolerances leave a fraction of a nA between them, and another solution lies
# microamperes away.
SETTLED = 10e-9

# the steps of each input from zero to a point, on the way to the solution that the sensitivities start from
SWEEP = 5

# the instances of one sensitivity deck
CHUNK = 40

# the groups of the offset and gain tables, by instance prefix
GROUPS = {
    "L1": ("ml1",), "L2": ("ml2",), "L3": ("ml3",), "L4": ("ml4",), "bias pair": ("mpair",),
    "conveyors": ("mcx", "mcy"), "copy diodes": ("mdx", "mdy", "mtx", "mty"), "copies to L2": ("mkx", "mky"),
    "copies to L3 and L4": ("mhx", "mhy"), "path B mirror": ("mbin", "mbout"), "path B cascode and replica": ("mcas", "mrep", "mrs"),
    "bias sink": ("mref", "msink"),
}
PATH_B = ("mbin", "mbout", "mcas", "mrep", "mrs", "mref")


def group_of(name):
    for group, prefixes in GROUPS.items():
        if name.startswith(prefixes):
            return group
    raise StudyError(f"instance {name} belongs to no group of the study")


def sensitivities(kit, design, root, workers=2, corners=None):
    """dIout/dVTH of every instance at (0, 0) and at the four points, at every corner, each from a 1 mV step of a
    source in its gate. ngspice's own sens perturbs every model length too, which the kit's BSIM4 models refuse.

    Each point at each corner takes decks of its own, CHUNK instances each, so that a single corner's run spreads
    over the workers."""
    points = ((0.0, 0.0),) + POINTS
    _, instances = schematic.multiplier(kit, design)
    chosen = corners or kit.corners
    settled = settle(kit, design, root, workers, chosen)
    chunks = [instances[start:start + CHUNK] for start in range(0, len(instances), CHUNK)]
    decks = {}
    for corner, (index, (x, y)), (part, chunk) in itertools.product(chosen, enumerate(points), enumerate(chunks)):
        control = at_point(x, y) + ["op", "let base = i(vout)", 'echo "base = $&base"']
        for one in chunk:
            # A step of the gate source lowers the gate, as a higher threshold does on an NMOS; a PMOS sees the
            # opposite. The step is a DC sweep rather than a second op, so that it follows the first point's solution.
            sign = 1 if one.unit.polarity == "nmos" else -1
            control += [f"dc v.xdut.vg_{one.name} 0 {sign * STEP:g} {sign * STEP:g}", "let held = i(vout)[0]",
                        "let moved = i(vout)[1]", f'echo "held_{one.name} = $&held"', f'echo "sens_{one.name} = $&moved"']
        decks[f"{corner.name}_{index}_{part}"] = deck(kit, corner, design, control, probes=True,
                                                      nodesets=settled[corner.name][index]["nodes"])
    ngspice.run_all(kit, decks, Path(root) / "sens", workers)
    found = {}
    for corner in chosen:
        per_point = []
        for index in range(len(points)):
            reference = settled[corner.name][index]["iout"]
            values = {}
            for part in range(len(chunks)):
                log = (Path(root) / "sens" / f"{corner.name}_{index}_{part}" / "run.log").read_text()
                base = re.findall(r"^base = (\S+)\s*$", log, re.M)
                if len(base) != 1:
                    raise StudyError(f"sens at {corner.name}, point {index} printed {len(base)} base currents, not 1")
                held = {name: float(value) for name, value in HELD.findall(log)}
                held["the op"] = float(base[0])
                if strays := [name for name, value in held.items() if abs(value - reference) > SETTLED]:
                    raise StudyError(f"sens at {corner.name}, point {index} settled away from the solution that the "
                                     f"inputs reach from zero for {', '.join(strays[:3])}")
                values |= {name: (float(value) - held.get(name, math.nan)) / STEP for name, value in SENSITIVITY.findall(log)}
            if missing := [one.name for one in instances if not math.isfinite(values.get(one.name, math.nan))]:
                raise StudyError(f"sens at {corner.name} gave nothing for {', '.join(missing[:3])}")
            per_point.append(values)
        found[corner.name] = per_point
    return found, instances


def settle(kit, design, root, workers, corners):
    """Iout and every node's voltage at (0, 0) and at the four points, each point reached by sweeping both inputs up
    from zero. An op started afresh at a point can settle in another of the cell's solutions, which a DC sweep from zero
    input, as the dc bench runs, does not reach; the sensitivity decks start their op from these voltages."""
    points = ((0.0, 0.0),) + POINTS
    _, instances = schematic.multiplier(kit, design)
    inner = sorted({net for one in instances for net in (one.drain, one.gate, one.source, one.body)} - set(schematic.PINS))
    nodes = [f"xdut.{net}" for net in inner] + ["ix", "iy", "iref"]
    decks = {}
    for corner, (index, (x, y)) in itertools.product(corners, enumerate(points)):
        # zero input is the first point of a sweep of two, so that its figures are vectors as the others' are
        sweep = (["dc Ix 0 1n 1n", "let last = 0"] if index == 0 else
                 [f"dc Ix 0 {x:g} {x / SWEEP:g} Iy 0 {y:g} {y / SWEEP:g}", "let last = length(i(vout)) - 1"])
        control = sweep + ["let settled = i(vout)[last]", 'echo "settled = $&settled"']
        for number, node in enumerate(nodes):
            control += [f"let node = v({node})[last]", f'echo "node{number} = $&node"']
        decks[f"{corner.name}_{index}"] = deck(kit, corner, design, control)
    runs = ngspice.run_all(kit, decks, Path(root) / "settle", workers)
    found = {}
    for corner, index in itertools.product(corners, range(len(points))):
        figures = runs[f"{corner.name}_{index}"]
        found.setdefault(corner.name, []).append({
            "iout": ngspice.expect(figures, "settled"),
            "nodes": {node: ngspice.expect(figures, f"node{number}") for number, node in enumerate(nodes)}})
    return found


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


def path_b_currents(devices):
    """The current of L3 and L4 into path B at (0, 0) and at (-10, -10)."""
    return [sum(abs(bias["id"]) for name, bias in devices[index].items() if name.startswith(("ml3p", "ml4p")))
            for index in (0, len(POINTS))]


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
    for index, (x, y) in enumerate(POINTS):
        lines += ["", f"Each group's sigma of the gain ratio at ({x * 1e6:+.0f}, {y * 1e6:+.0f}) at every corner:", ""]
        lines += heading(["group", *corners])
        for group in gain_shares["tt"]:
            lines.append(row([group, *(f"{gain_shares[corner][group][index]:.4f}" for corner in corners)]))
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
