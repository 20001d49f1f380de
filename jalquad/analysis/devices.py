"""The Devices section of the sizing study: the kit's threshold mismatch, and gm/ID and VGS tables of each device."""

import re
import statistics
from pathlib import Path

import numpy as np

from . import ngspice
from .study import StudyError, heading, probe_names, read_columns, row, table


# Each kit's threshold mismatch: the model file that gives it and each device's parameter there, the sigma of a
# threshold shift times sqrt(W L) in V um. SG13G2 names its parameters by sg13g2_hv_ rather than by the device.
MISMATCH = {
    "sky130": ("libs.tech/combined/continuous/models_global.spice", "sw_mm_vth0_{device}"),
    "sg13g2": ("libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib", "sg13g2_hv_{role}_delvto_mm"),
}

# The rest of SG13G2's mismatch, which the shares leave out: the current factor over sqrt(W L) in um, and W and L
# shifts in m that do not fall with the area.
OTHER_MISMATCH = {
    "sg13g2": {"current factor": "sg13g2_hv_{role}_factuo_mm", "W": "sg13g2_hv_{role}_dw_mm", "L": "sg13g2_hv_{role}_dl_mm"},
}


def model_parameters(kit, names):
    """Each device's value of each named parameter of the kit's mismatch file, as {role: {label: value}}."""
    if kit.name not in MISMATCH:
        raise StudyError(f"there is no threshold mismatch parameter for the devices of {kit.name}")
    path = kit.pdk_root / MISMATCH[kit.name][0]
    if not path.is_file():
        raise StudyError(f"the kit's model parameters {path} are missing")
    text = path.read_text()
    found = {}
    for role, device in kit.devices.items():
        for label, pattern in names.items():
            name = pattern.format(device=device.name, role=role)
            match = re.search(rf"\b{name}\s*=\s*(\S+)", text)
            if match is None:
                raise StudyError(f"{path} gives no {name}")
            try:
                found.setdefault(role, {})[label] = float(match[1])
            except ValueError:
                raise StudyError(f"{name} = {match[1]!r} is no number") from None
    return found


def mismatch_slopes(kit):
    """The kit's threshold mismatch per unit sqrt(area), in V m."""
    found = model_parameters(kit, {"threshold": MISMATCH.get(kit.name, ("", ""))[1]})
    # the kit writes it in V um, since its models are scaled to micrometres
    return {role: values["threshold"] * 1e-6 for role, values in found.items()}


def other_mismatch(kit):
    """The kit's mismatch besides the threshold, as {role: {label: value}}, empty where the kit has none."""
    return model_parameters(kit, OTHER_MISMATCH[kit.name]) if kit.name in OTHER_MISMATCH else {}


def mismatch_check(kit, root, count=40, seed=11, workers=2):
    """sigma(VTH) of count instances of each device at W = L = 1 um, from the kit's Monte Carlo models at tt."""
    corner = kit.corner("tt")
    letter, _ = probe_names(kit.name)
    unit = kit.length_suffix
    decks = {}
    for role in kit.devices:
        lines = [f"threshold mismatch of {role}", *ngspice.header(kit, corner, mismatch=True, seed=seed)]
        supply = 0.9 if role == "nmos" else -0.9
        lines += [f"Vg g 0 {supply * 2 / 3:g}", f"Vd d 0 {supply:g}"]
        lines += [f"X{i} d g 0 0 {kit.device(role).name} w=1{unit} l=1{unit}" for i in range(count)]
        lines += [".control", "op", *[f"print @{letter}.x{i}.{letter}{kit.device(role).name}[vth]" for i in range(count)],
                  ".endc", ".end"]
        decks[role] = "\n".join(lines) + "\n"
    ngspice.run_all(kit, decks, Path(root) / "mismatch", workers)
    found = {}
    for role in kit.devices:
        log = (Path(root) / "mismatch" / role / "run.log").read_text()
        values = [float(v) for v in re.findall(rf"^@{letter}\.x\d+\.{letter}\w+\[vth\] = (\S+)\s*$", log, re.M)]
        if len(values) != count:
            raise StudyError(f"the mismatch run of {role} printed {len(values)} thresholds, not {count}")
        found[role] = statistics.stdev(values)
    return found


