import argparse
import csv
import dataclasses
import math
import re
import statistics
import sys
import tomllib
from pathlib import Path

from .. import configuration as configurations

BENCH = "mc"
OFFSET = "offset_ua"
GAINS = ("gain_pp", "gain_pm", "gain_mp", "gain_mm")
FIGURES = (OFFSET, *GAINS)

SAMPLE = re.compile(r"^(\w+)_sample_(\d+)$")
VALUE = re.compile(r"^\s*(\w+)\s*=\s*(.*?)\s*$")

# signoff takes its mean and sigma from the same printed numbers, so the two differ by rounding alone. This
# fraction of a sigma lies far above that rounding and far below any real disagreement.
AGREEMENT = 1e-9


class MonteCarloError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Spread:
    mean: float
    sigma: float

    @property
    def bound(self):
        return abs(self.mean) + 3 * self.sigma

    @property
    def low(self):
        return self.mean - 3 * self.sigma

    @property
    def high(self):
        return self.mean + 3 * self.sigma


def configuration(path):
    """The corners of a signoff configuration, in its order, and {row: figure} of its 3sigma rows on the mc bench."""
    try:
        table = configurations.read(path)
    except FileNotFoundError as error:
        raise MonteCarloError(f"there is no configuration {error.filename}") from None
    except tomllib.TOMLDecodeError as error:
        raise MonteCarloError(f"{path} is not TOML that can be read ({error})") from None

    corners = [corner["name"] for corner in table.get("corner", [])]
    rows = {}
    for row in table.get("spec", []):
        bench, _, figure = row.get("figure", "").lower().rpartition(".")
        if bench == BENCH and figure in FIGURES and row.get("statistic") == "3sigma":
            rows[row["name"]] = figure
    if not rows:
        raise MonteCarloError(f"{path} has no 3sigma row on the {BENCH} bench")
    return corners, rows


def read_sample(path, figures=FIGURES):
    """{figure: value} of one run's log, in which each of figures is printed once."""
    path = Path(path)
    if not path.is_file():
        raise MonteCarloError(f"{path}: no such file")
    found = {}
    for line in path.read_text().splitlines():
        if not (match := VALUE.match(line)) or (name := match[1].lower()) not in figures:
            continue
        if name in found:
            raise MonteCarloError(f"{path}: {name} is printed more than once")
        try:
            found[name] = float(match[2])
        except ValueError:
            raise MonteCarloError(f"{path}: {name} is {match[2]!r}, which is no number") from None
        if not math.isfinite(found[name]):
            raise MonteCarloError(f"{path}: {name} is {match[2]}, which is no finite number")
    if missing := [name for name in figures if name not in found]:
        raise MonteCarloError(f"{path}: no line '{missing[0]} = number'")
    return found


def read_samples(run, count):
    """{corner: {figure: [value of each sample]}} of the mc runs that signoff sim left in its folder run."""
    folder = Path(run) / "spec" / BENCH
    if not folder.is_dir():
        raise MonteCarloError(f"{folder}: no such folder, so signoff sim left no run of the {BENCH} bench")
    logs = {}
    for sample in sorted(folder.iterdir()):
        if not (match := SAMPLE.match(sample.name)):
            raise MonteCarloError(f"{sample}: not a sample's run, whose folder is named CORNER_sample_N")
        logs.setdefault(match[1], {})[int(match[2])] = sample / "run.log"
    if not logs:
        raise MonteCarloError(f"{folder}: no sample's run")

    # signoff numbers the samples of seed 0 from 1
    found = {}
    for corner, runs in logs.items():
        wanted = range(1, count + 1)
        if lacking := [seed for seed in wanted if seed not in runs]:
            raise MonteCarloError(f"{folder}: {corner} lacks sample {lacking[0]} of {count}")
        if extra := [seed for seed in runs if seed not in wanted]:
            raise MonteCarloError(f"{folder}: {corner} holds sample {extra[0]}, beyond the {count} asked for")
        samples = [read_sample(runs[seed]) for seed in wanted]
        found[corner] = {name: [sample[name] for sample in samples] for name in FIGURES}
    return found


def spread(values, name="the figure"):
    if len(values) < 2:
        raise MonteCarloError(f"{name} has {len(values)} sample, and a sigma needs two or more")
    found = Spread(statistics.fmean(values), statistics.stdev(values))
    if found.sigma == 0:
        raise MonteCarloError(f"all {len(values)} samples gave {name} = {values[0]:g}, so mismatch did not act")
    return found


