import argparse
import datetime
import hashlib
import json
import math
import sys
from pathlib import Path

import numpy as np

from .. import kit as kits
from ..blocks.squaring import SquaringLoop
from . import hand, model, ngspice, product
from .proof_simulation import CORNER, ProofError, largest, printed_names, simulate, transistors

IB = 10e-6
STEP = 2.5e-6
POINTS = np.round(np.arange(-15, 16) * STEP, 12)

# Measured Rin over (13) must lie inside this band, which a factor of two in either direction leaves.
RIN_BAND = (0.75, 1.33)

# The loop NMOS's gate is gn, or vdd where the bias pair is fed from the bottom and its NMOS gate is on vdd.
GATES = {"n": ("gn", "vdd"), "p": ("gp",)}


def devices(netlist, kit):
    """The loop NMOS and PMOS on iin, each as (instance, probe prefix), from a flat netlist of sqloop."""
    found = {"n": [], "p": []}
    for name, drain, gate, source, kind, prefix in transistors(netlist, kit, "sqloop", SquaringLoop.pins):
        if "iin" in (drain, source) and gate in GATES[kind]:
            found[kind].append((name, prefix))
    for kind, gates in GATES.items():
        if not found[kind]:
            raise ProofError(f"{netlist}: no {'NMOS' if kind == 'n' else 'PMOS'} of the loop has a terminal on iin and its gate on {' or '.join(gates)}")
    return found


