import argparse
import dataclasses
import sys
from pathlib import Path

from .. import kit as kits
from ..blocks import sizes
from ..blocks.multiplier import copy_fingers

PINS = ("ix", "iy", "iout", "iref", "vdd", "vss")


@dataclasses.dataclass(frozen=True)
class Unit:
    polarity: str
    w: float
    l: float

    @property
    def area(self):
        return self.w * self.l


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    group: str
    unit: Unit
    drain: str
    gate: str
    source: str
    body: str


class Netlist:
    def __init__(self, kit, probes=False):
        self.kit = kit
        self.probes = probes
        self.instances = []

    def device(self, group, unit, units, drain, gate, source, body):
        """units parallel instances of one unit, each its own line, because ngspice may drop m= on a subcircuit."""
        for _ in range(units):
            name = f"{group}{sum(one.group == group for one in self.instances) + 1}"
            self.instances.append(Instance(name, group, unit, drain, gate, source, body))

    def lines(self):
        found = []
        for one in self.instances:
            gate = one.gate
            if self.probes:
                # a 0 V source in each gate, whose sensitivity is the output's sensitivity to that device's threshold
                gate = f"g_{one.name}"
                found.append(f"Vg_{one.name} {one.gate} {gate} 0")
            device = self.kit.device(one.unit.polarity).name
            unit = self.kit.length_suffix
            found.append(f"X{one.name} {one.drain} {gate} {one.source} {one.body} {device} w={one.unit.w * 1e6:.4g}{unit} "
                         f"l={one.unit.l * 1e6:.4g}{unit}")
        return found


def units(table):
    return {name: Unit(*value) for name, value in table.items() if isinstance(value, tuple)}