def signed_off(run, rows, corners, count):
    """{(figure, corner): [mean - 3 sigma, mean + 3 sigma]} from signoff's values.csv, of each row that holds them.

    signoff writes no value of a row one of whose runs failed, so a figure missing here is refused by agree.
    """
    path = Path(run) / "spec" / "values.csv"
    if not path.is_file():
        raise MonteCarloError(f"{path}: no such file")
    found = {}
    with open(path, newline="") as stream:
        for line, entry in enumerate(csv.DictReader(stream), 2):
            if None in entry.values() or not {"row", "where", "value"} <= set(entry):
                raise MonteCarloError(f"{path}: line {line} is not row, where, value, unit, netlist")
            if entry["row"] not in rows:
                continue
            corner, _, statistic = entry["where"].partition(", ")
            if corner not in corners or statistic != f"3sigma of {count} samples":
                raise MonteCarloError(f"{path}: line {line} gives {entry['row']} at {entry['where']!r}, not at a corner "
                                      f"over {count} samples")
            try:
                value = float(entry["value"])
            except ValueError:
                raise MonteCarloError(f"{path}: line {line} holds no number: {entry['value']!r}") from None
            found.setdefault((entry["row"], corner), []).append(value)
    for (row, corner), values in found.items():
        if len(values) != 2:
            raise MonteCarloError(f"{path}: {row} at {corner} has not two values, mean - 3 sigma and mean + 3 sigma, but "
                                  f"{len(values)}")
    return found


def agree(spreads, given, rows, path):
    """Refuse a spread that signoff gives otherwise, or at a corner where no row of its figure has a value."""
    for corner, figures in spreads.items():
        for figure, found in figures.items():
            mine = [row for row, name in rows.items() if name == figure and (row, corner) in given]
            if not mine:
                raise MonteCarloError(f"{path} holds no value of {figure} at {corner}, which signoff leaves out where a "
                                      "run failed")
            for row in mine:
                low, high = given[row, corner]
                if max(abs(low - found.low), abs(high - found.high)) > AGREEMENT * found.sigma:
                    raise MonteCarloError(f"{path} gives {row} at {corner} as {low:.9g} to {high:.9g}, and its runs give "
                                          f"{found.low:.9g} to {found.high:.9g}")


def summary(config, run, count):
    """{corner: {figure: Spread}} of the mc runs in run, in the configuration's order of corners."""
    corners, rows = configuration(config)
    samples = read_samples(run, count)
    if unknown := [corner for corner in samples if corner not in corners]:
        raise MonteCarloError(f"{run}: the corner {unknown[0]} is none of {config}'s")
    spreads = {corner: {name: spread(samples[corner][name], f"{name} at {corner}") for name in FIGURES}
               for corner in corners if corner in samples}
    agree(spreads, signed_off(run, rows, corners, count), rows, Path(run) / "spec" / "values.csv")
    return spreads


def render(spreads, config, run, count):
    lines = [f"The {BENCH} bench of {config} over {count} samples at each corner, from the runs in {run}. Each gain gives "
             "mean - 3 sigma and mean + 3 sigma.", "",
             "| corner | offset mean (uA) | offset sigma (uA) | offset \\|mean\\| + 3 sigma (uA) | " + " | ".join(GAINS) + " |",
             "|---|---|---|---|" + "---|" * len(GAINS)]
    for corner, figures in spreads.items():
        offset = figures[OFFSET]
        gains = [f"{figures[name].low:.3f} to {figures[name].high:.3f}" for name in GAINS]
        lines.append(f"| {corner} | {offset.mean:.3f} | {offset.sigma:.3f} | {offset.bound:.3f} | " + " | ".join(gains) + " |")

    worst = max(spreads, key=lambda corner: spreads[corner][OFFSET].bound)
    lines += ["", f"The offset's |mean| + 3 sigma is greatest at {worst}, {spreads[worst][OFFSET].bound:.3f} uA."]
    for name in GAINS:
        low = min(spreads, key=lambda corner: spreads[corner][name].low)
        high = max(spreads, key=lambda corner: spreads[corner][name].high)
        lines.append(f"{name} reaches down to {spreads[low][name].low:.3f} at {low} and up to {spreads[high][name].high:.3f} "
                     f"at {high}.")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jalquad.measure.montecarlo",
                                     description="Print the offset's |mean| + 3 sigma and each gain point's mean +- 3 sigma "
                                                 "at each corner, from the mc runs that signoff sim left in its folder.")
    parser.add_argument("config", help="the signoff configuration, such as signoff/mul4q_sky130.toml")
    parser.add_argument("run", help="the folder that signoff sim was given as --out")
    parser.add_argument("--samples", type=int, required=True, help="the samples at each corner that signoff sim was asked for")
    args = parser.parse_args(argv)
    try:
        if args.samples < 2:
            raise MonteCarloError(f"--samples {args.samples}: a sigma needs two samples or more")
        text = render(summary(args.config, args.run, args.samples), args.config, args.run, args.samples)
    except (ValueError, OSError) as error:
        print(f"montecarlo: {error}", file=sys.stderr)
        return 1
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
