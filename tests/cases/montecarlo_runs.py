import csv
import statistics

ROWS = {"offset": "offset_ua", "offset_stretch": "offset_ua", "gain_mismatch_pp": "gain_pp", "gain_mismatch_pm": "gain_pm",
        "gain_mismatch_mp": "gain_mp", "gain_mismatch_mm": "gain_mm"}
GAIN = (0.9, 1.0, 1.1)


def figures(offset, gain=1.0):
    return {"offset_ua": offset, "gain_pp": gain, "gain_pm": gain * 1.01, "gain_mp": gain * 0.99, "gain_mm": gain * 1.02}


def log(values):
    """A run's log as ngspice prints it under signoff, with the mc bench's echo lines at the end."""
    lines = ["", "Note: Compatibility modes selected: hs a", "", "Circuit: * run at tt, 1.8 v, 27 c",
             "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000", "No. of Data Rows : 9"]
    lines += [f"{name} = {value}" for name, value in values.items()]
    return "\n".join(lines + ["Note: Simulation executed from .control section", ""])


def write_run(folder, corners):
    """A signoff sim folder of the mc bench: {corner: [figures of each sample]}, and values.csv as signoff writes it."""
    for corner, samples in corners.items():
        for seed, values in enumerate(samples, 1):
            run = folder / "spec" / "mc" / f"{corner}_sample_{seed}"
            run.mkdir(parents=True)
            (run / "run.log").write_text(log(values))
    with open(folder / "spec" / "values.csv", "w", newline="") as stream:
        table = csv.writer(stream)
        table.writerow(["row", "where", "value", "unit", "netlist"])
        for row, figure in ROWS.items():
            for corner, samples in corners.items():
                if row == "offset_stretch" and corner != "tt":
                    continue
                numbers = [values[figure] for values in samples]
                mean, sigma = statistics.fmean(numbers), statistics.stdev(numbers)
                for value in (mean - 3 * sigma, mean + 3 * sigma):
                    table.writerow([row, f"{corner}, 3sigma of {len(samples)} samples", value, "1", "layout"])
    return folder


def two_corners(tt=(-0.4, -0.2, 0.0), ss_cold=(0.1, 0.3, 0.5), tt_gain=GAIN, ss_cold_gain=GAIN):
    return {"tt": [figures(offset, gain) for offset, gain in zip(tt, tt_gain)],
            "ss_cold": [figures(offset, gain) for offset, gain in zip(ss_cold, ss_cold_gain)]}
