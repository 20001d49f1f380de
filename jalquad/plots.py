import io
import math
import shlex
import statistics
from dataclasses import dataclass
from pathlib import Path

import matplotlib
from matplotlib.backends.backend_agg import FigureCanvasAgg
from matplotlib.figure import Figure
from matplotlib.ticker import MaxNLocator
import numpy as np

from .measure import bandwidth, montecarlo, record, thd

NOMINAL = "tt"

STYLE = {
    "svg.hashsalt": "jalquad",
    "svg.fonttype": "none",
    "font.size": 7,
    "axes.titlesize": 7,
    "axes.labelsize": 7,
    "legend.fontsize": 6,
    "axes.grid": True,
    "grid.linewidth": 0.3,
    "lines.linewidth": 0.9,
    "lines.markersize": 3,
}

# a spectrum bin this far below the fundamental is drawn at the axis floor
SPECTRUM_FLOOR_DB = -120

# mean - 3 sigma and mean + 3 sigma of the samples must give values.csv's figures within this share
SAME_STATISTIC = 1e-9

# the thd post script prints six significant digits
SAME_THD = 1e-5

# ac records of ix at Iy = +10 and -10 uA, then of iy at Ix = +10 and -10 uA, as the ac bench writes them
AC_INPUTS = (("ix", "Iy", "x_pos", "x_neg"), ("iy", "Ix", "y_pos", "y_neg"))


class PlotError(ValueError):
    pass


@dataclass(frozen=True)
class Plot:
    name: str
    caption: str
    figure: Figure


def new_figure(width, height):
    figure = Figure(figsize=(width, height), layout="constrained")
    FigureCanvasAgg(figure)
    return figure


def svg(plot, command, identity):
    """The plot as SVG text whose first line names the command that made it.

    The command goes into a processing instruction rather than a comment, because an XML comment may not hold
    the "--" of the command's options.
    """
    stream = io.StringIO()
    with matplotlib.rc_context(STYLE):
        plot.figure.savefig(stream, format="svg",
                            metadata={"Date": None, "Creator": None, "Title": plot.caption, "Description": f"From {identity}."})
    text = stream.getvalue()
    declaration, _, rest = text.partition("\n")
    if not declaration.startswith("<?xml"):
        raise PlotError(f"matplotlib's SVG begins with {declaration[:40]!r}, not an XML declaration")
    return f"<?generated-by {command}; do not edit.?>\n{rest}"


def bench_folder(run, bench, corner):
    return Path(run) / "spec" / bench / corner


def spec_rows(table, bench):
    """The rows of the configuration that take their figure from bench, without the stretch rows."""
    return [spec for spec in table.get("spec", []) if spec.get("figure", "").split(".")[0] == bench and not spec.get("stretch")]


def row_values(values, row, corner, place):
    return [float(value["value"]) for value in values if value["row"] == row and place(value["where"])[0] == corner]


def signed(value):
    return f"{value:+g}" if value else "0"


def megahertz(frequency):
    return f"{frequency / 1e6:.3g}" if frequency < 1e9 else f"{frequency / 1e6:.0f}"


def decibels(response):
    return 20 * np.log10(np.maximum(np.abs(response), 1e-300))


def family_plot(run, table, values, place):
    path = bench_folder(run, "dc", NOMINAL) / "dc_family.txt"
    curves = {}
    for _, (current_x, current_out, current_y) in record.lines(path, 3, "Ix, Iout and Iy", PlotError, f"{path}: "):
        if current_y in curves and current_y != list(curves)[-1]:
            raise PlotError(f"{path}: the curve at Iy = {current_y * 1e6:g} uA comes back after another")
        curves.setdefault(current_y, []).append((current_x, current_out))
    if len(curves) < 2:
        raise PlotError(f"{path}: holds {len(curves)} of the 2 or more curves of Iy that a family needs")
    for current_y, points in curves.items():
        sweep = [x for x, _ in points]
        if len(points) < 2 or not all(b > a for a, b in zip(sweep, sweep[1:])):
            raise PlotError(f"{path}: the curve at Iy = {current_y * 1e6:g} uA is no sweep of rising Ix")

    figure = new_figure(3.4, 2.4)
    axes = figure.add_subplot()
    for current_y, points in sorted(curves.items()):
        data = np.array(points) * 1e6
        axes.plot(data[:, 0], data[:, 1], marker=".", label=f"Iy = {signed(current_y * 1e6)} uA")
    axes.set_xlabel("Ix (uA)")
    axes.set_ylabel("Iout (uA)")
    axes.legend(loc="center left", bbox_to_anchor=(1, 0.5))
    return Plot("dc", f"Iout against Ix at each Iy of the dc bench's family at {NOMINAL}", figure)


