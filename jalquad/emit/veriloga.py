import argparse
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import sympy as sp

from ..analysis import hand, ngspice

# Figures of the extracted cells at tt that the models take as measured, each for the cell whose sizes "cell" holds,
# with iref at "ib". For mul4q, "pole" is bw_x_product_mhz and "idd" the idd_ua at Ix = Iy = 0 of
#     signoff sim signoff/mul4q_sky130.toml ac dc --corner tt --out RUN
# run after make setup build KIT=sky130 BLOCK=mul4q. The input's resistance "rin" and its "drop" below vdd at zero
# input, and the voltage of iref, "iref", are what
#     python -m jalquad.emit.veriloga BLOCK NETLIST --kit KIT
# prints for the netlist RUN/netlists/mul4q.spice, and for sqloop for the netlist that
#     signoff extract signoff/sqloop_KIT.toml sqloop --to DIR
# writes.
MEASURED = {
    ("sqloop", "sky130"): {
        "cell": {"wn": 2.74e-6, "ln": 1.92e-6, "wp": 20e-6, "lp": 1.92e-6, "nfingers": 1, "pfingers": 4},
        "ib": 10e-6, "rin": 5332.68, "drop": 0.696557, "iref": 0.531759,
    },
    ("sqloop", "sg13g2"): {
        "cell": {"wn": 1.5e-6, "ln": 0.9e-6, "wp": 9e-6, "lp": 0.9e-6, "nfingers": 1, "pfingers": 2},
        "ib": 10e-6, "rin": 6757.1, "drop": 1.31849, "iref": 0.918393,
    },
    ("mul4q", "sky130"): {
        "cell": {"wn": 0.42e-6, "ln": 1.8e-6, "wp": 3.07e-6, "lp": 1.8e-6, "nfingers": 1, "pfingers": 1, "outputs": 2},
        "ib": 10e-6, "rin": 14028.1, "drop": 0.782938, "iref": 0.544311, "pole": 76.194e6, "idd": 71.8605e-6,
    },
    ("mul4q", "sg13g2"): {
        "cell": {"wn": 0.375e-6, "ln": 0.9e-6, "wp": 2.25e-6, "lp": 0.9e-6, "nfingers": 1, "pfingers": 1, "outputs": 2},
        "ib": 10e-6, "rin": 13681.1, "drop": 1.32042, "iref": 0.741215, "pole": 80.101e6, "idd": 75.3263e-6,
    },
}

# the pin held at the kit's output level in a characterisation, for each block
OUTPUT = {"sqloop": "io", "mul4q": "iout"}

# the step of the input current either side of zero over which the input's resistance is taken
STEP = 1e-6

# The product node carries the output current in microamperes as volts, so that ngspice's voltage tolerance of
# 1 uV is a small part of it.
SCALE = 1e6

# The input limit's exponent: the clamp takes 0.05 % off an input at half the limit, and no input passes it.
HARDNESS = 8

NAMES = {hand.IB: "ib", hand.K: "k", hand.Iin: "signal_clamped", hand.Ix: "x_clamped", hand.Iy: "y_clamped"}


class ModelError(Exception):
    pass


def code(expression):
    """A sympy expression of hand.py as a Verilog-A expression over the model's names."""
    return sp.ccode(expression.subs({symbol: sp.Symbol(name) for symbol, name in NAMES.items()}))


def input_resistance(scale):
    """(13) for a pair at a fraction scale of the bias pair's widths: the slope of V(in) = VDD - VTH - VovN."""
    overdrive, _ = hand.loop_overdrives(2 * sp.sqrt(hand.IB / hand.K), scale * hand.K)
    return sp.simplify(-sp.diff(overdrive, hand.Iin))


def input_limit(scale):
    """(10) for a pair at a fraction scale of the bias pair's widths: the input at which its NMOS turns off."""
    overdrive, _ = hand.loop_overdrives(2 * sp.sqrt(hand.IB / hand.K), scale * hand.K)
    (limit,) = sp.solve(sp.Eq(overdrive, 0), hand.Iin)
    return limit


def fitted_k(scale, rin, ib):
    """The K at which (13) at scale gives the measured rin at ib."""
    (k,) = sp.solve(sp.Eq(input_resistance(scale), rin), hand.K)
    return float(k.subs(hand.IB, ib))


def measured(name, kit, cell):
    """The measured figures of a block, or None where they were measured on a cell of other sizes or none was."""
    figures = MEASURED.get((name, kit.name))
    if figures is None or set(figures["cell"]) != set(cell):
        return None
    if not all(math.isclose(cell[field], value, rel_tol=1e-9, abs_tol=0) for field, value in figures["cell"].items()):
        return None
    return figures


def number(value):
    return f"{value:.6g}"


