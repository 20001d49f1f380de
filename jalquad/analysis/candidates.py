"""The redesign's attempts at the nominal rows: each candidate's schematic through signoff sim at every corner, and the
study's pick of the one that meets the most rows."""

import csv
import dataclasses
import functools
import hashlib
import json
import math
import re
import subprocess
import tomllib
from pathlib import Path

from .. import configuration
from .. import kit as kits
from ..blocks import sizes
from ..datasheet import identity
from . import devices, mismatch, ngspice, schematic
from .study import StudyError, heading, row

CONFIGS = {"sky130": "signoff/mul4q_sky130.toml", "sg13g2": "signoff/mul4q_sg13g2.toml"}
CONFIG = CONFIGS["sky130"]
BENCHES = ("dc", "ac", "thd")
NOMINAL = ("gain", "thd", "bandwidth", "supply_current")
POINTS = ("+10, +10", "+10, -10", "-10, +10", "-10, -10")
BANDWIDTHS = ("bw_x_pos_mhz", "bw_x_neg_mhz", "bw_y_pos_mhz", "bw_y_neg_mhz", "bw_x_product_mhz", "bw_y_product_mhz")
FIGURE = re.compile(r"^(\w+) = (\S+)\s*$", re.M)

# A nominal row is met with margin where its figure keeps a tenth of the limit from a one-sided limit, or a tenth of
# the window's width from each side of a two-sided one (0.84 to 1.16 for the gain row).
MARGIN = 0.1


@dataclasses.dataclass(frozen=True)
class Candidate:
    name: str
    lever: str
    changes: dict


@dataclasses.dataclass(frozen=True)
class Step:
    """A step of the design order after the nominal rows: attempts on top of the pick before it, each judged by its
    figure at tt from the shares, offset or gain, among those that keep the nominal rows."""
    figure: str
    title: str
    levers: str
    attempts: tuple


def unit_loops(length, ratio, nmos_width=None):
    """The loop unit at L = length with the first design's NMOS W/L unless given, and the PMOS ratio times as wide."""
    width = nmos_width or round(1e-6 / 2.8e-6 * length, 8)
    return {"loop_n": ("nmos", width, length), "loop_p": ("pmos", round(width * ratio, 8), length)}


FULL_BIAS = {"loop_units": 4, "input_scale": 1.0, "trim": 0.95}
SHORT_COPIES = {"copy_p": ("pmos", 2.5e-6, 0.5e-6), "copy_n": ("nmos", 1.5e-6, 0.5e-6)}
SHORT_PATH_B = {"path_b": ("nmos", 3e-6, 0.5e-6), "cascode": ("nmos", 2e-6, 0.35e-6)}

# the attempts in the order they were made, each as its changes to the first design
CANDIDATES = (
    Candidate("first design", "the first layout's sizes", {}),
    Candidate("short loops", "loop unit at L 1.8 um, PMOS 7.2 times the NMOS width", unit_loops(1.8e-6, 7.2)),
    Candidate("short copies and path B", "as short loops, with copies at L 0.5 um and path B at L 0.5 um",
              {**unit_loops(1.8e-6, 7.2), **SHORT_COPIES, **SHORT_PATH_B}),
    Candidate("loops at IB", "as short copies and path B, with L1 and L2 at IB and the inputs unscaled",
              {**unit_loops(1.8e-6, 7.2), **SHORT_COPIES, **SHORT_PATH_B, **FULL_BIAS}),
    Candidate("narrower PMOS", "as loops at IB, with the PMOS 6.2 times the NMOS width",
              {**unit_loops(1.8e-6, 6.2), **SHORT_COPIES, **SHORT_PATH_B, **FULL_BIAS}),
    Candidate("longer PMOS copies", "as loops at IB, with the PMOS copies at W 3 um, L 0.8 um",
              {**unit_loops(1.8e-6, 7.2), **SHORT_COPIES, **SHORT_PATH_B, **FULL_BIAS, "copy_p": ("pmos", 3e-6, 0.8e-6)}),
    Candidate("long copies", "as loops at IB, with the copies at the first design's L 4 um and plain ratio 1",
              {**unit_loops(1.8e-6, 7.2), **SHORT_PATH_B, **FULL_BIAS, "trim": 1.0}),
    Candidate("conveyors at IB", "as loops at IB, with four units in each conveyor",
              {**unit_loops(1.8e-6, 7.2), **SHORT_COPIES, **SHORT_PATH_B, **FULL_BIAS, "conveyor_units": 4}),
    Candidate("stronger inversion", "as loops at IB, with the loop NMOS at the least width, 0.42 um",
              {**unit_loops(1.8e-6, 7.2, 0.42e-6), **SHORT_COPIES, **SHORT_PATH_B, **FULL_BIAS}),
    Candidate("long loops at IB", "as loops at IB, with the loop unit at L 3 um",
              {**unit_loops(3e-6, 7.2), **SHORT_COPIES, **SHORT_PATH_B, **FULL_BIAS}),
)


