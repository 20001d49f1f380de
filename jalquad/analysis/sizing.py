"""The sizing study of mul4q on each kit: every study's simulations, gathered into one run, and doc/sizing_KIT.md from
them.

Each section's study is a module of its own; this one runs them all, keeps their results for --reuse, and writes the
document in their order.
"""

import argparse
import datetime
import hashlib
import pickle
import sys
from pathlib import Path

from .. import kit as kits
from ..blocks import sizes
from . import bias, ngspice, rows
from .area import area_section
from .bound_table import bound_data, bound_section
from .candidates import (candidates_data, candidates_section, comparison_section, layout_shift, read_record, read_values,
                         row_limits, same_layout, whole_run)
from .compliance import compliance, compliance_section
from .copy_trim import trim_section, untrimmed_gains
from .devices import device_section, device_tables, mismatch_check, mismatch_slopes, other_mismatch
from .distortion import distortion_data, distortion_section, static_thd
from .input_resistance import input_resistance
from .mismatch import (gain_section, monte_carlo, offset_section, path_b_check, path_b_currents, path_b_section,
                       sensitivities, shares)
from .mismatch_bandwidth import trade_off, trade_off_section
from .path_a import path_a_section
from .poles import no_wiring_section, node_poles, path_bandwidths, pole_section, wiring, wiring_section
from .predicted_rows import predicted_section
from .saturation import headroom_section
from .study import StudyError, heading, operating_points, row, table
from .supply import supply, supply_section

# the kits whose study adds the extracted layout's wiring to its poles and sets the layout's whole run beside the
# schematic; elsewhere the study takes the schematic alone
LAID_OUT = ("sky130",)

# each kit's runs by default: the study's own, and the signoff runs that its last section reads
DEFAULTS = {
    "sky130": {"root": "build/sizing", "redesign_run": "build/signoff/mul4q_sky130.schematic",
               "layout_run": "build/signoff/mul4q_sky130", "first": "doc/first_layout_sky130.toml"},
    "sg13g2": {"root": "build/sizing/sg13g2", "redesign_run": "build/signoff/mul4q_sg13g2.schematic",
               "layout_run": "build/signoff/mul4q_sky130", "sky130_run": "build/signoff/mul4q_sky130.schematic"},
}


# The form of the saved figures, which a change to what collect keeps must raise, so that --reuse refuses older ones.
SAVED_LAYOUT = 4


def collect(kit, root, workers, extracted=None, shift=None):
    """Every simulation of the study, into one mapping. shift is the layout's shift that the THD step takes."""
    design = table(kit.name)
    laid_out = kit.name in LAID_OUT
    capacitors = wiring(extracted) if laid_out else []
    op, instances = operating_points(kit, design, root, workers)
    sens, _ = sensitivities(kit, design, root, workers)
    offsets, gains = monte_carlo(kit, design, root, workers=workers)
    slopes = mismatch_slopes(kit)
    bands = path_bandwidths(kit, design, root, workers=workers)
    found = {
        "made": datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d"), "ngspice": ngspice.version(),
        "root": str(root), "design": design, "first": sizes.FIRST[kit.name], "slopes": slopes,
        "others": other_mismatch(kit), "measured": mismatch_check(kit, root, workers=workers),
        "tables": device_tables(kit, root, workers), "op": op, "instances": instances,
        "grid": supply(kit, design, root, workers), "windows": compliance(kit, design, root, workers), "sens": sens,
        "poles": node_poles(kit, design, root, workers), "wiring": capacitors, "bands": bands,
        "offsets": offsets, "gains": gains, "thd": static_thd(kit, design, root, workers),
        "options": trade_off(kit, design, root, workers), "rin": input_resistance(kit, design, root, workers),
        "bias": bias.section(kit, Path(root) / "bias", workers) if laid_out else bias_reference(kit),
        "untrimmed": untrimmed_gains(kit, design, root, workers),
        "path_b": path_b_check(kit, design, path_b_currents(op["tt"]["devices"]), root, workers=workers),
        "candidates": candidates_data(kit, root, workers, shift),
        "bound": bound_data(kit, design, op, instances, sens, slopes, min(bands["tt"])),
        "distortion": distortion_data(kit, design, root, workers, op),
    }
    if laid_out:
        found["extracted"] = f"{extracted} (sha256 {hashlib.sha256(Path(extracted).read_bytes()).hexdigest()[:12]})"
        found["poles_wired"] = node_poles(kit, design, root, workers, capacitors)
    else:
        found["mismatch_run"] = rows.mismatch_run(kit, design, root, workers)
    found["layout"] = SAVED_LAYOUT
    return found


