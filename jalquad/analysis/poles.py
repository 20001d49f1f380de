"""The Poles section of the sizing study: each signal node's own pole, with and without the extracted wiring, and the
cell's bandwidth from AC runs."""

import math
from pathlib import Path

from ..measure.bandwidth import ResponseError, bandwidths as measured_bandwidths
from . import ngspice, schematic
from .study import IB, StudyError, at_point, capacitances, deck, heading, row

BANDWIDTH_LIMIT = 50e6
NODES = ("ix", "cpx", "cnx", "s2", "s3", "b", "x")
CASES = ("x_pos", "x_neg", "y_pos", "y_neg", "x_product", "y_product")
LABELS = ("X at Iy = +10 uA", "X at Iy = -10 uA", "Y at Ix = +10 uA", "Y at Ix = -10 uA", "product part of X", "product part of Y")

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


def path_bandwidths(kit, design, root, corners=None, workers=2):
    """bw as the locked row defines it, through the ac bench's own measure: from ix at Iy = +10 and -10 uA, from iy
    at Ix = +10 and -10 uA, and each input's product part, in that order."""
    cases = (("x_pos", "ix", 0.0, 10e-6), ("x_neg", "ix", 0.0, -10e-6), ("y_pos", "iy", 10e-6, 0.0), ("y_neg", "iy", -10e-6, 0.0))
    decks = {}
    for corner in corners or kit.corners:
        control = ["set wr_singlescale"]
        for name, source, x, y in cases:
            control += at_point(x, y) + [f"alter @i{source[1]}[acmag] = 1", "ac dec 100 100k 10g", f"wrdata ac_{name}.txt i(vout)",
                                         f"alter @i{source[1]}[acmag] = 0"]
        text = deck(kit, corner, design, control).replace("Ix 0 ix dc 0", "Ix 0 ix dc 0 ac 0").replace("Iy 0 iy dc 0", "Iy 0 iy dc 0 ac 0")
        decks[corner.name] = text
    ngspice.run_all(kit, decks, Path(root) / "ac", workers)
    found = {}
    for name in decks:
        try:
            measured = measured_bandwidths(Path(root) / "ac" / name)
        except ResponseError as error:
            raise StudyError(f"the ac run at {name}: {error}") from None
        found[name] = [measured[case] for case in CASES]
    return found


def node_b(op, kit_name="sky130"):
    """The transconductance and the gate and drain capacitance at path B's mirror gate b, at tt and zero input."""
    devices = op["tt"]["devices"][0]
    gm = sum(bias["gm"] for name, bias in devices.items() if name.startswith("mbin"))
    capacitance = (sum(capacitances(kit_name, bias)[0] for name, bias in devices.items() if name.startswith(("mbin", "mbout")))
                   + sum(capacitances(kit_name, bias)[1] for name, bias in devices.items()
                         if name.startswith(("mcas", "ml3p", "ml4p"))))
    return gm, capacitance


# what the schematic's devices carry besides their gates: SKY130's instances give no diffusion, so its models add no
# junctions, while SG13G2's subcircuit gives each instance the diffusion of its default drawing
STRAYS = {
    "sky130": "The schematic carries no junction or wiring capacitance, so every pole here is high.",
    "sg13g2": "The kit's subcircuit gives each device the junctions of its default diffusion, so the schematic carries "
              "junction capacitance but no wiring, and every pole here is high by the wiring's part.",
}


def pole_section(op, poles, bands, corners, kit_name="sky130"):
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
    for index, label in enumerate(LABELS):
        lines.append(row([label, *(f"{bands[corner][index] / 1e6:.0f}" for corner in corners)]))
    gm, capacitance = node_b(op, kit_name)
    estimate = gm / (2 * math.pi * capacitance)
    lines += ["", f"At tt the mirror's gate node b has gm = {gm * 1e6:.1f} uS of the input devices and "
              f"{capacitance * 1e15:.1f} fF of gate and drain capacitance from the operating point, so its pole is "
              f"{estimate / 1e6:.0f} MHz, against {poles['tt']['b'] / 1e6:.0f} MHz from the AC run. {STRAYS[kit_name]}", ""]
    return lines


def no_wiring_section(kit_name):
    """The wiring part of the Poles section on a kit whose study takes the schematic alone."""
    return ["### Wiring", "",
            f"The study takes no extracted layout on {kit_name.upper()}, so it has no wiring to add to these poles. The "
            "bandwidth row's figures here and in the sections below are those of the schematic.", ""]


def wiring_section(op, capacitors, poles, wired, extracted, corners, kit_name="sky130"):
    nodes = list(wired[corners[0]])
    own = node_wiring(capacitors, nodes)
    gm, capacitance = node_b(op, kit_name)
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