# the offset's attempts, each as its changes to the attempt that the nominal rows picked
OFFSET_CANDIDATES = (
    Candidate("as picked", "path B at W 3 um, L 0.5 um, the copies at L 0.5 um", {}),
    Candidate("path B at 1.3 times the area", "path B at W 2 um, L 1 um", {"path_b": ("nmos", 2e-6, 1e-6)}),
    Candidate("path B at 2.7 times the area", "path B at W 4 um, L 1 um", {"path_b": ("nmos", 4e-6, 1e-6)}),
    Candidate("path B at 6 times the area", "path B at W 6 um, L 1.5 um", {"path_b": ("nmos", 6e-6, 1.5e-6)}),
    Candidate("path B and copies larger", "path B at W 4 um, L 1 um, and the copies at L 0.7 um",
              {"path_b": ("nmos", 4e-6, 1e-6), "copy_p": ("pmos", 3.5e-6, 0.7e-6), "copy_n": ("nmos", 2e-6, 0.7e-6)}),
)

LONG_NMOS_COPIES = {"copy_n": ("nmos", 1.5e-6, 2e-6)}

# SG13G2's attempts at the nominal rows from its first sizes, in the order they were made. The first sizes' NMOS copies
# at L 0.5 um skew the gain between (+10, +10) and (-10, -10) uA by their output conductance.
SG13G2_CANDIDATES = (
    Candidate("first sizes", "the NMOS copies at W 1.5 um, L 0.5 um and path B's cascode of 4 units, as on SKY130", {}),
    Candidate("long copies", "the copies at L 1 um", {"copy_p": ("pmos", 2.5e-6, 1e-6), "copy_n": ("nmos", 1.5e-6, 1e-6)}),
    Candidate("long PMOS copies", "the PMOS copies alone at L 2 um", {"copy_p": ("pmos", 2.5e-6, 2e-6)}),
    Candidate("long NMOS copies", "the NMOS copies alone at L 2 um", LONG_NMOS_COPIES),
    Candidate("cascode at 8 units", "as long NMOS copies, with path B's cascode of 8 units",
              {**LONG_NMOS_COPIES, "cascode_units": 8}),
    Candidate("cascode at 16 units", "as long NMOS copies, with path B's cascode of 16 units",
              {**LONG_NMOS_COPIES, "cascode_units": 16}),
    Candidate("narrow NMOS copies", "as cascode at 16 units, with the NMOS copies at W 1 um",
              {"copy_n": ("nmos", 1e-6, 2e-6), "cascode_units": 16}),
)

# SG13G2's offset attempts on top of its nominal pick. Path B's mirror must sink from iout and the conveyors split each
# operand into a PMOS and an NMOS current, so the structure puts no more of its matched ratios on the PMOS than the
# PMOS copies; those are the attempts that lean on the PMOS.
SG13G2_OFFSET = (
    Candidate("as picked", "", {}),
    Candidate("path B at 1.5 times the area", "path B at W 2.4 um, L 1.25 um", {"path_b": ("nmos", 2.4e-6, 1.25e-6)}),
    Candidate("path B at 2.3 times the area", "path B at W 3 um, L 1.5 um", {"path_b": ("nmos", 3e-6, 1.5e-6)}),
    Candidate("path B at 4 times the area", "path B at W 4 um, L 2 um", {"path_b": ("nmos", 4e-6, 2e-6)}),
    Candidate("PMOS copies at 4 times the area", "the PMOS copies at W 5 um, L 1 um", {"copy_p": ("pmos", 5e-6, 1e-6)}),
    Candidate("loops at 2 times the area", "the loop unit at W 0.53 um and 3.18 um, L 1.27 um",
              {"loop_n": ("nmos", 0.53e-6, 1.27e-6), "loop_p": ("pmos", 3.18e-6, 1.27e-6)}),
    Candidate("path B and PMOS copies larger", "path B at W 4 um, L 2 um, and the PMOS copies at W 5 um, L 1 um",
              {"path_b": ("nmos", 4e-6, 2e-6), "copy_p": ("pmos", 5e-6, 1e-6)}),
)

# SG13G2's attempts at the gain over mismatch, last, on top of its offset pick, each area a multiple of the pick's
SG13G2_GAIN = (
    Candidate("as picked", "", {}),
    Candidate("copies at 2 times the area", "each copy at 1.41 times its W and its L", {"copies": 2}),
    Candidate("copies at 4 times the area", "each copy at twice its W and twice its L", {"copies": 4}),
    Candidate("PMOS copies at 4 times the area", "the PMOS copies at twice their W and twice their L", {"copy_p": 4}),
    Candidate("path B and copies at 4 times the area", "path B's mirror and each copy at twice its W and twice its L",
              {"copies": 4, "path_b": 4}),
)

