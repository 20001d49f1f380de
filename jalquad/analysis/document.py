import argparse
import json
import sys
from pathlib import Path

import sympy as sp

from . import hand, model

POINTS = ((10e-6, 10e-6), (10e-6, -10e-6), (-10e-6, -10e-6))
MISMATCH = 0.2


def formula(expression):
    return "`" + sp.sstr(expression).replace("**", "^").replace("*", " ") + "`"


def above_one(gain):
    text = sp.sstr(sp.factor(gain - 1)).replace("**", "^").replace("*", " ")
    return f"`1 - {text[1:]}`" if text.startswith("-") else f"`1 + {text}`"


def agree(derived, printed):
    return "yes" if sp.simplify(derived - printed) == 0 else "no"


def derivations():
    law, valid = hand.squaring_law()
    von, vop = hand.overdrives()
    rin = hand.input_resistance()
    slope_printed = sp.diff(hand.PRINTED["12"], hand.Iin)
    inside = {hand.Iin: hand.IB}
    rows = [
        ("(4) squaring law, from (1) to (3) squared twice", formula(law), formula(hand.PRINTED["4"]), agree(law, hand.PRINTED["4"])),
        ("(9) multiplier, the loops of figure 4", formula(hand.multiplier("paper")), formula(hand.PRINTED["9"]),
         agree(hand.multiplier("paper"), hand.PRINTED["9"])),
        ("(9) multiplier, the design's loop table", formula(hand.multiplier("design")), formula(hand.PRINTED["9"]),
         agree(hand.multiplier("design"), hand.PRINTED["9"])),
        ("(10) input limit, both overdrives at least zero", formula(hand.input_limit()), "`|I_in| <= 4 I_B`",
         "yes" if hand.input_limit() == valid else "no"),
        ("(12) input node voltage, NMOS gate at VDD", formula(hand.node_voltage()), formula(hand.PRINTED["12"]), "no"),
        ("(13) input resistance, the slope of the node voltage", formula(rin), formula(hand.PRINTED["13"]),
         agree(rin, hand.PRINTED["13"])),
    ]
    lines = ["## Squaring loop and multiplier", "",
             "| result | derived | as printed | agree |", "|---|---|---|---|"]
    lines += [f"| {name} | {derived} | {printed} | {same} |" for name, derived, printed, same in rows]
    lines += ["",
              f"Round the loop the overdrives of the loop NMOS and PMOS are {formula(von)} and {formula(vop)}. Both stay at or "
              "above zero, so both devices conduct in strong inversion, over the range of (10), and squaring (3) twice "
              "gives the same range as the condition under which the squared solution still solves (3). The limit holds "
              "whatever the drain voltages are. Drain saturation is a separate condition, which the headroom table of the "
              "sizing study holds.", "",
              "(12) as printed adds the NMOS overdrive to VDD - VTH, where the node must lie below the NMOS gate by it. "
              f"Its slope is {formula(sp.simplify(slope_printed.subs(inside)))} at Iin = IB, which is negative, while the "
              f"derived node voltage rises with Iin at {formula(rin)}. (13) gives the magnitude and is right. Injected "
              "current raises the node voltage, because it lowers the NMOS current and raises the PMOS current.", ""]
    return lines


def threshold():
    sensitivity = hand.threshold_sensitivity()
    printed = hand.printed_threshold_sensitivity()
    offsets = hand.design_offset_sensitivity()
    units = hand.e1_units()
    at_zero = {hand.Iin: 0}
    lines = ["## Threshold mismatch", "",
             "sigma is (16), the bias pair's VTH(N) + |VTH(P)| less the loop pair's. Round the loop it adds to the sum of "
             "the loop's overdrives, and solving the loop again gives Io exactly.", "",
             "| figure | derived | from (18) as printed |", "|---|---|---|",
             f"| dIo/dsigma at any Iin | {formula(sensitivity)} | {formula(printed)} |",
             f"| dIo/dsigma at Iin = 0 | {formula(sensitivity.subs(at_zero))} | {formula(sp.simplify(printed.subs(at_zero)))} |",
             "",
             "The derived sensitivity at zero input is sqrt(K IB), which is gm/2 of a loop device, twice the paper's. The "
             "paper's linear term Iin sigma / (4 sqrt(IB)) is no current, and the derived law has no first-order "
             "threshold term in Iin at all, so (25) and (26) vanish. The square term's coefficient falls by "
             "sqrt(K/IB) sigma, twice (18)'s.", "",
             "The terms of (24) times sigma have these dimensions, with K in A/V^2, IB in A and sigma in V. (24) adds a "
             "current to a pure number, so it is not used.", "",
             "| term | dimension |", "|---|---|"]
    lines += [f"| {name} | {dimension} |" for name, dimension in units.items()]
    lines += ["", "With the design's loop table, each loop's sigma moves Iout(0, 0) by", "",
              "| loop | dIout/dsigma at (0, 0) |", "|---|---|"]
    lines += [f"| {name} | {formula(value)} |" for name, value in offsets.items()]
    lines += ["", "A half-scale loop moves its own current by half as much, and the 2x path B mirror doubles it. A shift common "
              "to all four loops, such as the bias pair's own mismatch, cancels at zero input.", ""]
    return lines