def module(name, pins, parameters, variables, body, internal=()):
    """The text of one Verilog-A module, its ports in the order of pins.

    parameters are (name, default, range), and body holds the lines of the analog block."""
    lines = [f"// Written by jalquad.emit.veriloga from the figures of the extracted {name} at tt.",
             '`include "disciplines.vams"', '`include "constants.vams"', "",
             f"module {name}({', '.join(pins)});",
             f"    inout {', '.join(pins)};",
             f"    electrical {', '.join(pins)};"]
    if internal:
        lines.append(f"    electrical {', '.join(internal)};")
    lines.append("")
    lines += [f"    parameter real {parameter} = {number(value)} from {bounds};" for parameter, value, bounds in parameters]
    lines += ["", f"    real {', '.join(variables)};", "", "    analog begin"]
    lines += [f"        {line}" if line else "" for line in body]
    lines += ["    end", "endmodule", ""]
    return "\n".join(lines)


def inputs(signals):
    """Each input pin's current, drawn through rin from a rest voltage drop below vdd, as its variable."""
    lines = [f"{signal} = (V({pin}, vss) - V(vdd, vss) + drop) / rin;" for pin, signal in signals.items()]
    return lines + [f"I({pin}, vss) <+ {signal};" for pin, signal in signals.items()]


def clamp(signal):
    """The variable signal held softly inside the limit, as signal_clamped."""
    return [f"ratio = {signal} / limit;",
            "ratio = ratio * ratio;",
            f"{signal}_clamped = {signal} / pow(1 + {' * '.join(['ratio'] * (HARDNESS // 2))}, {1 / HARDNESS:g});"]


def reference():
    """The iref pin, a conductance that holds it at vref whatever ib is."""
    return ["// reference", "I(iref, vss) <+ V(iref, vss) * ib / vref;"]


def squaring_loop(block):
    """sqloop's model: law (4) at io for the current into iin, Rin from (13) and the input limit (10) as a soft clamp.

    None where the block's sizes are not those measured."""
    cell = {field: getattr(block, field) for field in ("wn", "ln", "wp", "lp", "nfingers", "pfingers")}
    figures = measured(block.name, block.kit, cell)
    if figures is None:
        return None
    law, _ = hand.squaring_law()
    parameters = [("ib", block.ib, "(0:inf)"), ("k", fitted_k(1, figures["rin"], figures["ib"]), "(0:inf)"),
                  ("drop", figures["drop"], "[0:inf)"), ("vref", figures["iref"], "(0:inf)")]
    body = [f"rin = {code(input_resistance(1))};",
            f"limit = {code(input_limit(1))};",
            "",
            "// input",
            *inputs({"iin": "signal"}),
            *clamp("signal"),
            "",
            "// law",
            f"I(vdd, io) <+ {code(law)};",
            "",
            *reference()]
    return module(block.name, block.pins, parameters, ["rin", "limit", "signal", "ratio", "signal_clamped"], body)


def multiplier(block):
    """mul4q's model: product (9) at iout through the product part's pole, Rin from (13) at the conveyors' scale and
    the input limit (10) as a soft clamp on each input, and the supply current at zero input.

    None where the block's sizes are not those measured."""
    loop = block.loop
    cell = {field: getattr(loop, field) for field in ("wn", "ln", "wp", "lp", "nfingers", "pfingers")}
    cell["outputs"] = block.bias.outputs
    figures = measured(block.name, block.kit, cell)
    if figures is None:
        return None
    # (13) at the K of the bias pair's operating point does not give the cell's Rin at ix, so the model takes the K at
    # which (13) gives the measured value.
    table = block.sizes()
    scale = sp.Rational(table["conveyor_units"], table["pair_units"])
    parameters = [("ib", loop.ib, "(0:inf)"), ("k", fitted_k(scale, figures["rin"], figures["ib"]), "(0:inf)"),
                  ("drop", figures["drop"], "[0:inf)"), ("vref", figures["iref"], "(0:inf)"),
                  ("pole", figures["pole"], "(0:inf)"), ("supply", figures["idd"] / figures["ib"], "[0:inf)")]
    body = [f"rin = {code(input_resistance(scale))};",
            f"limit = {code(input_limit(scale))};",
            "",
            "// inputs",
            *inputs({"ix": "x", "iy": "y"}),
            *clamp("x"),
            *clamp("y"),
            "",
            "// product through its pole",
            f"I(product, vss) <+ V(product, vss) - {SCALE:g} * ({code(hand.multiplier())});",
            "I(product, vss) <+ ddt(V(product, vss)) / (`M_TWO_PI * pole);",
            f"I(vdd, iout) <+ V(product, vss) / {SCALE:g};",
            "",
            "// supply at zero input",
            "I(vdd, vss) <+ supply * ib;",
            "",
            *reference()]
    variables = ["rin", "limit", "x", "y", "ratio", "x_clamped", "y_clamped"]
    return module(block.name, block.pins, parameters, variables, body, internal=["product"])


