import argparse
import csv
import hashlib
import json
import re
import sys
from pathlib import Path

from . import configuration as configurations
from . import kit as kits
from . import plots as plotting
from .emit import files
from .measure import utilisation


def layout_figures(report, kit, root="."):
    """Each layout's device diffusion and utilisation, from the very file that the run signed off."""
    found = {}
    for name, digest in report.get("inputs", {}).items():
        if not name.endswith(".gds"):
            continue
        path = Path(root) / name
        try:
            data = path.read_bytes()
        except OSError as error:
            raise ValueError(f"{path}: the run's layout cannot be read ({error.strerror or error})") from None
        if hashlib.sha256(data).hexdigest() != digest:
            raise ValueError(f"{path} has changed since the run signed it off; run it again before its datasheet")
        cell = path.stem
        layout = utilisation.read(path)
        top = layout.cell(cell)
        if top is None:
            raise ValueError(f"{path}: no cell {cell}")
        found[f"{cell}.diffusion_um2"], _, found[f"{cell}.utilisation"] = utilisation.measure(top, kit)
    return found


def read_run(folder, made_by=None):
    """The report and the spec values of one whole signoff run.

    made_by, where given, is the command that leaves such a run in folder, which the message of a missing file names.
    """
    folder = Path(folder)
    try:
        report = json.loads((folder / "report.json").read_text())
        with open(folder / "spec" / "values.csv", newline="") as stream:
            values = list(csv.DictReader(stream))
    except FileNotFoundError as error:
        advice = f"; run `{made_by}` first, which leaves a whole run there" if made_by else ""
        raise ValueError(f"{folder}: {Path(error.filename).name} is missing{advice}") from None
    except json.JSONDecodeError as error:
        raise ValueError(f"{folder}: report.json is unreadable ({error})") from None
    if not isinstance(report, dict) or report.get("verdict") not in ("PASS", "OPEN", "FAIL", "ERROR"):
        raise ValueError(f"{folder}: report.json gives no verdict of a whole run")
    if report["verdict"] in ("FAIL", "ERROR"):
        raise ValueError(f"{folder}: the run ended SIGNOFF {report['verdict']}, and a datasheet is written only from a run "
                         "that ended SIGNOFF PASS or OPEN")
    if report.get("not_run"):
        raise ValueError(f"{folder}: the run left out {', '.join(report['not_run'])}, so it is no whole run")
    for line, row in enumerate(values, 2):
        if set(row) != {"row", "where", "value", "unit", "netlist"} or None in row.values():
            raise ValueError(f"{folder}: values.csv line {line} is not row, where, value, unit, netlist")
        try:
            float(row["value"])
        except ValueError:
            raise ValueError(f"{folder}: values.csv line {line} holds no number: {row['value']!r}") from None
    if not values:
        raise ValueError(f"{folder}: values.csv holds no values")
    if plain := sorted({row["row"] for row in values if row["netlist"] != "layout"}):
        raise ValueError(f"{folder}: the rows {', '.join(plain)} were not simulated on the extracted netlist")
    return report, values


STATISTIC = re.compile(r"^(\w+), 3sigma of (\d+) samples$")
SET_POINT = re.compile(r"^(\w+)(?: \w+=[-+.\w]+)+$")
LAYOUT = "the bounding box of "


def place(where, corners):
    """The corner of a value and the samples it is taken over, or None and the place of a layout figure or of a value
    at a corner whose supply or temperature its row sets."""
    if where in corners:
        return where, None
    if (found := STATISTIC.match(where)) and found[1] in corners:
        return found[1], int(found[2])
    if where.startswith(LAYOUT) and where[len(LAYOUT):].strip():
        return None, where
    if (found := SET_POINT.match(where)) and found[1] in corners:
        return None, where
    raise ValueError(f"a value at {where!r} lies at no corner of the run")


# a corner with more values than this shows its least and greatest
LISTED = 4


def shown(values):
    if len(values) > LISTED:
        return f"{min(values):.3f} to {max(values):.3f}"
    return ", ".join(f"{value:.3f}" for value in values)


def identity(report):
    """The run as the datasheet names it: signoff's version, the verdict and the layout's digest."""
    inputs = report.get("inputs", {})
    layouts = ", ".join(f"{name} (sha256 {digest[:12]})" for name, digest in inputs.items() if name.endswith(".gds"))
    return f"one whole run of signoff {report['version']} with the verdict SIGNOFF {report['verdict']}, on the layout {layouts}"