# SKY130's attempts at the THD with fs transistors at 1.71 V and -40 C, on top of its offset pick. A wider loop PMOS
# raises the loops' K mismatch delta, which moves the HD2 of every corner the same way and lowers the gain at (-10, -10)
# uA at every corner.
THD_CANDIDATES = (Candidate("as picked", "", {}),) + tuple(
    Candidate(f"loop PMOS at {width:g} um", f"the loop and conveyor PMOS at W {width:g} um",
              {"loop_p": ("pmos", round(width * 1e-6, 12), 1.8e-6)})
    for width in (3.05, 3.07, 3.1, 3.12, 3.15, 3.2))

# the configuration's row that judges the thd bench at a crossing of the specification's ranges, and its row that holds
# the gain at the one corner where the widening costs it the row
CROSSING = "thd_fs_cold"
HELD = "gain_ss_cold"

# the share of the offset pick's offset by which a later step's attempt may exceed it and still count
OFFSET_ALLOWANCE = 0.1

ATTEMPTS = {
    "sky130": (CANDIDATES, (Step("offset", "Offset within the nominal rows", "by path B's and the copies' area",
                                 OFFSET_CANDIDATES),
                            Step("thd", "THD at the crossing within the nominal rows and the offset",
                                 "by the loop PMOS's width", THD_CANDIDATES))),
    "sg13g2": (SG13G2_CANDIDATES, (
        Step("offset", "Offset within the nominal rows", "by path B's, the PMOS copies' and the loops' area",
             SG13G2_OFFSET),
        Step("gain", "Gain over mismatch within the nominal rows and the offset", "by the copies' and path B's area",
             SG13G2_GAIN))),
}


def attempts(kit_name):
    """The kit's attempts at the nominal rows and its steps after them."""
    if kit_name not in ATTEMPTS or kit_name not in sizes.FIRST:
        raise StudyError(f"mul4q has no first sizes and attempts on {kit_name}; it has them on {', '.join(sorted(ATTEMPTS))}")
    return ATTEMPTS[kit_name]


def scaled_changes(table, changes):
    """An attempt's changes with each multiple of an area, {"copy_p": 4} or {"copies": 4}, as W and L each scaled by its
    square root."""
    found = {}
    for key, value in changes.items():
        if isinstance(value, (int, float)) and key in ("copies", "copy_p", "copy_n", "path_b"):
            for name in (("copy_p", "copy_n") if key == "copies" else (key,)):
                polarity, width, length = table[name]
                factor = math.sqrt(value)
                found[name] = (polarity, round(width * factor, 9), round(length * factor, 9))
        else:
            found[key] = value
    return found


def design(kit_name, candidate, *bases):
    """The sizes of an attempt: its changes to the first sizes, after those of the attempts it builds on, in order. A base
    named by a string is one of the kit's attempts at the nominal rows."""
    nominal, _ = attempts(kit_name)
    table = dict(sizes.FIRST[kit_name])
    for base in (*bases, candidate):
        if isinstance(base, str):
            named = base
            base = next((one for one in nominal if one.name == named), None)
            if base is None:
                raise StudyError(f"{kit_name} has no attempt named {named!r}")
        table.update(scaled_changes(table, base.changes))
    return table


def same_schematic(kit, first, second):
    """Whether two tables of sizes give one schematic."""
    return schematic.multiplier(kit, first)[0] == schematic.multiplier(kit, second)[0]


def simulate(kit, candidate, root, workers=2, bases=()):
    """Write the candidate's schematic under root and run the benches on it at every corner through signoff sim."""
    folder = Path(root) / slug(candidate.name)
    folder.mkdir(parents=True, exist_ok=True)
    text, _ = schematic.multiplier(kit, design(kit.name, candidate, *bases))
    (folder / "mul4q.spice").write_text(text)
    return judge_schematic(folder / "mul4q.spice", folder / "run", workers, config_of(kit.name))


def config_of(kit_name):
    if kit_name not in CONFIGS:
        raise StudyError(f"mul4q has no configuration on {kit_name}; it has them on {', '.join(sorted(CONFIGS))}")
    return CONFIGS[kit_name]


def judge_schematic(netlist, out, workers=2, config=CONFIG, benches=BENCHES, samples=None):
    """signoff sim of the benches on a schematic, whose spec folder it returns. Exit 1 is a missed row; more is a run
    that signoff could not make."""
    command = ["signoff", "sim", config, *benches, "--schematic", "-D", f"schematic={netlist}", "-j", str(workers),
               *(["--samples", str(samples)] if samples is not None else []), "--out", str(out)]
    try:
        done = subprocess.run(command, capture_output=True, text=True)
    except FileNotFoundError:
        raise StudyError("signoff is not on PATH") from None
    (Path(out).parent / f"{Path(out).name}.log").write_text(done.stdout + done.stderr)
    if done.returncode not in (0, 1):
        raise StudyError(f"signoff sim on {netlist} exited {done.returncode}: {(done.stdout + done.stderr).strip()[-400:]}")
    return Path(out) / "spec"


def slug(name):
    return re.sub(r"\W+", "_", name).strip("_")