def ac_plot(run, table, values, place):
    folder = bench_folder(run, "ac", NOMINAL)
    read = {name: bandwidth.read_response(folder / f"ac_{name}.txt") for name in bandwidth.RESPONSES}

    figure = new_figure(5.6, 3.0)
    for index, (pin, other, positive, negative) in enumerate(AC_INPUTS):
        try:
            frequencies, part = bandwidth.product_part(read[positive], read[negative])
        except bandwidth.ResponseError as error:
            raise PlotError(f"{folder}: ac_{positive}.txt and ac_{negative}.txt: {error}") from None
        curves = ((f"{other} = +10 uA", *read[positive]), (f"{other} = -10 uA", *read[negative]),
                  ("product part", frequencies, part))
        axes = figure.add_subplot(1, 2, index + 1)
        for label, sweep, response in curves:
            try:
                edge = bandwidth.edge(sweep, response)
            except bandwidth.ResponseError as error:
                raise PlotError(f"{folder}: {pin}, {label}: {error}") from None
            if edge < sweep[-1]:
                label = f"{label}, {megahertz(edge)} MHz"
            else:
                label = f"{label}, within 3 dB to {megahertz(edge)} MHz"
            axes.semilogx(sweep / 1e6, decibels(response), label=label)
        # Minor ticks on the log axis are left out, since they take a third of the file.
        axes.minorticks_off()
        axes.set_title(f"from {pin}")
        axes.set_xlabel("frequency (MHz)")
        axes.set_ylabel("gain to iout (dB)")
        axes.legend(loc="upper center", bbox_to_anchor=(0.5, -0.22))
    return Plot("ac", f"The small-signal gain to iout from ix and from iy at both signs of the other input, with each "
                      f"input's product part and its bandwidth, at {NOMINAL}", figure)


def thd_plan(table):
    """The periods, samples and frequency that the thd bench's post script is given."""
    bench = next((bench for bench in table.get("bench", []) if bench.get("name") == "thd"), None)
    if bench is None or not bench.get("post"):
        raise PlotError("the configuration's thd bench has no post script to give its periods and samples")
    words = [part for word in shlex.split(bench["post"]) for part in (word.split("=", 1) if word.startswith("--") else [word])]
    options = dict(zip(words, words[1:]))
    try:
        return int(options["--periods"]), int(options["--samples"]), float(options.get("--frequency", thd.FREQUENCY))
    except (KeyError, ValueError):
        raise PlotError(f"the thd bench's post script {bench['post']!r} gives no --periods and --samples") from None


def thd_plot(run, table, values, place):
    periods, samples, frequency = thd_plan(table)
    path = bench_folder(run, "thd", NOMINAL) / "thd.txt"
    try:
        currents = thd.read_record(path, samples, periods, frequency)
        ratios = thd.harmonics(currents, periods)
    except thd.RecordError as error:
        raise PlotError(f"{path}: {error}") from None
    found = thd.thd_percent(currents, periods)

    rows = [spec["name"] for spec in spec_rows(table, "thd")]
    printed = [value for row in rows for value in row_values(values, row, NOMINAL, place)]
    if not printed:
        raise PlotError(f"values.csv holds no thd figure at {NOMINAL}")
    if any(abs(found - value) > SAME_THD * abs(value) for value in printed):
        raise PlotError(f"{path}: gives THD {found:.6g} %, not the {printed[0]:.6g} % of values.csv at {NOMINAL}")

    spectrum = thd.spectrum(currents)
    relative = np.maximum(decibels(spectrum / spectrum[periods]), SPECTRUM_FLOOR_DB)
    bins = np.arange(spectrum.size) * frequency / periods / 1e6
    orders = list(ratios)

    figure = new_figure(3.4, 2.4)
    axes = figure.add_subplot()
    axes.plot(bins, relative, color="0.6", linewidth=0.6, label="spectrum")
    axes.plot([order * frequency / 1e6 for order in orders], decibels(np.array([ratios[order] for order in orders])),
              linestyle="none", marker="o", label="harmonics 2 to 9")
    axes.set_ylim(SPECTRUM_FLOOR_DB, 10)
    axes.set_xlim(0, (orders[-1] + 1) * frequency / 1e6)
    axes.set_title(f"THD {found:.3g} %")
    axes.set_xlabel("frequency (MHz)")
    axes.set_ylabel("Iout (dBc)")
    axes.legend()
    return Plot("thd", f"The spectrum of Iout in the thd bench at {NOMINAL}, with harmonics 2 to 9 as the THD measure "
                       "finds them", figure)