def device_tables(kit, root, workers=2):
    """gm/ID, ID and VGS of each device at each corner, W 10 um at the loop's length, VDS 0.6 V, into CSV files."""
    length = table(kit.name)["loop_n"][2]
    letter, renamed = probe_names(kit.name)
    current = renamed.get("id", "id")
    unit = kit.length_suffix
    decks = {}
    for corner in kit.corners:
        for role, device in kit.devices.items():
            sign = 1 if role == "nmos" else -1
            vector = f"@{letter}.x1.{letter}{device.name}"
            lines = [f"{role} at {corner.name}", *ngspice.header(kit, corner), f"Vg g 0 0", f"Vd d 0 {0.6 * sign:g}",
                     f"X1 d g 0 0 {device.name} w=10{unit} l={length * 1e6:.4g}{unit}", ".control",
                     f"dc Vg 0 {sign * corner.vdd:g} {sign * 0.01:g}",
                     f"let id = abs({vector}[{current}])", f"let gm = {vector}[gm]",
                     "set wr_singlescale", "wrdata table.txt id gm", ".endc", ".end"]
            # DC sweeps cannot save device parameters without a save line
            lines.insert(4, f".save {vector}[{current}] {vector}[gm]")
            decks[f"{role}_{corner.name}"] = "\n".join(lines) + "\n"
    ngspice.run_all(kit, decks, Path(root) / "tables", workers)
    found = {}
    for name in decks:
        data = read_columns(Path(root) / "tables" / name / "table.txt", 3)
        np.savetxt(Path(root) / "tables" / f"{name}.csv", data, delimiter=",", header="vgs,id,gm", comments="")
        found[name] = data
    return found


def at_current(data, current):
    """VGS and gm/ID where the table's current crosses current, by interpolation on the rising part."""
    vgs, ids, gms = np.abs(data[:, 0]), data[:, 1], data[:, 2]
    if not ids.min() < current < ids.max():
        raise StudyError(f"the table does not reach {current:g} A")
    index = int(np.argmax(ids >= current))
    if index == 0:
        raise StudyError(f"the table starts above {current:g} A, so it does not rise through it")
    fraction = (current - ids[index - 1]) / (ids[index] - ids[index - 1])
    gate = vgs[index - 1] + fraction * (vgs[index] - vgs[index - 1])
    gm = gms[index - 1] + fraction * (gms[index] - gms[index - 1])
    return gate, gm / current


def device_section(kit, slopes, measured, tables, design, others=None, root="build/sizing"):
    parameter = MISMATCH[kit.name][1].format(device="DEVICE", role="ROLE").replace("_DEVICE", "").replace("ROLE", "{n,p}mos")
    lines = ["## Devices", "",
             f"The kit's mismatch is a threshold shift of {parameter} / sqrt(W L) on each instance. A run of 40 instances "
             "at W = L = 1 um with the kit's Monte Carlo models at tt gives the second figure.", ""]
    lines += heading(["device", "kit slope (mV um)", "sigma(VTH) of 40 instances at 1 um^2 (mV)"])
    for role in slopes:
        lines.append(row([kit.device(role).name, f"{slopes[role] * 1e9:.3f}", f"{measured[role] * 1e3:.2f}"]))
    if others:
        lines += ["", "The kit also varies each instance's current factor by factuo_mm / sqrt(W L) and its W and L by "
                  "dw_mm and dl_mm, which do not fall with the area. The shares of the Offset and Gain over mismatch "
                  "sections take the threshold alone, and the Monte Carlo runs take all of it.", ""]
        lines += heading(["device", "current factor sigma at 1 um^2 (%)", "W sigma (nm)", "L sigma (nm)"])
        for role, values in others.items():
            lines.append(row([kit.device(role).name, f"{values['current factor'] * 100:.2f}", f"{values['W'] * 1e9:.1f}",
                              f"{values['L'] * 1e9:.1f}"]))
    unit_n, unit_p = design["loop_n"], design["loop_p"]
    lines += ["", f"VGS and gm/ID of the loop devices at 5 uA (one half-scale unit at zero input), from the W 10 um tables "
              f"at VDS 0.6 V under {Path(root) / 'tables'}:", ""]
    lines += heading(["corner", "NMOS VGS (V)", "NMOS gm/ID (1/V)", "PMOS VSG (V)", "PMOS gm/ID (1/V)"])
    for corner in kit.corners:
        cells = [corner.name]
        for role, unit in (("nmos", unit_n), ("pmos", unit_p)):
            gate, efficiency = at_current(tables[f"{role}_{corner.name}"], 5e-6 * 10e-6 / unit[1])
            cells += [f"{gate:.3f}", f"{efficiency:.1f}"]
        lines.append(row(cells))
    return lines + [""]