def bench_figures(spec, bench, corner):
    """Every figure that a bench printed at a corner, in its run's log and its post script's log, by name in order."""
    found = {}
    logs = [Path(spec) / bench / corner / name for name in ("run.log", "post.log")]
    if not logs[0].is_file():
        raise StudyError(f"{logs[0]} is missing")
    for log in logs:
        if not log.is_file():
            continue
        for name, text in FIGURE.findall(log.read_text()):
            try:
                found.setdefault(name, []).append(ngspice.number(text, name, log))
            except ngspice.SimulationError as error:
                raise StudyError(str(error)) from None
    return found


def expect(found, name, count, where):
    try:
        return ngspice.expect(found, name, count)
    except ngspice.SimulationError as error:
        raise StudyError(f"{where}: {error}") from None


def corner_rows(spec, corner):
    """The nominal rows' figures at a corner: the four gain ratios, THD, the least of the six bandwidth conditions and the
    greatest supply current, with Iout(0, 0)."""
    dc = bench_figures(spec, "dc", corner)
    ac = bench_figures(spec, "ac", corner)
    thd = bench_figures(spec, "thd", corner)
    supply = dc.get("idd_ua", [])
    if not supply:
        raise StudyError(f"the dc bench at {corner} printed no idd_ua")
    return {"gain": expect(dc, "gain_ratio", 4, f"the dc bench at {corner}"),
            "thd": expect(thd, "thd_pct", 1, f"the thd bench at {corner}"),
            "bandwidth": min(expect(ac, name, 1, f"the ac bench at {corner}") for name in BANDWIDTHS),
            "supply_current": max(supply), "iout0": expect(dc, "iout0_ua", 1, f"the dc bench at {corner}") * 1e-6}


def worst(figures, config=CONFIG):
    """Each nominal row's worst figure over the corners, with its corner: the gain ratio farthest outside or nearest
    its window, the greatest THD and supply, the least bandwidth."""
    if not figures:
        raise StudyError("no corner was simulated")
    found = {}
    for name in NOMINAL:
        low, high = nominal_limits(config)[name]
        candidates = [(value, corner) for corner, rows in figures.items()
                      for value in (rows[name] if name == "gain" else [rows[name]])]
        found[name] = min(candidates, key=lambda item: room(item[0], low, high))
    return found


@functools.cache
def nominal_limits(config=CONFIG):
    """The locked limits of the nominal rows, (least, greatest) with None where there is none."""
    limits = row_limits(config)
    if missing := [name for name in NOMINAL if name not in limits]:
        raise StudyError(f"{config} has no row {', '.join(missing)}")
    return {name: limits[name][:2] for name in NOMINAL}


def room(value, low, high):
    """The distance of a figure to its nearest limit, in units of the margin's scale, negative outside."""
    if low is not None and high is not None:
        return min(value - low, high - value) / (high - low)
    if low is not None:
        return (value - low) / low
    return (high - value) / high


def status(name, value, config=CONFIG):
    low, high = nominal_limits(config)[name]
    distance = room(value, low, high)
    if distance < 0:
        return "missed"
    return "met with margin" if distance >= MARGIN - 1e-12 else "met"


def score(judged, config=CONFIG):
    """The key by which candidates rank: rows met, then rows met with margin, then the rooms from the worst row's up.

    The rooms are rounded to a thousandth of their scale, so that a row which the attempts do not move, such as a
    supply that differs in its fifth figure, passes the choice on to the next worst row."""
    statuses = [status(name, value, config) for name, (value, _) in judged.items()]
    rooms = sorted(round(room(value, *nominal_limits(config)[name]), 3) for name, (value, _) in judged.items())
    return (sum(state != "missed" for state in statuses), sum(state == "met with margin" for state in statuses), tuple(rooms))


def pick(results, config=CONFIG):
    """The candidate whose worst figures score best, as (name, judged rows)."""
    if not results:
        raise StudyError("no candidate was judged")
    return max(results.items(), key=lambda item: score(item[1], config))


def tt_shares(kit, design, iout0, root, workers=2):
    """The offset, |Iout(0, 0)| + 3 sigma, and the worst point's 3 sigma of the gain ratio at tt from the study's shares,
    with each group's sigma of the offset and of the gain ratio at that point."""
    sens, instances = mismatch.sensitivities(kit, design, root, workers, corners=[kit.corner("tt")])
    offset, gain = mismatch.shares(sens["tt"], instances, devices.mismatch_slopes(kit))
    spreads = [3 * math.sqrt(sum(values[index] ** 2 for values in gain.values())) for index in range(len(POINTS))]
    point = max(range(len(POINTS)), key=lambda index: spreads[index])
    return {"offset": abs(iout0) + 3 * mismatch.total(offset), "offset_groups": offset, "spread": spreads[point],
            "point": point, "gain_groups": {group: values[point] for group, values in gain.items()}}


def keeps(judged, reference, config=CONFIG):
    """Whether an attempt meets every nominal row that the reference meets, with the margin where the reference has it."""
    order = ("missed", "met", "met with margin")
    return all(order.index(status(name, judged[name][0], config)) >= order.index(status(name, reference[name][0], config))
               for name in NOMINAL)