def multiplier(kit, table, name="mul4q", probes=False):
    """The study's schematic of mul4q, as a subcircuit and the list of its instances."""
    units_of = units(table)

    # copies at input_scale times ratio 1, trimmed together, in the block's fingers
    ratio = table["input_scale"] * table["trim"]
    fingers, trims = {}, {}
    for kind in ("copy_p", "copy_n"):
        # at ratio 1 the legs equal the diode, whose four fingers then need no trim fingers beside them
        if ratio == 1:
            fingers[kind] = dataclasses.replace(units_of[kind], w=units_of[kind].w / 2)
            continue
        width, length = copy_fingers(units_of[kind].w, units_of[kind].l, ratio, table.get("trim_fingers", 2))
        fingers[kind] = dataclasses.replace(units_of[kind], w=width)
        trims[kind] = dataclasses.replace(units_of[kind], w=width, l=length)
    pair, full, conveyor = table["pair_units"], table["loop_units"], table["conveyor_units"]
    if full % 2:
        raise ValueError(f"a full-scale loop of {full} units has no half")
    cell = Netlist(kit, probes)
    shared = "vss" if table["loop_body"] == "substrate" else "s"

    def body(node):
        return node if table["loop_body"] == "source" else shared

    # bias: iref diode, a leg at gp sets the pair, whose NMOS has gate and drain on vdd
    cell.device("mref", units_of["sink"], table["sink_units"], "iref", "iref", "vss", "vss")
    cell.device("msink", units_of["sink"], table["sink_units"], "gp", "iref", "vss", "vss")
    # one narrow finger more on the leg makes up what the leg loses at the low V(gp) of ss_cold, as in sqloop
    cell.device("msinktrim", units_of["sink_trim"], 1, "gp", "iref", "vss", "vss")
    cell.device("mpairn", units_of["loop_n"], pair, "vdd", "vdd", "s", shared)
    cell.device("mpairp", units_of["loop_p"], pair, "gp", "gp", "s", "s")

    for operand in ("x", "y"):
        # conveyor at half scale: its NMOS current through a PMOS diode, its PMOS current into an NMOS diode
        cell.device(f"mc{operand}n", units_of["loop_n"], conveyor, f"cp{operand}", "vdd", f"i{operand}", body(f"i{operand}"))
        cell.device(f"mc{operand}p", units_of["loop_p"], conveyor, f"cn{operand}", "gp", f"i{operand}", f"i{operand}")
        cell.device(f"md{operand}p", fingers["copy_p"], 4, f"cp{operand}", f"cp{operand}", "vdd", "vdd")
        cell.device(f"md{operand}n", fingers["copy_n"], 4, f"cn{operand}", f"cn{operand}", "vss", "vss")
        if trims:
            count = table.get("trim_fingers", 2)
            cell.device(f"mt{operand}p", trims["copy_p"], count, f"cp{operand}", f"cp{operand}", "vdd", "vdd")
            cell.device(f"mt{operand}n", trims["copy_n"], count, f"cn{operand}", f"cn{operand}", "vss", "vss")

        # copies: the operand negated into L2's source node at ratio 1, and at ratio 1/2 into L3 or L4
        half = "s3" if operand == "x" else "s4"
        cell.device(f"mk{operand}p", fingers["copy_p"], 4, "s2", f"cp{operand}", "vdd", "vdd")
        cell.device(f"mk{operand}n", fingers["copy_n"], 4, "s2", f"cn{operand}", "vss", "vss")
        cell.device(f"mh{operand}p", fingers["copy_p"], 2, half, f"cp{operand}", "vdd", "vdd")
        cell.device(f"mh{operand}n", fingers["copy_n"], 2, half, f"cn{operand}", "vss", "vss")

    # loops: L1 and L2 at full scale into iout, L3 and L4 at half scale into path B
    for loop, scale, drain in (("1", full, "iout"), ("2", full, "iout"), ("3", full // 2, "b"), ("4", full // 2, "b")):
        cell.device(f"ml{loop}n", units_of["loop_n"], scale, "vdd", "vdd", f"s{loop}", body(f"s{loop}"))
        cell.device(f"ml{loop}p", units_of["loop_p"], scale, drain, "gp", f"s{loop}", f"s{loop}")

    # path B: an NMOS mirror at twice its input, sinking from iout
    if table["path_b_input"] == "diode":
        cell.device("mbin", units_of["path_b"], table["path_b_units"], "b", "b", "vss", "vss")
    else:
        # The input device's drain x is held at iout's own voltage, so that both sides of the mirror see the same
        # VDS: the cascode gate vc sits one VGS above iout on a replica that passes a small current through iout,
        # which a matched sink takes out again.
        cell.device("mbin", units_of["path_b"], table["path_b_units"], "x", "b", "vss", "vss")
        cell.device("mcas", units_of["cascode"], table["cascode_units"], "b", "vc", "x", "vss")
        cell.device("mrep", units_of["cascode"], table["replica_units"], "vc", "vc", "iout", "vss")
        cell.device("mrsk", units_of["replica_sink"], 1, "pr", "iref", "vss", "vss")
        cell.device("mrsd", units_of["replica_source"], 1, "pr", "pr", "vdd", "vdd")
        cell.device("mrsl", units_of["replica_source"], 1, "vc", "pr", "vdd", "vdd")
        cell.device("mrso", units_of["replica_sink"], 1, "iout", "iref", "vss", "vss")
        # a narrow sink more from iout takes out the replica's systematic excess over its sink
        cell.device("mrst", units_of["offset_trim"], 1, "iout", "iref", "vss", "vss")
    cell.device("mbout", units_of["path_b"], 2 * table["path_b_units"], "iout", "b", "vss", "vss")

    text = "\n".join([f".subckt {name} {' '.join(PINS)}", *cell.lines(), f".ends {name}"]) + "\n"
    return text, cell.instances


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jalquad.analysis.schematic",
                                     description="Write the redesign's schematic of mul4q as a subcircuit.")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)
    try:
        kit = kits.load(options.kit)
        if kit.name not in sizes.MUL4Q:
            raise ValueError(f"mul4q has no redesign on {kit.name}; it has one on {', '.join(sorted(sizes.MUL4Q))}")
        text, _ = multiplier(kit, sizes.MUL4Q[kit.name])
    except ValueError as error:
        print(f"schematic: {error}", file=sys.stderr)
        return 2
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())