def render(report, values, corners, limits, command, plots=(), layout=None):
    rows = list(dict.fromkeys(row["row"] for row in values))
    placed = [(row, *place(row["where"], corners)) for row in values]
    samples = sorted({count for _, corner, count in placed if corner is not None and count})
    lines = [f"<!-- Generated by {command}; do not edit. -->", "",
             f"# {report['name']}", "",
             f"These figures come from {identity(report)}. "
             f"Every figure is taken on the extracted netlist. Where a corner holds up to {LISTED} values of a row, they are in "
             "the order that the bench prints them, and where it holds more, the least and the greatest are shown.", ""]
    if samples:
        lines += [f"A row over mismatch samples ({', '.join(map(str, samples))} at each corner) gives mean - 3 sigma and "
                  "mean + 3 sigma.", ""]
    lines += ["| row | limits | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    layout_rows, set_rows = [], []
    for name in rows:
        mine = [(row, corner, extra) for row, corner, extra in placed if row["row"] == name]
        kinds = {"a corner" if corner else "the layout" if extra.startswith(LAYOUT) else "a set point"
                 for _, corner, extra in mine}
        if len(kinds) > 1:
            raise ValueError(f"row {name} has values at {' and at '.join(sorted(kinds))}")
        if kinds == {"the layout"}:
            layout_rows += [(name, row["value"], row["unit"], extra) for row, _, extra in mine]
            continue
        if kinds == {"a set point"}:
            found = [(float(row["value"]), extra) for row, _, extra in mine]
            set_rows.append((name, mine[0][0]["unit"], min(found), max(found), len(found)))
            continue
        found = {corner: [float(row["value"]) for row, at, _ in mine if at == corner] for corner in corners}
        lines.append(f"| {name} | {limits.get(name, '')} | " + " | ".join(shown(found[corner]) for corner in corners) + " |")
    if set_rows:
        lines += ["", "Rows that set their own supply or temperature give their least and greatest values, each where it lies.",
                  "", "| row | limits | least | where | greatest | where | values |", "|---|---|---|---|---|---|---|"]
        lines += [f"| {name} | {limits.get(name, '')} | {least:.4g} {unit} | {least_at} | {greatest:.4g} {unit} | "
                  f"{greatest_at} | {count} |" for name, unit, (least, least_at), (greatest, greatest_at), count in set_rows]
    if layout_rows:
        lines += ["", "| row | limits | value | where |", "|---|---|---|---|"]
        lines += [f"| {name} | {limits.get(name, '')} | {float(value):.4g} {unit} | {where} |" for name, value, unit, where in layout_rows]
    figures = {**report.get("figures", {}), **(layout or {})}
    lines += ["", "| figure | value |", "|---|---|"]
    lines += [f"| {name} | {value:.4g} |" for name, value in sorted(figures.items()) if not name.startswith("spec.")]
    if plots:
        lines += ["", "## Plots"]
    for path, plot in plots:
        lines += ["", f"![{plot.caption}]({path.name})", "", f"{plot.caption}, from {identity(report)}."]
    return "\n".join(lines) + "\n"


def configuration(config):
    """The configuration's table with the rows and corners of its included files."""
    if not Path(config).is_file():
        raise ValueError(f"there is no configuration {config}")
    return configurations.read(config)


def limits_of(config):
    table = configuration(config)
    found = {}
    for spec in table.get("spec", []):
        parts = [f"at least {spec['min']:g}"] if "min" in spec else []
        parts += [f"at most {spec['max']:g}"] if "max" in spec else []
        found[spec["name"]] = " and ".join(parts)
    return [corner["name"] for corner in table.get("corner", [])], found


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jalquad.datasheet", description="Write the datasheet of one whole signoff run.")
    parser.add_argument("config", help="the signoff configuration, such as signoff/sqloop_sky130.toml")
    parser.add_argument("run", help="the run's folder, such as build/signoff/sqloop_sky130")
    parser.add_argument("--out", help="the datasheet to write, with its plots beside it as its name and _PLOT.svg; all of them are left "
                        "alone when anything fails (default: standard output, without plots)")
    parser.add_argument("--utilisation", action="store_true",
                        help="print each layout's device diffusion and utilisation, read from the file that the run signed off")
    parser.add_argument("--made-by", help="the command that leaves a whole run in the run's folder, named when the run is missing")
    args = parser.parse_args(argv)
    command = f"python -m jalquad.datasheet {args.config} {args.run}"
    try:
        corners, limits = limits_of(args.config)
        report, values = read_run(args.run, args.made_by)
        layout = None
        if args.utilisation:
            kit_name = configuration(args.config).get("kit")
            if not kit_name:
                raise ValueError(f"{args.config} names no kit, whose layers the utilisation reads")
            layout = layout_figures(report, kits.configured(kit_name))
        if args.out is None:
            sys.stdout.write(render(report, values, corners, limits, command, layout=layout))
        elif not args.out.strip():
            raise ValueError(f"--out {args.out!r} names no file")
        else:
            command = f"{command} --out {args.out}"
            sheet = Path(args.out)
            made = plotting.plots(args.run, configuration(args.config), values, lambda where: place(where, corners))
            placed = [(sheet.with_name(f"{sheet.stem}_{plot.name}.svg"), plot) for plot in made]
            text = render(report, values, corners, limits, command, placed, layout)
            writers = {sheet: lambda path: path.write_text(text)}
            for path, plot in placed:
                image = plotting.svg(plot, command, identity(report))
                writers[path] = lambda target, image=image: target.write_text(image, encoding="utf-8")
            files.write_all(writers)
    except (ValueError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