def transconductance():
    design = sp.expand(hand.k_mismatch_law(True) - hand.scaled_law(1))
    as_printed = sp.expand(hand.k_mismatch_law(False) - hand.scaled_law(1))
    paper = sp.expand(hand.PRINTED["32"] - hand.PRINTED["4"])
    lines = ["## Transconductance mismatch", "",
             "With K of the NMOS and PMOS as in (30), (31) set to one is the loop equation. Its first-order law follows "
             "from implicit differentiation at delta = 0.", "",
             "| law | delta term of Io |", "|---|---|",
             f"| (31) with Io on the PMOS, as in the design | {formula(design)} |",
             f"| (31) as printed, Io on the K (1 - delta/2) device | {formula(as_printed)} |",
             f"| (32) as printed | {formula(paper)} |", "",
             "| gain ratio to first order | expression |", "|---|---|",
             f"| the design's loop table | {above_one(hand.gain_first_order('design', True))} |",
             f"| the loops of figure 4, Io on the PMOS | {above_one(hand.gain_first_order('paper', True))} |",
             f"| (33) as printed | {above_one(hand.PRINTED['33'] * 8 * hand.IB / (hand.Ix * hand.Iy))} |", "",
             f"At delta = {MISMATCH}, with every loop of the design's loop table solved exactly from (31) by sympy and by the "
             "numpy model:", "",
             "| Ix, Iy (uA) | (31) exact, sympy | (31) exact, numpy | (33) as printed |", "|---|---|---|---|"]
    for x, y in POINTS:
        lines.append(f"| {x * 1e6:+.0f}, {y * 1e6:+.0f} | {hand.exact_gain(x, y, 10e-6, MISMATCH):.3f} | "
                     f"{model.gain_ratio(x, y, 10e-6, MISMATCH):.3f} | {hand.printed_gain(x, y, 10e-6, MISMATCH):.3f} |")
    lines += ["",
              "The exact solution of (31) is right, and (33) is not. (32)'s linear and cubic terms are those of (31) when Io "
              "flows in the K (1 + delta/2) device, which (30) makes the PMOS, but (32) also carries -delta Iin^2 / (16 IB), "
              "which (31) does not give. A mismatch shared by the bias pair and the loop pair leaves the square term's "
              "coefficient 1/(16 IB) unchanged to first order. In (33) that extra term becomes the factor (1 - delta). "
              "The cubic term is odd in the loop inputs, so the design's negated inputs (L2, L3 and L4 see -(Ix + Iy), "
              "-Ix/2 and -Iy/2) change its sign. (31) as printed puts Io on the other device, which changes the sign of "
              "both odd terms again.", ""]
    return lines


def merit():
    entry = hand.PAPER_ENTRY
    value = hand.figure_of_merit(**entry)
    unity = hand.figure_of_merit(**(entry | {"thd_pct": 1.0}))
    return ["## Figure of merit", "",
            "(34) for the paper's own Table IV entry, with BW in MHz, power in uW, THD in % and the input range and the "
            "bias current in uA:", "",
            "| BW | power | THD | input range | bias | (34) | as printed |", "|---|---|---|---|---|---|---|",
            f"| {entry['bw_mhz']} | {entry['power_uw']} | {entry['thd_pct']} | {entry['input_range_ua']} | {entry['bias_ua']} | "
            f"{value:.2f} | {hand.PAPER_FOM} |", "",
            f"The printed value is (34) with THD taken as 1 % ({unity:.2f}). The input range is the "
            "amplitude, 20 uA, not the 40 uA from end to end. A datasheet quotes mul4q's figure of merit from "
            "`jalquad.analysis.hand.figure_of_merit`.", ""]