def pick_offset(results, offsets, reference, config=CONFIG):
    """The attempt with the least offset among those that keep the reference's nominal rows."""
    kept = [name for name in results if keeps(results[name], reference, config)]
    if not kept:
        raise StudyError("no attempt keeps the nominal rows that the nominal pick meets")
    return min(kept, key=lambda name: offsets[name])


def kept_within(results, figures, reference, offset, allowance, config=CONFIG):
    """The attempts that keep the reference's nominal rows and an offset no more than the share allowance over offset,
    figures being each attempt's tt_shares."""
    kept = [name for name in results if keeps(results[name], reference, config)
            and figures[name]["offset"] <= offset * (1 + allowance)]
    if not kept:
        raise StudyError("no attempt keeps the nominal rows and the offset that the offset pick reaches")
    return kept


def pick_gain(results, figures, reference, offset, config=CONFIG):
    """The attempt with the least gain spread among those that keep the reference's nominal rows and an offset within
    offset, figures being each attempt's tt_shares."""
    kept = kept_within(results, figures, reference, offset, 1e-9, config)
    return min(kept, key=lambda name: figures[name]["spread"])


def values_of(spec, name, netlist=None):
    """Every value of one row in a run's spec folder, taken on netlist where it is given."""
    found = [value for row_name, _, value in read_values(spec, netlist) if row_name == name]
    if not found:
        raise StudyError(f"{Path(spec) / 'values.csv'} holds no value of the row {name}")
    return found


def crossing_thd(spec):
    """The THD that a run's crossing row took, the greatest where it took more than one."""
    return max(values_of(spec, CROSSING))


def held_corner(config=CONFIG):
    """The one corner of the configuration's row HELD."""
    found = [spec for spec in configuration.read(config).get("spec", []) if spec.get("name") == HELD]
    if not found:
        raise StudyError(f"{config} has no row {HELD}")
    corners = found[0].get("corners", [])
    if len(corners) != 1:
        raise StudyError(f"the row {HELD} of {config} holds {len(corners)} corners, and the THD step takes one")
    return corners[0]


def layout_shift(redesign_run, layout_run, config=CONFIG):
    """For CROSSING and HELD, the whole run's least and greatest value of the row less the schematic run's, at the sizes
    that both runs take."""
    found = {}
    for name in (CROSSING, HELD):
        schematic = values_of(Path(redesign_run) / "spec", name, "schematic")
        layout = values_of(Path(layout_run) / "spec", name, "layout")
        found[name] = (min(layout) - min(schematic), max(layout) - max(schematic))
    return found


def thd_room(crossing, held, shift, config=CONFIG):
    """The room that an attempt leaves on the worse of the rows CROSSING and HELD, each value moved by the layout's
    shift of its row: the least by the least value's shift, the greatest by the greatest's."""
    limits = row_limits(config)
    rooms = []
    for name, values in ((CROSSING, [crossing]), (HELD, held)):
        if name not in limits:
            raise StudyError(f"{config} has no row {name}")
        if name not in shift:
            raise StudyError(f"the layout's shift has no row {name}")
        low, high, _ = limits[name]
        least, greatest = shift[name]
        rooms += [room(min(values) + least, low, high), room(max(values) + greatest, low, high)]
    return min(rooms)


def pick_thd(results, figures, crossing, held, shift, reference, offset, config=CONFIG):
    """The attempt with the most room on the worse of its THD at the crossing and its gain at the held corner after the
    layout's shift, among those that keep the reference's nominal rows and an offset within the allowance over offset."""
    kept = kept_within(results, figures, reference, offset, OFFSET_ALLOWANCE, config)
    return max(kept, key=lambda name: thd_room(crossing[name], held[name], shift, config))


def step_pick(step, found, reference, offset, config=CONFIG):
    """The attempt that a step picks from its results."""
    if step.figure == "offset":
        return pick_offset(found["results"], {name: one["offset"] for name, one in found["shares"].items()}, reference, config)
    if step.figure == "thd":
        return pick_thd(found["results"], found["shares"], found["crossing"], found["held"], found["shift"], reference,
                        offset, config)
    return pick_gain(found["results"], found["shares"], reference, offset, config)