def report(kit, data, command, runs):
    corners = [corner.name for corner in kit.corners]
    design, op, instances = data["design"], data["op"], data["instances"]
    laid_out = kit.name in LAID_OUT
    offset_shares, gain_shares = {}, {}
    for corner in corners:
        offset_shares[corner], gain_shares[corner] = shares(data["sens"][corner], instances, data["slopes"])
    lines = [f"<!-- Generated by {command}; do not edit. -->", "", f"# Sizing study of mul4q on {kit.name.upper()}", ""]
    lines += design_section(design) if laid_out else kit_design_section(kit, design)
    lines += [f"These figures come from one run of the study on {data['made']} with {data['ngspice']}, whose runs are under "
              f"{data['root']}.", ""]
    lines += device_section(kit, data["slopes"], data["measured"], data["tables"], design, data.get("others"), data["root"])
    if not laid_out:
        lines += operating_section(op, corners)
    lines += data["bias"]
    lines += trim_section(data["untrimmed"], design)
    lines += headroom_section(kit, op, data["tables"], design, corners)
    lines += compliance_section(data["windows"], corners, kit)
    lines += supply_section(data["grid"], corners)
    lines += offset_section(op, offset_shares, data["offsets"], corners)
    lines += gain_section(op, gain_shares, data["gains"], corners)
    lines += path_b_section(data["path_b"], path_b_currents(op["tt"]["devices"]), offset_shares["tt"], gain_shares["tt"])
    lines += pole_section(op, data["poles"], data["bands"], corners, kit.name)
    if laid_out:
        lines += wiring_section(op, data["wiring"], data["poles"], data["poles_wired"], data["extracted"], corners, kit.name)
    else:
        lines += no_wiring_section(kit.name)
    lines += area_section(kit, instances, design)
    lines += path_a_section(data, corners)
    lines += trade_off_section(data, offset_shares, data.get("first", sizes.FIRST[kit.name]))
    lines += distortion_section(data["distortion"], corners)
    lines += predicted_section(kit, data, offset_shares, gain_shares, corners)
    lines += bound_section(data["bound"])
    lines += candidates_section(data["candidates"], kit.name)
    if laid_out:
        lines += comparison_section(runs["redesign_run"], runs["layout_run"], runs["first"])
    else:
        first = {"run": str(runs["redesign_run"]), "made_by": f"make schematic KIT={kit.name}"}
        lines += rows.rows_section(kit.name, corners, first, data["mismatch_run"])
        lines += rows.beside_section(kit.name, first, data["mismatch_run"], runs["sky130_run"], runs["layout_run"])
    return "\n".join(lines) + "\n"


def design_section(design):
    lines = ["## Design", "",
             "The study sizes the redesign of mul4q, as a schematic that jalquad/analysis/schematic.py writes from the "
             "MUL4Q entry of jalquad/blocks/sizes.py. The block is built from that entry, and CI signs off its layout. The "
             "first design is the FIRST entry there. Its layout no longer exists, and its figures after extraction come "
             "from a record of its last whole run. The Redesign attempts "
             "section shows how the one led to the other, under the design order of "
             "the plan's section Speed-accuracy bound: the nominal rows first, the offset next and the gain over mismatch "
             "last. The bias pair is fed from the bottom (decision 1): its NMOS has gate and drain on "
             "vdd, so GN is vdd, and a leg of the iref mirror sinks IB at GP. Every pair is built from one unit pair: "
             f"{design['pair_units']} units in the bias pair, {design['loop_units']} in L1 and L2, {design['loop_units'] // 2} in L3 "
             f"and L4 and {design['conveyor_units']} in each conveyor. L1 and L2 therefore run at "
             f"{design['loop_units'] / design['pair_units']:g} of IB, and the copies scale the inputs by "
             f"{design['input_scale']:g} times the trim, so that the product keeps its gain (decision 3). Path A is direct "
             "(decision 2). Path B is an NMOS "
             "mirror at twice its input, whose input device's drain is held at iout's voltage through a cascode gated "
             "from a replica on iout. Every figure below is from ngspice on this schematic, without wiring, with the "
             "kit's models, iref at 10 uA and iout held at 0.30 V.", ""]
    return lines + units_table(design)