def deck(kit, netlist, probes):
    corner = kit.corner(CORNER)
    lines = [
        "proof of sqloop against the squaring law",
        f".lib {kit.models} {kit.section(corner.process)}",
        f".include {netlist.resolve()}",
        f".temp {corner.temp:g}",
        f"Vdd vdd 0 {corner.vdd:g}",
        f"Iref vdd iref {IB:g}",
        "Iin 0 iin dc 0",
        f"Vio io 0 {kit.output_level:g}",
        "Xdut iin io iref vdd 0 sqloop",
        ".control",
        "op",
    ]
    lines += [f"print {probe}[{name}]" for probe in probes for name in printed_names(probe)]
    lines += [
        f"dc Iin {POINTS[0]:g} {POINTS[-1]:g} {STEP:g}",
        "set wr_singlescale",
        "wrdata sweep.txt i(vio) v(iin)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def run(kit, netlist, work):
    if not netlist.is_file():
        raise ProofError(f"the extracted netlist {netlist} is missing: run signoff extract signoff/sqloop_{kit.name}.toml sqloop")
    found = devices(netlist, kit)
    probes = [prefix for kind in ("n", "p") for _, prefix in found[kind]]
    values, version = simulate(kit, deck(kit, netlist, probes), work, probes)
    return found, values, read_sweep(work / "sweep.txt"), version


def read_sweep(path):
    try:
        table = ngspice.read_table(path, 3)
    except ngspice.SimulationError as error:
        raise ProofError(str(error)) from None
    if table.shape[0] != len(POINTS) or not np.allclose(table[:, 0], POINTS, rtol=0, atol=1e-12):
        raise ProofError(f"{path.name} holds {table.shape[0]} points, not the {len(POINTS)} of the sweep from "
                         f"{POINTS[0] * 1e6:g} to {POINTS[-1] * 1e6:g} uA")
    return table


def rin_verdict(measured, predicted):
    if not (math.isfinite(measured) and math.isfinite(predicted)) or predicted <= 0:
        raise ProofError(f"Rin cannot be compared: measured {measured}, predicted {predicted}")
    ratio = measured / predicted
    return ratio, RIN_BAND[0] <= ratio <= RIN_BAND[1]


def analyse(found, values, sweep):
    points, io, vin = sweep[:, 0], sweep[:, 1], sweep[:, 2]
    zero = int(np.argmin(np.abs(points)))
    own = float(io[zero])
    if own <= 0:
        raise ProofError(f"Io(0) = {own:g} A: the loop carries no bias current")
    nominal = model.loop_io(points, IB)
    at_own = model.loop_io(points, own)
    residual = model.residual_percent(io, nominal)
    residual_own = model.residual_percent(io, at_own)

    gm = {kind: sum(values[f"{prefix}[gm]"] for _, prefix in found[kind]) for kind in ("n", "p")}
    current = {kind: sum(abs(values[f"{prefix}[id]"]) for _, prefix in found[kind]) for kind in ("n", "p")}
    if min(current.values()) <= 0 or min(gm.values()) <= 0:
        raise ProofError(f"the loop devices are off at Iin = 0: gm {gm}, id {current}")
    k = {kind: gm[kind] ** 2 / (4 * current[kind]) for kind in ("n", "p")}
    k_loop = ((math.sqrt(k["n"]) + math.sqrt(k["p"])) / 2) ** 2
    predicted = float(hand.input_resistance().subs({hand.K: k_loop, hand.IB: current["p"]}))
    measured = float((vin[zero + 1] - vin[zero - 1]) / (points[zero + 1] - points[zero - 1]))
    ratio, inside = rin_verdict(measured, predicted)
    return {
        "points": [{"iin": float(p), "io": float(i), "v_in": float(v), "model": float(m), "residual_pct": float(r),
                    "model_own": float(o), "residual_own_pct": float(q)}
                   for p, i, v, m, r, o, q in zip(points, io, vin, nominal, residual, at_own, residual_own)],
        "ib_own": own,
        "largest": largest(residual, points),
        "largest_own": largest(residual_own, points),
        "rin": {"measured": measured, "predicted": predicted, "ratio": ratio, "inside": inside, "band": list(RIN_BAND),
                "k_n": k["n"], "k_p": k["p"], "k": k_loop, "ib": current["p"],
                "devices": {kind: [name for name, _ in found[kind]] for kind in ("n", "p")}},
    }


def report(record):
    ua = lambda value: f"{value * 1e6:.3f}"
    lines = [f"proof sqloop: {record['netlist']} at {record['corner']} ({record['kit']}, {record['vdd']:g} V, "
             f"{record['temp']:g} C), io held at {record['output_level']:.2f} V, {record['ngspice']}",
             f"| Iin (uA) | Io (uA) | model at IB = 10 uA (uA) | residual (% of 40 uA) | "
             f"model at IB = {ua(record['ib_own'])} uA (uA) | residual (% of 40 uA) |",
             "|---|---|---|---|---|---|"]
    for point in record["points"]:
        lines.append(f"| {point['iin'] * 1e6:+.1f} | {ua(point['io'])} | {ua(point['model'])} | {point['residual_pct']:+.3f} | "
                     f"{ua(point['model_own'])} | {point['residual_own_pct']:+.3f} |")
    (value, where), (value_own, where_own) = record["largest"], record["largest_own"]
    lines.append(f"largest residual: {value:+.3f} % at Iin = {where * 1e6:+.1f} uA against the model at IB = 10 uA, "
                 f"{value_own:+.3f} % at Iin = {where_own * 1e6:+.1f} uA against the model at the loop's own IB")
    rin = record["rin"]
    lines.append(f"Rin at Iin = 0: {rin['measured']:.0f} ohm from V(iin); (13) with K = {rin['k'] * 1e6:.1f} uA/V^2 and "
                 f"IB = {ua(rin['ib'])} uA from the operating point gives {rin['predicted']:.0f} ohm; ratio {rin['ratio']:.3f}, "
                 f"{'inside' if rin['inside'] else 'outside'} {rin['band'][0]} to {rin['band'][1]}")
    lines.append(f"proof sqloop: {'PASS' if rin['inside'] else 'FAIL'}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jalquad.analysis.proof")
    parser.add_argument("block", choices=["sqloop", "mul4q"])
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--netlist", type=Path)
    parser.add_argument("--work", type=Path)
    parser.add_argument("--record", type=Path)
    options = parser.parse_args(argv)
    block = options.block
    netlist = options.netlist or Path("build/extracted") / f"{block}.spice"
    try:
        kit = kits.load(options.kit)
        work = options.work or Path("build/analysis") / f"{block}_{kit.name}"
        record_path = options.record or Path("build/analysis") / f"{block}_{kit.name}.json"
        if block == "sqloop":
            found, values, sweep, ngspice = run(kit, netlist, work)
            record = analyse(found, values, sweep)
        else:
            found, values, table, ngspice = product.run(kit, netlist, work)
            record = product.analyse(found, values, table, product.loops(kit))
    except (ProofError, ValueError, RuntimeError) as error:
        print(f"proof {block}: {error}", file=sys.stderr)
        return 1
    corner = kit.corner(CORNER)
    record = {"block": block, "kit": kit.name, "corner": corner.name, "vdd": corner.vdd, "temp": corner.temp,
              "output_level": kit.output_level, "netlist": str(netlist),
              "netlist_sha256": hashlib.sha256(netlist.read_bytes()).hexdigest(),
              "ngspice": ngspice, "made": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC"),
              "command": "python -m jalquad.analysis.proof " + " ".join(argv if argv is not None else sys.argv[1:]),
              **record}
    record_path.parent.mkdir(parents=True, exist_ok=True)
    record_path.write_text(json.dumps(record, indent=1) + "\n")
    if block == "sqloop":
        print(report(record))
        return 0 if record["rin"]["inside"] else 1
    print(product.report(record))
    return 0 if record["gain"]["inside"] else 1


if __name__ == "__main__":
    sys.exit(main())