def candidates_data(kit, root, workers=2, shift=None):
    """Every attempt's figures and each step's pick. shift is the layout's shift of layout_shift, which a THD step needs."""
    nominal, steps = attempts(kit.name)
    config = config_of(kit.name)
    if shift is None and any(step.figure == "thd" for step in steps):
        raise StudyError(f"the THD step of mul4q on {kit.name} needs the layout's shift of the rows {CROSSING} and {HELD}")
    results, figures = {}, {}
    for candidate in nominal:
        spec = simulate(kit, candidate, Path(root) / "candidates", workers)
        figures[candidate.name] = {corner.name: corner_rows(spec, corner.name) for corner in kit.corners}
        results[candidate.name] = worst(figures[candidate.name], config)
    chosen, _ = pick(results, config)
    bases, offset, found = [chosen], None, {}
    for step in steps:
        one = {"results": {}, "figures": {}, "shares": {}, "crossing": {}, "held": {}, "shift": shift}
        for candidate in step.attempts:
            folder = Path(root) / step.figure / slug(candidate.name)
            spec = simulate(kit, candidate, Path(root) / step.figure, workers, bases)
            one["figures"][candidate.name] = {corner.name: corner_rows(spec, corner.name) for corner in kit.corners}
            if step.figure == "thd":
                one["crossing"][candidate.name] = crossing_thd(spec)
                one["held"][candidate.name] = one["figures"][candidate.name][held_corner(config)]["gain"]
            one["results"][candidate.name] = worst(one["figures"][candidate.name], config)
            one["shares"][candidate.name] = tt_shares(kit, design(kit.name, candidate, *bases),
                                                      one["figures"][candidate.name]["tt"]["iout0"], folder, workers)
        one["picked"] = step_pick(step, one, results[chosen], offset, config)
        picked = next(candidate for candidate in step.attempts if candidate.name == one["picked"])
        offset = one["shares"][picked.name]["offset"]
        bases.append(picked)
        found[step.figure] = one
    return {"kit": kit.name, "results": results, "figures": figures, "chosen": chosen, "steps": found}


def picks(kit_name, data):
    """The nominal pick and each step's pick after it, in order."""
    _, steps = attempts(kit_name)
    found = [data["chosen"]]
    for step in steps:
        picked = data["steps"][step.figure]["picked"]
        found.append(next(candidate for candidate in step.attempts if candidate.name == picked))
    return found


def shown(name, value):
    return f"{value:.3f}" if name == "gain" else f"{value:.2f}" if name == "thd" else f"{value:.1f}"


def candidates_section(data, kit_name="sky130"):
    results, figures, chosen = data["results"], data["figures"], data["chosen"]
    nominal, steps = attempts(kit_name)
    config = config_of(kit_name)
    first = "first design" if kit_name == "sky130" else "first sizes"
    lines = ["## Redesign attempts" if kit_name == "sky130" else "## Sizing attempts", "",
             f"Each attempt changes the {first} at one lever and is simulated on its schematic through signoff sim with "
             "the dc, ac and thd benches at every locked corner. A row is met with margin where its figure keeps a tenth "
             "of a one-sided limit, or a tenth of the window's width from each side of the gain row. The study picks the "
             "attempt that meets the most nominal rows, then the most with margin, then the one whose worst row has the "
             "most room, and the next worst row where those are equal to a thousandth of their scale.", ""]
    lines += heading(["attempt", "change", "gain, least and greatest", "THD (%)", "bandwidth (MHz)", "supply (uA)",
                      "rows met"])
    for candidate in nominal:
        judged = results[candidate.name]
        gains = [value for rows in figures[candidate.name].values() for value in rows["gain"]]
        met, margin, _ = score(judged, config)
        lines.append(row([candidate.name, candidate.lever, f"{min(gains):.3f} to {max(gains):.3f}",
                          *(f"{shown(name, judged[name][0])} at {judged[name][1]}" for name in NOMINAL[1:]),
                          f"{met} of {len(NOMINAL)}, {margin} with margin"]))
    judged = results[chosen]
    missed = [name for name in NOMINAL if status(name, judged[name][0], config) == "missed"]
    short = [name for name in NOMINAL if status(name, judged[name][0], config) == "met"]
    lines += ["", f"The nominal rows pick {chosen}. "
              + (f"It misses {', '.join(missed)}" if missed else "It meets every nominal row")
              + (f", and meets {', '.join(short)} without the margin." if short else ".")]
    lines += ["", f"The gain ratio of {chosen} at each point and corner:", ""]
    lines += heading(["corner", *POINTS])
    for corner, rows in figures[chosen].items():
        lines.append(row([corner, *(f"{value:.3f}" for value in rows["gain"])]))
    chain = picks(kit_name, data)
    for index, step in enumerate(steps):
        lines += step_lines(data, step, chain[:index + 1], kit_name, index == len(steps) - 1, chain)
    return lines + [""]


def sized_parts(table):
    """The parts that the steps after the nominal rows size, in words."""
    def part(key):
        _, width, length = table[key]
        return f"W {width * 1e6:g} um, L {length * 1e6:g} um"
    _, nmos, length = table["loop_n"]
    return (f"path B at {part('path_b')}, the PMOS copies at {part('copy_p')}, the NMOS copies at {part('copy_n')}, the "
            f"loop unit at W {nmos * 1e6:g} um and {table['loop_p'][1] * 1e6:g} um, L {length * 1e6:g} um")