def units_table(design):
    lines = heading(["part", "device", "W (um)", "L (um)", "units"])
    loops = f"{design['loop_units']} a full loop, {design['loop_units'] // 2} a half loop"
    counts = {"loop_n": loops, "loop_p": loops,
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


def kit_design_section(kit, design):
    """The Design section on a kit where mul4q is built on its schematic alone."""
    name = kit.name.upper()
    nmos, pmos = kit.device("nmos").name, kit.device("pmos").name
    ratio = design["input_scale"] * design["trim"]
    copies = ("at ratio 1, without trim fingers" if ratio == 1 else
              f"at {ratio:g} of ratio 1, through {design.get('trim_fingers', 2)} trim fingers beside each diode")
    lines = ["## Design", "",
             f"The study sizes mul4q on {name}, as a schematic that jalquad/analysis/schematic.py writes from the MUL4Q "
             f"entry of jalquad/blocks/sizes.py for {kit.name}. The block is built from that entry, and this study judges "
             "it on its schematic alone. The first sizes are the FIRST entry there for "
             f"{kit.name}. The Sizing attempts section starts from the one and ends beside the other, under the design "
             "order of the plan's section Speed-accuracy bound: the nominal rows first, the offset next and the gain over "
             "mismatch last.", "",
             f"The structure is the SKY130 redesign's, built from {nmos} and {pmos} at VDD = {kit.vdd:g} V. The bias pair "
             "is fed from the bottom (decision 1): its NMOS has gate and drain on vdd, and a leg of the iref mirror sinks "
             f"IB at gp. Every pair is built from one unit pair: {design['pair_units']} units in the bias pair, "
             f"{design['loop_units']} in L1 and L2, {design['loop_units'] // 2} in L3 and L4 and {design['conveyor_units']} "
             f"in each conveyor, so that L1 and L2 run at {design['loop_units'] / design['pair_units']:g} of IB. The loops' "
             "NMOS have the substrate, vss, for their bodies, and each PMOS sits in an n-well tied to its source. The copies "
             f"scale the inputs by {design['input_scale']:g}, {copies}. Path A is direct (decision 2). Path B is an NMOS "
             "mirror at twice its input, whose input device's drain is held at iout's voltage through a cascode gated from "
             "a replica on iout. Every figure below is from ngspice on this schematic, without wiring, with the kit's "
             f"models, iref at 10 uA and iout held at {kit.output_level:.2f} V.", ""]
    lines += units_table(design)
    lines += ["The locked corners:", ""]
    lines += heading(["corner", "process", "VDD (V)", "temperature (C)"])
    lines += [row([corner.name, corner.process, f"{corner.vdd:g}", f"{corner.temp:g}"]) for corner in kit.corners]
    return lines + [""]


def operating_section(op, corners):
    """The cell's operating point at zero input at every corner."""
    lines = ["## Operating point", "",
             "The cell at Ix = Iy = 0 at every corner: the bias pair's nodes gp and s, the current of L3 and L4 into path B, "
             "the supply current and Iout.", ""]
    lines += heading(["corner", "V(gp) (V)", "V(s) (V)", "path B input (uA)", "supply (uA)", "Iout(0, 0) (uA)"])
    for corner in corners:
        point = op[corner]
        lines.append(row([corner, f"{point['vgp'][0]:.3f}", f"{point['vs'][0]:.3f}",
                          f"{path_b_currents(point['devices'])[0] * 1e6:.2f}", f"{point['idd'][0] * 1e6:.1f}",
                          f"{point['iout'][0] * 1e6:+.3f}"]))
    return lines + [""]


def bias_reference(kit):
    """Decision 1 on a kit whose bias direction has a study of its own."""
    loop, design = sizes.SQLOOP[kit.name], table(kit.name)
    pair = design["pair_units"]
    same = all(abs(pair * design[key][1] - loop[width]) < 1e-12 and abs(design[key][2] - loop[length]) < 1e-12
               for key, width, length in (("loop_n", "wn", "ln"), ("loop_p", "wp", "lp")))
    text = [f"mul4q takes sqloop's bias direction on {kit.name.upper()}: fed from the bottom, with the pair's NMOS on vdd "
            "and a leg of the iref mirror sinking IB at gp. The Bias direction study of sqloop on "
            f"{kit.name.upper()} weighs this against the top-fed variants in its section Decision."]
    if same:
        text.append(f"mul4q's bias pair of {pair} units has the W and L of sqloop's pair, so that study holds for it.")
    return ["## Decision 1: bias direction", "", " ".join(text), ""]


def resolved(options):
    """The options with each run the kit takes by default filled in, and those it does not take refused."""
    defaults = DEFAULTS.get(options.kit)
    if defaults is None:
        raise StudyError(f"the sizing study has no runs for {options.kit}; it has them for {', '.join(sorted(DEFAULTS))}")
    for name in ("root", "redesign_run", "layout_run", "first", "sky130_run"):
        value = getattr(options, name)
        if value is None and name in defaults:
            setattr(options, name, Path(defaults[name]))
        elif value is not None and name not in defaults:
            raise StudyError(f"--{name.replace('_', '-')} is no run of the study on {options.kit}")
    if options.out is None:
        options.out = Path(f"doc/sizing_{options.kit}.md")
    return options


def check_runs(kit, options):
    """The runs that the document alone reads, so that a missing one is found before the study simulates."""
    made_by = {"redesign_run": f"make schematic KIT={kit.name}", "sky130_run": "make schematic KIT=sky130",
               "layout_run": "make signoff BLOCK=mul4q KIT=sky130"}
    for name, netlist in (("redesign_run", "schematic"), ("sky130_run", "schematic"), ("layout_run", "layout")):
        run = getattr(options, name)
        if run is None:
            continue
        try:
            read_values(run / "spec", netlist)
            if netlist == "layout":
                whole_run(run)
            if name == "redesign_run" and kit.name not in LAID_OUT:
                rows.check_netlist(run, kit, table(kit.name), made_by[name])
        except StudyError as error:
            raise StudyError(f"{error}; run `{made_by[name]}` first") from None
    if options.first is not None:
        read_record(options.first, row_limits())


def shift_of(kit, options):
    """The layout's shift that the THD step takes, from the schematic run and the whole run, both of the present sizes."""
    try:
        rows.check_netlist(options.redesign_run, kit, table(kit.name), f"make schematic KIT={kit.name}")
        same_layout(options.layout_run)
    except StudyError as error:
        raise StudyError(f"the THD step's shift: {error}") from None
    return layout_shift(options.redesign_run, options.layout_run)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jalquad.analysis.sizing")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--root", type=Path, help="folder for the runs (default build/sizing, build/sizing/KIT off SKY130)")
    parser.add_argument("--out", type=Path, help="the document (default doc/sizing_KIT.md)")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--extracted", type=Path, default=Path("build/extracted/mul4q.spice"),
                        help="the extracted netlist of mul4q on a kit where it is laid out, whose wiring the pole section adds")
    parser.add_argument("--reuse", action="store_true", help="render from the last run's simulations under --root")
    parser.add_argument("--redesign-run", type=Path, help="the kit's sizes on their schematic, which make schematic leaves")
    parser.add_argument("--layout-run", type=Path,
                        help="the SKY130 redesign's latest whole run on its layout, which make signoff BLOCK=mul4q leaves")
    parser.add_argument("--first", type=Path,
                        help="on SKY130, the record of the first layout's worst figure of every row after extraction")
    parser.add_argument("--sky130-run", type=Path,
                        help="off SKY130, the SKY130 redesign on its schematic, which make schematic KIT=sky130 leaves")
    options = parser.parse_args(argv)
    try:
        kit = kits.load(options.kit)
        options = resolved(options)
        saved = options.root / "study.pickle"
        check_runs(kit, options)
        if options.reuse:
            if not saved.is_file():
                raise StudyError(f"{saved} is missing: run the study without --reuse first")
            data = pickle.loads(saved.read_bytes())
            if not isinstance(data, dict) or data.get("layout") != SAVED_LAYOUT:
                raise StudyError(f"{saved} was saved by an earlier form of the study, whose figures this one cannot render: "
                                 "run the study without --reuse")
        else:
            options.root.mkdir(parents=True, exist_ok=True)
            shift = shift_of(kit, options) if kit.name in LAID_OUT else None
            data = collect(kit, options.root, options.workers, options.extracted, shift)
            saved.write_bytes(pickle.dumps(data))
        runs = {name: getattr(options, name) for name in ("redesign_run", "layout_run", "first", "sky130_run")}
        text = report(kit, data, "python -m jalquad.analysis.sizing " + " ".join(argv if argv is not None else sys.argv[1:]),
                      runs)
    except (StudyError, ngspice.SimulationError, ValueError, RuntimeError) as error:
        print(f"sizing: {error}", file=sys.stderr)
        return 1
    options.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
