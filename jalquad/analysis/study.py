"""What every part of the sizing study of mul4q shares: the design, the cell's deck and its operating point, and the
document's table rows."""

import re
from pathlib import Path

from ..blocks import sizes
from . import ngspice, schematic

IB = 10e-6
POINTS = ((10e-6, 10e-6), (10e-6, -10e-6), (-10e-6, 10e-6), (-10e-6, -10e-6))
PROBE = re.compile(r"^@([mn])\.xdut\.x(\w+)\.[mn]\w+\[(\w+)\] = (\S+)\s*$", re.M)
MARK = re.compile(r"^point = (\d+)\s*$", re.M)

# ngspice names a device inside its model's subcircuit by the model's letter. PSP 103, which SG13G2 loads through
# OSDI, names the drain current and the saturation voltage apart from BSIM4.
PROBES = {
    "sky130": ("m", {}),
    "sg13g2": ("n", {"id": "ids", "vdsat": "vdss"}),
}

# The figures whose sum is a device's gate and its drain capacitance. PSP 103 gives cgg and cdd without the overlaps
# and the junctions, so SG13G2 adds them from their own figures.
CAPACITANCE = {
    "sky130": (("cgg",), ("cdd",)),
    "sg13g2": (("cgg", "cgsol", "cgdol"), ("cdd", "cgdol", "cjd")),
}
OPERATING = ("id", "vds", "vdsat", "gm")


class StudyError(Exception):
    pass


def table(kit_name="sky130"):
    """The design that the study sizes: the sizes that mul4q is built from on the kit."""
    if kit_name not in sizes.MUL4Q:
        raise StudyError(f"mul4q has no sizes on {kit_name}; it has them on {', '.join(sorted(sizes.MUL4Q))}")
    return sizes.MUL4Q[kit_name]


def probe_names(kit_name):
    """The device's letter and the kit's name of each figure that the study reads."""
    if kit_name not in PROBES:
        raise StudyError(f"there are no probe names for the devices of {kit_name}")
    return PROBES[kit_name]


def device_figures(kit_name):
    """The figures that the operating point reads of every device: bias, gm and the parts of its capacitances."""
    if kit_name not in CAPACITANCE:
        raise StudyError(f"there are no capacitance figures for the devices of {kit_name}")
    gate, drain = CAPACITANCE[kit_name]
    return OPERATING + tuple(dict.fromkeys(gate + drain))


def capacitances(kit_name, bias):
    """A device's gate and drain capacitance from its operating point."""
    gate, drain = CAPACITANCE[kit_name]
    return sum(bias[name] for name in gate), sum(abs(bias[name]) for name in drain)


def read_columns(path, count):
    try:
        return ngspice.read_table(path, count)
    except ngspice.SimulationError as error:
        raise StudyError(str(error)) from None


def deck(kit, corner, design, control, probes=False, seed=None, nodesets=None):
    """The cell at a corner with its sources, running control. nodesets, {node: volts}, start its op there."""
    text, _ = schematic.multiplier(kit, design, probes=probes)
    lines = ["mul4q sizing study", *ngspice.header(kit, corner, mismatch=seed is not None, seed=seed), text,
             f"Vdd vdd 0 {corner.vdd:g}", f"Vref ref 0 {corner.vdd:g}", f"Iref ref iref {IB:g}",
             "Ix 0 ix dc 0", "Iy 0 iy dc 0", f"Vout iout 0 {kit.output_level:g}", "Xdut ix iy iout iref vdd 0 mul4q",
             *(f".nodeset v({node})={volts:.9g}" for node, volts in (nodesets or {}).items()),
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
    letter, renamed = probe_names(kit.name)
    return [f"print @{letter}.xdut.x{one.name}.{letter}{kit.device(one.unit.polarity).name}[{renamed.get(name, name)}]"
            for one in instances for name in names]


def split_points(log, count):
    """The log's text after each 'point = k' mark, for k from 0 to count - 1."""
    marks = list(MARK.finditer(log))
    if [int(mark[1]) for mark in marks] != list(range(count)):
        raise StudyError(f"the run marked points {[int(mark[1]) for mark in marks]}, not 0 to {count - 1}")
    ends = [mark.start() for mark in marks[1:]] + [len(log)]
    return [log[mark.end():end] for mark, end in zip(marks, ends)]


def probes_of(text, instances, names, kit_name="sky130"):
    letter, renamed = probe_names(kit_name)
    ours = {theirs: name for name, theirs in renamed.items()}
    found = {}
    for printed, name, parameter, value in PROBE.findall(text):
        if printed != letter:
            raise StudyError(f"the run printed {parameter} of {name} under @{printed}, not under @{letter} as {kit_name} names it")
        parameter = ours.get(parameter, parameter)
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
    names = device_figures(kit.name)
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
            "devices": [probes_of(part, instances, names, kit.name) for part in parts],
        }
    return found, instances


def gain_ratios(iout):
    """The four gain ratios from Iout at (0, 0) followed by Iout at the four points."""
    if len(iout) != 1 + len(POINTS):
        raise StudyError(f"{len(iout)} currents, not {1 + len(POINTS)}")
    return [(current - iout[0]) * 8 * IB / (x * y) for current, (x, y) in zip(iout[1:], POINTS)]


def row(cells):
    return "| " + " | ".join(cells) + " |"


def heading(columns):
    return [row(columns), row(["---"] * len(columns))]