def step_lines(data, step, bases, kit_name, last, chain):
    """A step's attempts on top of the pick before it, and its own pick, with whether sizes.py carries the picks of
    chain, every step's, that it ends."""
    found = data["steps"][step.figure]
    results, shares, picked = found["results"], found["shares"], found["picked"]
    reference = data["results"][data["chosen"]]
    config = config_of(kit_name)
    before = bases[-1] if isinstance(bases[-1], str) else bases[-1].name
    keeping = ("An attempt counts only where it keeps every nominal row that the nominal pick meets, with the margin where "
               "the pick has it")
    if step.figure == "gain":
        text = (f"The gain over mismatch is sized last, on top of {before}, {step.levers}. Each attempt is judged on the "
                "nominal rows and the offset as above, and by the worst point's 3 sigma of the gain ratio at tt from the "
                f"shares of the Gain over mismatch section's method. {keeping}, and keeps the offset within that of the "
                "offset's pick.")
        least = "the least gain spread of the attempts that keep the nominal rows and the offset"
    elif step.figure == "thd":
        corner = held_corner(config)
        moved = "; ".join(f"{name} {found['shift'][name][0]:+.3f} at its least and {found['shift'][name][1]:+.3f} at its "
                          "greatest" for name in (CROSSING, HELD))
        text = (f"The THD at the crossing of the configuration's row {CROSSING} is sized last, on top of {before}, "
                f"{step.levers}, which trades it against the gain at {corner} that the row {HELD} holds. Each attempt is "
                "judged on the nominal rows and the offset as above, and by the room that it leaves on the worse of those "
                "two rows once each value is moved by the layout's shift. The shift of a row is the least and the "
                "greatest value of the latest whole run less those of the redesign on its schematic "
                f"({moved}). {keeping}, and keeps the offset within {OFFSET_ALLOWANCE:.0%} over that of the offset's pick.")
        least = (f"the most room on the worse of {CROSSING} and {HELD} after the layout's shift, of the attempts that keep "
                 "the nominal rows and the offset")
    else:
        text = (f"The offset is sized next, on top of {before}, {step.levers}. Each attempt is judged on the "
                "nominal rows as above and by |Iout(0, 0)| + 3 sigma at tt from the shares of the Offset section's method. "
                f"{keeping}.")
        least = "the least offset of the attempts that keep the nominal rows"
    lines = ["", f"### {step.title}", "", text, ""]
    columns = ["attempt", "change", "bandwidth (MHz)", "THD (%)"]
    if step.figure == "thd":
        columns += ["THD at the crossing (%)", f"gain at {held_corner(config)}", "room after the shift"]
    columns += ["keeps the nominal rows", "offset at tt (uA)"]
    columns += ["gain 3 sigma at tt", "largest share"] if step.figure == "gain" else ["largest share (uA)"]
    lines += heading(columns)
    start = design(kit_name, bases[-1], *bases[:-1])
    for candidate in step.attempts:
        judged = results[candidate.name]
        one = shares[candidate.name]
        cells = [candidate.name, candidate.lever or sized_parts(start),
                 f"{judged['bandwidth'][0]:.1f} at {judged['bandwidth'][1]}", f"{judged['thd'][0]:.2f} at {judged['thd'][1]}"]
        if step.figure == "thd":
            held = found["held"][candidate.name]
            cells += [f"{found['crossing'][candidate.name]:.2f}", f"{min(held):.3f} to {max(held):.3f}",
                      f"{thd_room(found['crossing'][candidate.name], held, found['shift'], config):+.4f}"]
        cells += ["yes" if keeps(judged, reference, config) else "no", f"{one['offset'] * 1e6:.2f}"]
        if step.figure == "gain":
            largest = max(one["gain_groups"], key=one["gain_groups"].get)
            cells += [f"{one['spread']:.3f} at {POINTS[one['point']]}", f"{largest}, {one['gain_groups'][largest]:.4f}"]
        else:
            largest = max(one["offset_groups"], key=one["offset_groups"].get)
            cells += [f"{largest}, {one['offset_groups'][largest] * 1e6:.2f}"]
        lines.append(row(cells))
    kit = kits.load(kit_name)
    same = same_schematic(kit, design(kit_name, chain[-1], *chain[:-1]), sizes.MUL4Q[kit_name])
    carried = "the redesign" if kit_name == "sky130" else f"mul4q's sizes on {kit_name.upper()}"
    sentence = f"The study picks {picked}, {least}."
    if last or not same:
        sentence += (f" jalquad/blocks/sizes.py carries it as {carried}." if same else
                     f" jalquad/blocks/sizes.py does not carry it as {carried}, which must be set again.")
    return lines + ["", sentence]


def read_values(spec, netlist=None):
    """The values of a signoff run's spec folder, as (row, where, value), each taken on netlist where it is given."""
    path = Path(spec) / "values.csv"
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    found = []
    with open(path, newline="") as stream:
        for line, entry in enumerate(csv.DictReader(stream), 2):
            try:
                found.append((entry["row"], entry["where"], float(entry["value"])))
                taken = entry["netlist"]
            except (KeyError, TypeError, ValueError):
                raise StudyError(f"{path} line {line} is not row, where, value, unit, netlist") from None
            if netlist is not None and taken != netlist:
                raise StudyError(f"{path} line {line} is taken on the {taken} netlist, not the {netlist}")
    if not found:
        raise StudyError(f"{path} holds no values")
    return found


