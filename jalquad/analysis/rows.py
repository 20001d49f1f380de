"""The rows of mul4q on a kit without a layout: every row on the schematic at every corner, over mismatch at the
configuration's samples and at many more, and the worst of each beside SKY130's redesign."""

import re
from pathlib import Path

from .. import configuration
from .. import kit as kits
from . import schematic
from .candidates import (config_of, judge_schematic, read_values, room, row_limits, row_worst, whole_run)
from .study import StudyError, heading, row

# the mc bench's samples for the second look at the rows over mismatch, against the configuration's 30
SAMPLES = 300
SAMPLED = re.compile(r"^(\w+), 3sigma of (\d+) samples$")


def netlist_of(run):
    """The schematic that a signoff run took, without signoff's comment lines."""
    path = Path(run) / "netlists" / "mul4q.schematic.spice"
    if not path.is_file():
        raise StudyError(f"{path} is missing")
    return "".join(line for line in path.read_text().splitlines(keepends=True) if not line.startswith("*"))


def check_netlist(run, kit, design, made_by):
    """A run must have taken the schematic of the study's sizes, or its rows are another design's."""
    text, _ = schematic.multiplier(kit, design)
    if netlist_of(run) != text:
        raise StudyError(f"{run} took another schematic than that of the sizes in jalquad/blocks/sizes.py; run "
                         f"`{made_by}` again")


def mismatch_run(kit, design, root, workers=2, samples=SAMPLES):
    """The mc bench over samples at every corner of its rows, on the schematic of design, as the run's values."""
    folder = Path(root) / "rows"
    folder.mkdir(parents=True, exist_ok=True)
    text, _ = schematic.multiplier(kit, design)
    (folder / "mul4q.spice").write_text(text)
    spec = judge_schematic(folder / "mul4q.spice", folder / f"mc{samples}", workers, config_of(kit.name), benches=("mc",),
                           samples=samples)
    found = read_values(spec, "schematic")
    counts = {int(match[2]) for _, where, _ in found if (match := SAMPLED.match(where))}
    if counts != {samples}:
        raise StudyError(f"the mc run in {spec} holds rows of {', '.join(map(str, sorted(counts))) or 'no'} samples, "
                         f"not {samples}")
    return {"run": str(folder / f"mc{samples}"), "values": found}


def by_corner(values, name, samples=None):
    """A row's values at each corner, those over mismatch at samples only."""
    found = {}
    for row_name, where, value in values:
        if row_name != name:
            continue
        match = SAMPLED.match(where)
        if (match and int(match[2]) != samples) or (not match and samples is not None):
            continue
        found.setdefault(match[1] if match else where, []).append(value)
    return found


def cell(values):
    if not values:
        return "not taken"
    low, high = min(values), max(values)
    return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"


def bounds(low, high):
    return " and ".join(([f"at least {low:g}"] if low is not None else []) + ([f"at most {high:g}"] if high is not None else []))


def worst_cell(values, low, high):
    """The worst value of a row over its corners with its corner and verdict."""
    if not values:
        return "not taken"
    value, corner = min(((one, corner) for corner, found in values.items() for one in found),
                        key=lambda item: room(item[0], low, high))
    return f"{value:.4g}, {'missed' if room(value, low, high) < 0 else 'met'} at {corner}"


def sampled_rows(values):
    """The rows that a run took over mismatch, with their sample count."""
    return {name: int(match[2]) for name, where, _ in values if (match := SAMPLED.match(where))}