def compile_osdi(source):
    """The OSDI library that openvaf compiles from a Verilog-A file, beside it, or a ModelError with openvaf's report."""
    openvaf = shutil.which("openvaf")
    if openvaf is None:
        raise ModelError("openvaf is not on PATH; it compiles the Verilog-A model into the OSDI library that ngspice loads")
    source = Path(source)
    if not source.is_file():
        raise ModelError(f"{source} is missing")
    output = source.with_suffix(".osdi")
    output.unlink(missing_ok=True)

    # openvaf compiles for the host's own processor unless told otherwise, so the library is built for a
    # generic one, which every machine that runs the tests can load.
    done = subprocess.run([openvaf, "--target_cpu", "generic", str(source), "-o", str(output)], capture_output=True, text=True)
    report = re.sub(r"\x1b\[[0-9;]*m", "", done.stdout + done.stderr).strip()
    if done.returncode != 0 or not output.is_file():
        raise ModelError(f"openvaf could not compile {source}: {report or f'exit {done.returncode}'}")
    return output


def characterisation(kit, name, pins, netlist, ib):
    """A deck that prints the input's resistance and its drop below vdd at zero input, and the voltage of iref."""
    corner = kit.corner("tt")
    source, output = pins[0], OUTPUT[name]
    lines = [f"{name} at tt: the input and iref figures of its Verilog-A model",
             *ngspice.header(kit, corner),
             f".include {Path(netlist).resolve()}",
             f"Vdd vdd 0 {corner.vdd:g}",
             f"Iref vdd iref {ib:g}"]
    lines += [f"I{pin} 0 {pin} dc 0" for pin in pins if pin not in (output, "iref", "vdd", "vss")]
    lines += [f"Vout {output} 0 {kit.output_level:g}",
              f"Xdut {' '.join('0' if pin == 'vss' else pin for pin in pins)} {name}",
              ".control",
              f"dc I{source} {-STEP:g} {STEP:g} {STEP:g}",
              f"let rin = (v({source})[2] - v({source})[0]) / {2 * STEP:g}",
              f"let drop = v(vdd)[1] - v({source})[1]",
              "let vref = v(iref)[1]",
              'echo "rin_ohm = $&rin"',
              'echo "drop_v = $&drop"',
              'echo "iref_v = $&vref"',
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def characterise(kit, name, pins, netlist, work, ib):
    """The input's resistance in ohms, its drop below vdd in volts and the voltage of iref, from one run at tt."""
    netlist = Path(netlist)
    if not netlist.is_file():
        raise ModelError(f"the netlist {netlist} is missing")
    try:
        found = ngspice.run(kit, characterisation(kit, name, pins, netlist, ib), work)
        printed = {"rin": "rin_ohm", "drop": "drop_v", "iref": "iref_v"}
        figures = {key: ngspice.expect(found, label) for key, label in printed.items()}
    except ngspice.SimulationError as error:
        raise ModelError(str(error)) from None
    if figures["rin"] <= 0 or figures["iref"] <= 0:
        raise ModelError(f"{netlist}: Rin {figures['rin']:g} ohm and V(iref) {figures['iref']:g} V must both be positive")
    return figures


def main(argv=None):
    from ..blocks import Multiplier4Q, SquaringLoop, sizes
    from .. import kit as kits

    blocks = {"sqloop": (SquaringLoop.pins, sizes.SQLOOP), "mul4q": (Multiplier4Q.pins, sizes.MUL4Q)}
    parser = argparse.ArgumentParser(prog="python -m jalquad.emit.veriloga",
                                     description="Print the input and iref figures that a block's Verilog-A model takes "
                                                 "from its extracted netlist at tt.")
    parser.add_argument("block", choices=sorted(blocks))
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--work", type=Path)
    args = parser.parse_args(argv)
    try:
        kit = kits.load(args.kit)
        pins, table = blocks[args.block]
        if kit.name not in table:
            raise ModelError(f"{args.block} has no sizes for kit {kit.name}")
        work = args.work or Path("build/veriloga") / f"{args.block}_{kit.name}"
        figures = characterise(kit, args.block, pins, args.netlist, work, table[kit.name]["ib"])
    except (ModelError, ValueError, RuntimeError) as error:
        print(f"veriloga: {error}", file=sys.stderr)
        return 1
    print(f"rin_ohm = {figures['rin']:.6g}")
    print(f"drop_v = {figures['drop']:.6g}")
    print(f"iref_v = {figures['iref']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