def whole_run(run):
    """A whole signoff run as its datasheet names it, from the run's report."""
    path = Path(run) / "report.json"
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise StudyError(f"{path} is unreadable ({error})") from None
    if (not isinstance(report, dict) or report.get("verdict") not in ("PASS", "OPEN", "FAIL", "ERROR")
            or not report.get("version") or not isinstance(report.get("inputs"), dict)):
        raise StudyError(f"{path} gives no verdict of a whole run")
    if report.get("not_run"):
        raise StudyError(f"{path}: the run left out {', '.join(report['not_run'])}, so it is no whole run")
    if not any(name.endswith(".gds") for name in report["inputs"]):
        raise StudyError(f"{path} names no layout")
    return identity(report)


def same_layout(run):
    """A whole run's layouts must be the files that the project holds now, or its figures are those of another layout.
    The names are the run's own, from the project's root."""
    whole_run(run)
    report = json.loads((Path(run) / "report.json").read_text())
    for name, digest in report["inputs"].items():
        if not name.endswith(".gds"):
            continue
        try:
            now = hashlib.sha256(Path(name).read_bytes()).hexdigest()
        except OSError as error:
            raise StudyError(f"{run} took {name}, which cannot be read now ({error.strerror or error}); build it and run "
                             "the whole run again") from None
        if now != digest:
            raise StudyError(f"{run} took another {name} (sha256 {digest[:12]}) than the one there now (sha256 {now[:12]}); "
                             "run the whole run again")


def read_record(path, limits):
    """The source and the rows of a record of a layout that no longer exists, each row as (value, where)."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"the record {path} is missing")
    try:
        record = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"the record {path} is not TOML: {error}") from None
    source, rows = record.get("source"), record.get("rows")
    if not isinstance(source, str) or not source.strip():
        raise StudyError(f"the record {path} gives no source")
    if not isinstance(rows, dict) or not rows:
        raise StudyError(f"the record {path} has no rows")
    found = {}
    for name, entry in rows.items():
        if name not in limits:
            raise StudyError(f"the record {path} holds a row {name} that the configuration does not have")
        if (not isinstance(entry, list) or len(entry) != 2 or isinstance(entry[0], bool)
                or not isinstance(entry[0], (int, float)) or not math.isfinite(entry[0])
                or not isinstance(entry[1], str) or not entry[1].strip()):
            raise StudyError(f"the record {path} gives {name} as {entry!r}, not [value, \"where\"]")
        found[name] = (float(entry[0]), entry[1])
    return source, found


def row_limits(config=CONFIG):
    table = configuration.read(config)
    return {spec["name"]: (spec.get("min"), spec.get("max"), bool(spec.get("stretch"))) for spec in table.get("spec", [])}


def row_worst(values, limits):
    """Each row's worst value and where it lies, by the room it leaves to its limits."""
    found = {}
    for name, where, value in values:
        if name not in limits:
            raise StudyError(f"the run holds a row {name} that the configuration does not have")
        low, high, _ = limits[name]
        if name not in found or room(value, low, high) < room(found[name][0], low, high):
            found[name] = (value, where)
    return found


def comparison_section(redesign_run, layout_run, first_record, config=CONFIG):
    """Every row's worst figure of the redesign on its schematic and after extraction, beside the first design's after
    extraction from its record."""
    limits = row_limits(config)
    source, first = read_record(first_record, limits)
    columns = (row_worst(read_values(Path(redesign_run) / "spec", "schematic"), limits),
               row_worst(read_values(Path(layout_run) / "spec", "layout"), limits), first)
    run = whole_run(layout_run)
    lines = ["## Redesign on the schematic and after extraction", "",
             "Every row of the configuration is given at its worst corner in three columns. The redesign on its schematic "
             f"comes from `make schematic KIT=sky130` ({redesign_run}). The redesign after extraction comes from the latest "
             f"whole run of `make signoff BLOCK=mul4q KIT=sky130` ({layout_run}), which is {run}. The first design after "
             f"extraction comes from its record ({first_record}). Both runs take the mc bench's 30 samples at every "
             "corner, and rows over mismatch give mean - 3 sigma or mean + 3 sigma, whichever is worse.", "", source, ""]
    lines += heading(["row", "limits", "redesign, schematic", "", "redesign, extracted", "", "first design, extracted", ""])
    for name, (low, high, stretch) in limits.items():
        if not any(name in found for found in columns):
            continue
        bounds = " and ".join(([f"at least {low:g}"] if low is not None else []) + ([f"at most {high:g}"] if high is not None else []))
        cells = []
        for found, absent in zip(columns, ("not run", "not run", "not recorded")):
            if name in found:
                value, where = found[name]
                cells += [f"{value:.4g}", f"{'missed' if room(value, low, high) < 0 else 'met'} at {where}"]
            else:
                cells += [absent, ""]
        lines.append(row([name + (" (stretch)" if stretch else ""), bounds, *cells]))
    return lines + [""]
