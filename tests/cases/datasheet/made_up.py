import json
import math
import statistics
from pathlib import Path

CONFIG = Path(__file__).with_name("plots.toml")

# an ideal product Ix Iy / (8 IB) with a cubic term in Ix of 0.1 uA at 10 uA
BIAS = 10e-6
CUBIC = 0.01
FAMILY_X = (-10e-6, -5e-6, 0.0, 5e-6, 10e-6)
FAMILY_Y = (-10e-6, 0.0, 10e-6)

# each input's response is its feedthrough plus or minus a one-pole product part
FEEDTHROUGH = 0.5
PRODUCT = 0.125
PRODUCT_POLE = 8e6
FREQUENCIES = [10 ** (5 + step / 10) for step in range(51)]

# 3 periods of 1 MHz in 64 samples after 2 us, with the second and third harmonics at 2 % and 1 %
PERIODS = 3
SAMPLES = 64
AMPLITUDE = 10e-6
HARMONICS = {2: 0.02, 3: 0.01}
THD_PERCENT = 100 * math.sqrt(sum(share ** 2 for share in HARMONICS.values()))

# four mismatch samples at each corner, spread about each figure's centre
SHAPE = (-1.0, -0.2, 0.4, 0.8)
CENTRES = {"offset_ua": 0.1, "gain_pp": 1.0}
MC_ROWS = {"offset": ("offset_ua", "uA"), "gain_mismatch_pp": ("gain_pp", "1")}
SPREADS = {"tt": 0.1, "ss_cold": 0.3}


def number(value):
    return f"{value: .10e}"


def family(current_x, current_y):
    return current_x * current_y / (8 * BIAS) + CUBIC * current_x ** 3 / BIAS ** 2


def response(frequency, sign):
    return FEEDTHROUGH + sign * PRODUCT / (1 + 1j * frequency / PRODUCT_POLE)


def thd_current(time):
    phase = 2 * math.pi * 1e6 * time
    return AMPLITUDE * (math.sin(phase) + sum(share * math.sin(order * phase) for order, share in HARMONICS.items()))


def samples(figure, corner, spreads):
    return [CENTRES[figure] + spreads[corner] * shape for shape in SHAPE]


def write_run(folder, spreads=SPREADS, verdict="OPEN"):
    """A made-up whole run of mul4q at tt and ss_cold, with the outputs that the dc, ac, thd and mc benches leave."""
    folder = Path(folder)
    spec = folder / "spec"
    for path in (spec / "dc" / "tt", spec / "ac" / "tt", spec / "thd" / "tt"):
        path.mkdir(parents=True)

    report = {"version": "1.6c", "name": "mul4q_sky130", "top": None, "verdict": verdict, "release": False, "not_run": [],
              "figures": {"mul4q.area_um2": 9104.0}, "checks": {}, "inputs": {"build/sky130/mul4q.gds": "ab" * 32}}
    (folder / "report.json").write_text(json.dumps(report))

    lines = [f"{number(x)} {number(family(x, y))} {number(y)}" for y in FAMILY_Y for x in FAMILY_X]
    (spec / "dc" / "tt" / "dc_family.txt").write_text("\n".join(lines) + "\n")

    for name, sign in (("x_pos", 1), ("x_neg", -1), ("y_pos", 1), ("y_neg", -1)):
        lines = [f"{number(f)} {number(response(f, sign).real)} {number(response(f, sign).imag)}" for f in FREQUENCIES]
        (spec / "ac" / "tt" / f"ac_{name}.txt").write_text("\n".join(lines) + "\n")

    step = PERIODS / 1e6 / SAMPLES
    times = [2e-6 + index * step for index in range(SAMPLES + 1)]
    (spec / "thd" / "tt" / "thd.txt").write_text("".join(f"{number(t)} {number(thd_current(t))}\n" for t in times))

    rows = ["row,where,value,unit,netlist",
            f"thd,tt,{THD_PERCENT:.6g},%,layout", f"thd,ss_cold,{THD_PERCENT * 1.2:.6g},%,layout",
            "bandwidth,tt,8,MHz,layout", "bandwidth,ss_cold,7,MHz,layout"]
    for corner in spreads:
        for sample in range(1, len(SHAPE) + 1):
            path = spec / "mc" / f"{corner}_sample_{sample}"
            path.mkdir(parents=True)
            printed = "\n".join(f"{figure} = {samples(figure, corner, spreads)[sample - 1]:g}" for figure in CENTRES)
            (path / "run.log").write_text(f"Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n\n{printed}\n")
    for row, (figure, unit) in MC_ROWS.items():
        for corner in spreads:
            found = [float(f"{value:g}") for value in samples(figure, corner, spreads)]
            mean, sigma = statistics.mean(found), statistics.stdev(found)
            where = f"\"{corner}, 3sigma of {len(SHAPE)} samples\""
            rows += [f"{row},{where},{mean - 3 * sigma!r},{unit},layout", f"{row},{where},{mean + 3 * sigma!r},{unit},layout"]
    (spec / "values.csv").write_text("\n".join(rows) + "\n")
    return folder