def residuals(record):
    rin = record["rin"]
    (value, where), (value_own, where_own) = record["largest"], record["largest_own"]
    lines = ["## The extracted squaring loop against the model", "",
             f"These figures come from `{record['command']}`, run on {record['made']} with {record['ngspice']} on the netlist "
             f"{record['netlist']} (sha256 {record['netlist_sha256'][:12]}) that `signoff extract` wrote from the layout. "
             f"The run is at {record['corner']} ({record['vdd']:g} V, {record['temp']:g} C) with iref at 10 uA and io held "
             f"at {record['output_level']:.2f} V. Each residual is the ngspice current less the numpy model's, as a "
             "percentage of the loop's full scale of 40 uA. The second model takes IB as the loop's own Io(0), so that it "
             "shows the law apart from the bias delivered. The residual is reported, not judged.", "",
             f"| Iin (uA) | Io (uA) | model at 10 uA | residual (%) | model at {record['ib_own'] * 1e6:.3f} uA | residual (%) |",
             "|---|---|---|---|---|---|"]
    for point in record["points"]:
        lines.append(f"| {point['iin'] * 1e6:+.1f} | {point['io'] * 1e6:.3f} | {point['model'] * 1e6:.3f} | "
                     f"{point['residual_pct']:+.3f} | {point['model_own'] * 1e6:.3f} | {point['residual_own_pct']:+.3f} |")
    lines += ["",
              f"The largest residual is {value:+.3f} % at Iin = {where * 1e6:+.1f} uA against the model at 10 uA, and "
              f"{value_own:+.3f} % at Iin = {where_own * 1e6:+.1f} uA against the model at the loop's own IB.", "",
              f"Rin at Iin = 0 is {rin['measured']:.0f} ohm from the slope of V(iin) between -2.5 and +2.5 uA. (13) with "
              f"K = {rin['k'] * 1e6:.1f} uA/V^2 (gm^2 / (4 ID) of the loop NMOS and PMOS, {rin['k_n'] * 1e6:.1f} and "
              f"{rin['k_p'] * 1e6:.1f} uA/V^2) and IB = {rin['ib'] * 1e6:.3f} uA from the operating point gives "
              f"{rin['predicted']:.0f} ohm. The ratio is {rin['ratio']:.3f}, and the proof passes when it lies within "
              f"{rin['band'][0]} to {rin['band'][1]}. The loop NMOS has its body on the bias pair's source, so its body "
              "transconductance lowers the measured value.", ""]
    return lines


def render(record, command):
    lines = [f"<!-- Generated by {command}; do not edit. -->", "",
             "# Analysis of the squaring loop and the multiplier", "",
             "This note recomputes sections II and III of \"A New Current Mode High Speed Four Quadrant CMOS Analog "
             "Multiplier\" in sympy (jalquad/analysis/hand.py) and holds an independent numpy model "
             "(jalquad/analysis/model.py) against the extracted squaring loop. Equation numbers are the paper's. Each "
             "result is derived from the equations before it, and the paper's printed form stands beside it for "
             "comparison only.", ""]
    lines += derivations() + threshold() + transconductance() + merit() + residuals(record)
    return "\n".join(lines)


def read_record(path):
    try:
        record = json.loads(Path(path).read_text())
    except FileNotFoundError:
        raise ValueError(f"{path} is missing: run python -m jalquad.analysis.proof sqloop first") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{path} is unreadable ({error})") from None
    needed = {"command", "made", "ngspice", "netlist", "netlist_sha256", "corner", "vdd", "temp", "output_level",
              "points", "ib_own", "largest", "largest_own", "rin"}
    if not isinstance(record, dict) or (missing := needed - set(record)):
        raise ValueError(f"{path} lacks {', '.join(sorted(missing)) if isinstance(record, dict) else 'every field'}")
    if not record["points"]:
        raise ValueError(f"{path} holds no points")
    return record


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jalquad.analysis.document")
    parser.add_argument("record", type=Path)
    parser.add_argument("--out", type=Path, required=True)
    options = parser.parse_args(argv)
    command = "python -m jalquad.analysis.document " + " ".join(argv if argv is not None else sys.argv[1:])
    try:
        text = render(read_record(options.record), command)
    except ValueError as error:
        print(f"document: {error}", file=sys.stderr)
        return 1
    options.out.parent.mkdir(parents=True, exist_ok=True)
    options.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