def rows_section(kit_name, corners, first, second, limits=None):
    """Every row at every corner, the rows over mismatch from first's samples and from second's."""
    limits = limits or row_limits(config_of(kit_name))
    values, more = read_values(Path(first["run"]) / "spec", "schematic"), second["values"]
    counts = sampled_rows(values)
    if len(set(counts.values())) > 1:
        raise StudyError(f"{first['run']} takes its rows over mismatch at {', '.join(map(str, sorted(set(counts.values()))))} samples")
    extra = sampled_rows(more)
    lines = ["## Rows on the schematic", "",
             f"Every row of {config_of(kit_name)} on the study's schematic of the sizes of jalquad/blocks/sizes.py at every "
             f"locked corner. The nominal rows and the rows over mismatch at {next(iter(counts.values()), 0)} samples come "
             f"from `{first['made_by']}` ({first['run']}), and the rows over mismatch at {SAMPLES} samples from the study's "
             f"own run of the mc bench at every corner ({second['run']}). A cell gives the least and greatest value at its "
             "corner, which over mismatch are mean - 3 sigma and mean + 3 sigma, and the last column the worst value over the "
             "corners against the row's limits.", ""]
    lines += heading(["row", "limits", *corners, "worst"])
    absent = []
    for name, (low, high, stretch) in limits.items():
        label = name + (" (stretch)" if stretch else "")
        runs = [(values, counts.get(name))] + ([(more, extra[name])] if name in extra else [])
        found = [by_corner(source, name, samples) for source, samples in runs]
        if not any(found):
            absent.append(name)
            continue
        for (_, samples), one in zip(runs, found):
            title = f"{label}, {samples} samples" if samples else label
            lines.append(row([title, bounds(low, high), *(cell(one.get(corner, [])) for corner in corners),
                              worst_cell(one, low, high)]))
    if unread := [name for name in absent if name not in layout_rows(config_of(kit_name))]:
        raise StudyError(f"{first['run']} holds no values of {', '.join(unread)}")
    if absent:
        lines += ["", f"{', '.join(absent)} {'is' if len(absent) == 1 else 'are'} taken on the layout, which the study "
                  "does not take."]
    return lines + [""]


def layout_rows(config):
    """The rows whose figure a cell's layout gives, such as its area, rather than a bench."""
    table = configuration.read(config)
    cells = {cell["name"] for cell in table.get("cell", [])}
    return {spec["name"] for spec in table.get("spec", []) if spec.get("figure", "").split(".")[0] in cells}


def beside_section(kit_name, first, second, schematic_run, layout_run, limits=None):
    """The worst figure of every row that both kits' configurations hold, on this kit's schematic at both sample counts,
    beside SKY130's redesign on its schematic and after extraction."""
    limits = limits or row_limits(config_of(kit_name))
    other = row_limits(config_of("sky130"))
    if differ := [name for name in limits if name in other and other[name] != limits[name]]:
        raise StudyError(f"{config_of('sky130')} and {config_of(kit_name)} set different limits on {', '.join(differ)}, so "
                         "their worst figures do not compare")
    limits = {name: limits[name] for name in limits if name in other}

    def shared(values):
        return [value for value in values if value[0] in limits]

    ours = read_values(Path(first["run"]) / "spec", "schematic")
    counts = sampled_rows(ours)
    columns = (row_worst(shared(ours), limits),
               row_worst(shared(second["values"]), limits),
               row_worst(shared(read_values(Path(schematic_run) / "spec", "schematic")), limits),
               row_worst(shared(read_values(Path(layout_run) / "spec", "layout")), limits))
    run = whole_run(layout_run)
    ours_kit, theirs = kits.load(kit_name), kits.load("sky130")
    lines = [f"## {kit_name.upper()} beside SKY130", "",
             f"Every row that both configurations hold, at its worst corner: {kit_name.upper()} on its schematic with the mc "
             f"bench at {next(iter(counts.values()), 0)} and at {SAMPLES} samples, as the section Rows on the schematic gives "
             "them, "
             "beside the SKY130 redesign on its schematic from `make schematic KIT=sky130` "
             f"({schematic_run}) and after extraction from the latest whole run of `make signoff BLOCK=mul4q KIT=sky130` "
             f"({layout_run}), which is {run}. Both SKY130 runs take the mc bench's 30 samples at every corner, and rows "
             "over mismatch give mean - 3 sigma or mean + 3 sigma, whichever is worse. The SKY130 benches hold iout at "
             f"{theirs.output_level:.2f} V on a supply of {theirs.vdd:g} V at tt, and the {kit_name.upper()} benches at "
             f"{ours_kit.output_level:.2f} V on {ours_kit.vdd:g} V.", ""]
    lines += heading(["row", "limits", f"{kit_name.upper()}, schematic", "", f"{kit_name.upper()}, {SAMPLES} samples", "",
                      "SKY130, schematic", "", "SKY130, extracted", ""])
    for name, (low, high, stretch) in limits.items():
        if not any(name in found for found in columns):
            continue
        cells = []
        for index, found in enumerate(columns):
            if name in found:
                value, where = found[name]
                cells += [f"{value:.4g}", f"{'missed' if room(value, low, high) < 0 else 'met'} at {where}"]
            else:
                cells += ["not taken" if index == 1 else "not run", ""]
        lines.append(row([name + (" (stretch)" if stretch else ""), bounds(low, high), *cells]))
    return lines + [""]