def margin(value, spec):
    """How far value lies inside the row's limits, negative outside."""
    inside = [value - spec["min"]] if "min" in spec else []
    inside += [spec["max"] - value] if "max" in spec else []
    if not inside:
        raise PlotError(f"row {spec['name']} has no limit to find its worst corner by")
    return min(inside)


def worst_corner(spec, values, place):
    """The corner of the row's value that lies least inside, or farthest outside, the row's limits."""
    found = [(margin(float(value["value"]), spec), place(value["where"])) for value in values if value["row"] == spec["name"]]
    found = [(inside, corner, count) for inside, (corner, count) in found if corner is not None]
    if not found:
        raise PlotError(f"values.csv holds no value of row {spec['name']} at a corner")
    _, corner, count = min(found, key=lambda item: item[0])
    if not count:
        raise PlotError(f"row {spec['name']} is no row over samples")
    return corner, count


def sample_values(run, bench, corner, count, name):
    """The figure name that each of the count sample runs of bench at corner printed."""
    folder = Path(run) / "spec" / bench
    try:
        return [montecarlo.read_sample(folder / f"{corner}_sample_{sample}" / "run.log", (name,))[name]
                for sample in range(1, count + 1)]
    except montecarlo.MonteCarloError as error:
        raise PlotError(str(error)) from None


def mc_plot(run, table, values, place):
    rows = [spec for spec in spec_rows(table, "mc") if spec.get("samples")]
    if not rows:
        raise PlotError("the configuration has no row over samples from the mc bench")

    figure = new_figure(2.0 * len(rows), 2.0)
    for index, spec in enumerate(rows):
        corner, count = worst_corner(spec, values, place)
        samples = sample_values(run, "mc", corner, count, spec["figure"].split(".", 1)[1])
        mean, sigma = statistics.mean(samples), statistics.stdev(samples)
        bounds = (mean - 3 * sigma, mean + 3 * sigma)
        printed = sorted(row_values(values, spec["name"], corner, place))
        if len(printed) != 2 or not all(math.isclose(found, value, rel_tol=SAME_STATISTIC, abs_tol=1e-12)
                                        for found, value in zip(bounds, printed)):
            raise PlotError(f"the {count} samples of {spec['name']} at {corner} give {bounds[0]:.10g} and {bounds[1]:.10g}, "
                            f"not values.csv's {', '.join(f'{value:.10g}' for value in printed)}")

        axes = figure.add_subplot(1, len(rows), index + 1)
        axes.hist(samples, bins="auto", histtype="stepfilled", color="0.55")
        axes.locator_params(axis="x", nbins=4)
        axes.yaxis.set_major_locator(MaxNLocator(nbins=4, integer=True))
        for bound in bounds:
            axes.axvline(bound, color="tab:blue", linestyle=":")
        for key in ("min", "max"):
            if key in spec:
                axes.axvline(spec[key], color="tab:red", linestyle="--")
        unit = spec.get("unit", "1")
        axes.set_title(f"{spec['name']} at {corner}")
        axes.set_xlabel(spec["name"] if unit == "1" else f"{spec['name']} ({unit})")
        if index == 0:
            axes.set_ylabel("samples")
    return Plot("mc", "Histograms of the rows over mismatch samples at each row's worst corner, with mean - 3 sigma and "
                      "mean + 3 sigma dotted and the row's limits dashed", figure)


def law_plot(run, table, values, place):
    rows = spec_rows(table, "law")
    corners = [corner["name"] for corner in table.get("corner", [])]
    if not any(row_values(values, spec["name"], corner, place) for spec in rows for corner in corners):
        raise PlotError("values.csv holds no value of a row from the law bench")

    # A row or corner without a value keeps its place with no point, as it keeps an empty cell in the table.
    figure = new_figure(2.0 * len(rows), 2.2)
    for index, spec in enumerate(rows):
        axes = figure.add_subplot(1, len(rows), index + 1)
        for position, corner in enumerate(corners):
            found = row_values(values, spec["name"], corner, place)
            axes.plot([position] * len(found), found, linestyle="none", marker="o", color="tab:blue")
        for key in ("min", "max"):
            if key in spec:
                axes.axhline(spec[key], color="tab:red", linestyle="--")
        axes.set_xticks(range(len(corners)), corners, rotation=60)
        axes.set_title(spec["name"])
    return Plot("law", "The law bench's rows at every corner, with the row's limits dashed", figure)


KINDS = {"dc": family_plot, "ac": ac_plot, "thd": thd_plot, "mc": mc_plot, "law": law_plot}


def plots(run, table, values, place):
    """A plot for each bench of the configuration that has a kind of plot, in the configuration's order."""
    made = []
    with matplotlib.rc_context(STYLE):
        for bench in table.get("bench", []):
            if kind := KINDS.get(bench.get("name")):
                made.append(kind(run, table, values, place))
    return made
