"""The mirror speed-accuracy constant Kn of each kit's devices, measured from the kit's models with ngspice."""

import argparse
import csv
import dataclasses
import fractions
import math
import re
import shutil
import statistics
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from .. import kit as kits
from . import ngspice

CURRENTS = (5e-6, 10e-6, 20e-6)
RATIOS = (1, 2)
LONGEST = 8e-6
LENGTHS = 6
WIDEST = 3000e-6
WIDTHS_PER_DECADE = 8
GM_ID = (4.0, 20.0)
SAMPLES = 40
GATE_SHARE = 2 / 3
EPSILON_0 = 8.8541878128e-12

# Each deck holds at most this many device instances. Both kits expand subcircuits in a time that grows with the square
# of their count, so a SKY130 deck of 9000 instances takes 40 s to run, against about 4 s for a small one.
INSTANCES = 1500

# the AC sweep of the gate node, from START up in points per decade
START = 100.0
STOP = 100e9
PER_DECADE = 20

# the draw check: diodes of 1 um by 1 um at 1 uA, whose two sigmas must agree within AGREEMENT times, a band that two
# sets of 40 samples of one spread stay inside 98.7 % of the time
CHECK_SIZE = 1e-6
CHECK_CURRENT = 1e-6
AGREEMENT = 1.5

# the instance parameter that splits a device into fingers, and the letter and current name of its probes
FINGERS = {"sky130": "nf", "sg13g2": "ng"}
PROBES = {"sky130": ("m", "id"), "sg13g2": ("n", "ids")}

# ngspice counts a source's current from its positive node through it, so an NMOS leg's current reads negative
SIGN = {"nmos": -1, "pmos": 1}

# the plan's medians, section Speed-accuracy bound, shown beside the project's own
PLAN = {"sky130": {"nmos": 1.13e18, "pmos": 6.2e17}, "sg13g2": {"nmos": 1.15e18, "pmos": 2.16e18}}

COMMAND = "python -m jalquad.analysis.bound"
DATA = Path(__file__).resolve().parents[2] / "doc" / "bound.toml"
OXIDE = re.compile(r"^\s*(toxe|epsrox|toxo|epsroxo)\s+(\S+)\s*$", re.M)


class BoundError(Exception):
    pass


def geometry(ratios, leg=0):
    """G of a diode with legs at the given ratios, judged at one leg: (1 + sum of the ratios) (1 + 1 / that leg's ratio)."""
    ratios = tuple(ratios)
    if not ratios or not all(math.isfinite(r) and r > 0 for r in ratios):
        raise ValueError(f"legs at ratios {ratios} are no mirror: each ratio must be a positive number")
    if not 0 <= leg < len(ratios):
        raise ValueError(f"a mirror of {len(ratios)} legs has no leg {leg}")
    return (1 + sum(ratios)) * (1 + 1 / ratios[leg])


def least_sigma(kn, pole_hz, gm_id, current, geometry):
    """The least ratio sigma that the bound allows a mirror at a pole, gm/ID, input current and geometry factor."""
    figures = {"kn": kn, "pole_hz": pole_hz, "gm_id": gm_id, "current": current, "geometry": geometry}
    for name, value in figures.items():
        if isinstance(value, bool) or not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value!r} is no positive number")
    return math.sqrt(pole_hz * gm_id * geometry / (kn * current))


def constant(kit_name, polarity, path=DATA):
    """The committed Kn in 1/J of a kit's nmos or pmos."""
    tables = read_data(path)
    kit_table = tables.get(kit_name)
    if not isinstance(kit_table, dict):
        raise BoundError(f"{path} holds no constants for kit {kit_name!r}; it holds {', '.join(sorted(tables)) or 'none'}")
    device = kit_table.get(polarity)
    if not isinstance(device, dict) or "kn" not in device:
        raise BoundError(f"{path} holds no constant for {polarity!r} on kit {kit_name}")
    return positive(device["kn"], f"{kit_name}.{polarity}.kn in {path}")


def positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise BoundError(f"{name} = {value!r} is no positive number")
    return float(value)


@dataclasses.dataclass(frozen=True)
class Mirror:
    """A diode and one output leg of ratio units, each unit a device of width in fingers, at an input current."""
    role: str
    current: float
    ratio: int
    width: float
    length: float
    fingers: int = 1

    @property
    def instances(self):
        return 1 + self.ratio


@dataclasses.dataclass(frozen=True)
class Point:
    mirror: Mirror
    gm_id: float
    pole: float
    ratio: float
    sigma: float

    @property
    def kn(self):
        return self.pole * self.gm_id * geometry((self.mirror.ratio,)) / (self.sigma ** 2 * self.mirror.current)

    @property
    def avt(self):
        """The threshold mismatch slope in V m that the sigma stands for, were it all threshold."""
        area = self.mirror.width * self.mirror.length
        return self.sigma / self.gm_id * math.sqrt(area / (1 + 1 / self.mirror.ratio))


def lengths(kit, device):
    steps = [device.lmin * (LONGEST / device.lmin) ** (step / (LENGTHS - 1)) for step in range(LENGTHS)]
    return [kit.snap(length * 1e9) / 1e9 for length in steps]


def widths(kit, device):
    """Widths on a log grid from the least width to WIDEST, each as fingers no wider than the kit allows, with its count."""
    found = []
    count = math.floor(math.log10(WIDEST / device.wmin) * WIDTHS_PER_DECADE + 1e-9)
    for step in range(count + 1):
        width = device.wmin * 10 ** (step / WIDTHS_PER_DECADE)
        fingers = math.ceil(width / device.wmax - 1e-9)
        found.append((fingers * kit.snap(width / fingers * 1e9) / 1e9, fingers))
    return found


def grid(kit):
    mirrors = []
    for role, device in kit.devices.items():
        for length in lengths(kit, device):
            for width, fingers in widths(kit, device):
                for current in CURRENTS:
                    for ratio in RATIOS:
                        mirrors.append(Mirror(role, current, ratio, width, length, fingers))
    return mirrors


def instance(kit, name, drain, gate, rail, mirror):
    device = kit.device(mirror.role).name
    unit = kit.length_suffix
    return (f"X{name} {drain} {gate} {rail} {rail} {device} w={mirror.width * 1e6:.6g}{unit} "
            f"l={mirror.length * 1e6:.6g}{unit} {FINGERS[kit.name]}={mirror.fingers}")


def rail(mirror):
    return "0" if mirror.role == "nmos" else "vdd"


def diode_lines(kit, mirror, tag, ac=False):
    """The mirror's diode and the source of its input current."""
    feed = f"vdd g{tag}" if mirror.role == "nmos" else f"g{tag} 0"
    return [f"I{tag} {feed} dc {mirror.current:g}{' ac 1' if ac else ''}",
            instance(kit, f"d{tag}", f"g{tag}", f"g{tag}", rail(mirror), mirror)]


def mirror_lines(kit, corner, mirror, tag, ac=False):
    """The diode, and the output leg with its drain held by a source at the output level."""
    level = kit.output_level if mirror.role == "nmos" else corner.vdd - kit.output_level
    lines = diode_lines(kit, mirror, tag, ac)
    lines += [instance(kit, f"o{tag}_{unit}", f"o{tag}", f"g{tag}", rail(mirror), mirror) for unit in range(mirror.ratio)]
    return lines + [f"Vo{tag} o{tag} 0 {level:g}"]


def probe(kit, name, role, figure):
    letter, current = PROBES[kit.name]
    return f"@{letter}.x{name}.{letter}{kit.device(role).name}[{current if figure == 'id' else figure}]"


def echo(name, value):
    return [f"let {name} = {value}", f'echo "{name} = $&{name}"']


def batches(mirrors, size):
    """The mirrors in order, in groups of at most INSTANCES instances, size giving each mirror's count."""
    groups, group, count = [], [], 0
    for mirror in mirrors:
        if group and count + size(mirror) > INSTANCES:
            groups.append(group)
            group, count = [], 0
        group.append(mirror)
        count += size(mirror)
    return groups + [group] if group else groups


def nominal_deck(kit, corner, group):
    lines = ["mirror operating points and gate-node poles", *ngspice.header(kit, corner), f"Vdd vdd 0 {corner.vdd:g}"]
    for index, mirror in enumerate(group):
        lines += mirror_lines(kit, corner, mirror, index, ac=True)
    lines += [".control", "op"]
    for index, mirror in enumerate(group):
        lines += echo(f"gm_{index}", probe(kit, f"d{index}", mirror.role, "gm"))
        lines += echo(f"id_{index}", f"abs({probe(kit, f'd{index}', mirror.role, 'id')})")
        lines += echo(f"iout_{index}", f"{SIGN[mirror.role]} * i(vo{index})")
        lines += echo(f"vg_{index}", f"v(g{index})")
    lines += [f"ac dec {PER_DECADE} {START:g} {STOP:g}"]
    lines += [f"let z_{index} = mag(v(g{index}))" for index in range(len(group))]
    lines += ["set wr_singlescale", "wrdata impedance.txt " + " ".join(f"z_{index}" for index in range(len(group))),
              ".endc", ".end"]
    return "\n".join(lines) + "\n"


def sample_deck(kit, corner, group, seed):
    lines = ["mirror ratios over mismatch", *ngspice.header(kit, corner, mismatch=True, seed=seed),
             f"Vdd vdd 0 {corner.vdd:g}"]
    for index, mirror in enumerate(group):
        for copy in range(SAMPLES):
            lines += mirror_lines(kit, corner, mirror, f"{index}_{copy}")
    lines += [".control", "op"]
    for index, mirror in enumerate(group):
        for copy in range(SAMPLES):
            lines += echo(f"iout_{index}_{copy}", f"{SIGN[mirror.role]} * i(vo{index}_{copy})")
    return "\n".join(lines + [".endc", ".end"]) + "\n"


def read_figures(folder, names):
    """The figures that a run printed to its run.log as name = number, each name exactly once."""
    path = Path(folder) / "run.log"
    if not path.is_file():
        raise BoundError(f"{path} is missing")
    printed = {}
    for name, text in ngspice.FIGURE.findall(path.read_text()):
        printed.setdefault(name, []).append(text)
    found = {}
    for name in names:
        texts = printed.get(name, [])
        if len(texts) != 1:
            raise BoundError(f"{path} prints {name} {len(texts)} times, not once")
        try:
            found[name] = ngspice.number(texts[0], name, folder)
        except ngspice.SimulationError as error:
            raise BoundError(str(error)) from None
    return found


def read_columns(path, count):
    try:
        return ngspice.read_table(path, count)
    except ngspice.SimulationError as error:
        raise BoundError(str(error)) from None


def pole(frequencies, impedance):
    """Where the impedance first falls 3 dB below its value at the sweep's start, by log-log interpolation."""
    frequencies, impedance = np.asarray(frequencies, float), np.abs(np.asarray(impedance, float))
    if len(frequencies) < 2 or frequencies.shape != impedance.shape:
        raise BoundError("the impedance sweep holds fewer than two points, or frequencies and values that differ in count")
    if not (np.all(np.isfinite(impedance)) and np.all(impedance > 0) and np.all(np.diff(frequencies) > 0)):
        raise BoundError("the impedance sweep holds a value that is no positive number, or frequencies out of order")
    edge = impedance[0] / math.sqrt(2)
    below = np.nonzero(impedance < edge)[0]
    if not below.size:
        raise BoundError(f"the impedance does not fall 3 dB by {frequencies[-1]:g} Hz")
    index = int(below[0])
    fraction = math.log(edge / impedance[index - 1]) / math.log(impedance[index] / impedance[index - 1])
    found = float(frequencies[index - 1] * (frequencies[index] / frequencies[index - 1]) ** fraction)
    # the value at the start stands for the low-frequency impedance only a decade or more below the pole
    if found < 10 * frequencies[0]:
        raise BoundError(f"the pole at {found:g} Hz lies within a decade of the sweep's start at {frequencies[0]:g} Hz")
    return found


def nominal(kit, mirrors, root, workers=2):
    """gm/ID of each mirror's diode, its gate-node pole and its nominal ratio Iout / (r Iin), on the nominal devices, or
    None for a mirror whose diode cannot carry its current with its gate between the supplies."""
    corner = kit.corner("tt")
    groups = batches(mirrors, lambda mirror: mirror.instances)
    decks = {f"deck{number:03d}": nominal_deck(kit, corner, group) for number, group in enumerate(groups, 1)}
    ngspice.run_all(kit, decks, root, workers)
    return [each for name, group in zip(decks, groups) for each in read_nominal(Path(root) / name, group, corner.vdd)]


def read_nominal(folder, group, vdd):
    names = [f"{figure}_{index}" for index in range(len(group)) for figure in ("gm", "id", "iout", "vg")]
    figures = read_figures(folder, names)
    table = read_columns(Path(folder) / "impedance.txt", 1 + len(group))
    found = []
    for index, mirror in enumerate(group):
        gm, current = figures[f"gm_{index}"], figures[f"id_{index}"]
        if not 0 < figures[f"vg_{index}"] < vdd:
            found.append(None)
            continue
        if gm <= 0 or current <= 0:
            raise BoundError(f"{folder}: mirror {index}'s diode is off (gm {gm:g}, id {current:g})")
        found.append({"gm_id": gm / current, "pole": pole(table[:, 0], table[:, 1 + index]),
                      "ratio": figures[f"iout_{index}"] / (mirror.ratio * mirror.current)})
    return found


def spread(kit, mirrors, root, workers=2):
    """The sigma of Iout / (r Iin) - 1 of each mirror over SAMPLES copies in one deck, each deck its own fixed seed."""
    corner = kit.corner("tt")
    groups = batches(mirrors, lambda mirror: SAMPLES * mirror.instances)
    decks = {f"deck{number:03d}": sample_deck(kit, corner, group, seed=number) for number, group in enumerate(groups, 1)}
    ngspice.run_all(kit, decks, root, workers)
    return [sigma for name, group in zip(decks, groups) for sigma in read_spread(Path(root) / name, group)]


def read_spread(folder, group):
    figures = read_figures(folder, [f"iout_{index}_{copy}" for index in range(len(group)) for copy in range(SAMPLES)])
    found = []
    for index, mirror in enumerate(group):
        errors = [figures[f"iout_{index}_{copy}"] / (mirror.ratio * mirror.current) - 1 for copy in range(SAMPLES)]
        sigma = statistics.stdev(errors)
        if sigma <= 0:
            raise BoundError(f"{folder}: the {SAMPLES} copies of mirror {index} are equal, so the run drew no mismatch")
        found.append(sigma)
    return found


def measure(kit, mirrors, root, workers=2):
    """Each mirror's point: its nominal figures and its sigma over mismatch."""
    figures = nominal(kit, mirrors, Path(root) / "nominal", workers)
    if outside := [mirror for mirror, each in zip(mirrors, figures) if each is None]:
        raise BoundError(f"the diode of {outside[0]} cannot carry its current with its gate between the supplies")
    sigmas = spread(kit, mirrors, Path(root) / "samples", workers)
    return [Point(mirror, sigma=sigma, **each) for mirror, each, sigma in zip(mirrors, figures, sigmas)]


def draws(kit, root, workers=2):
    """How the kit draws its mismatch: sigma(VGS) of SAMPLES diodes in one run, and of one diode over SAMPLES seeds."""
    corner = kit.corner("tt")
    check = Mirror("nmos", CHECK_CURRENT, 1, CHECK_SIZE, CHECK_SIZE)
    decks = {}
    for seed in range(1, SAMPLES + 1):
        lines = ["mismatch draws", *ngspice.header(kit, corner, mismatch=True, seed=seed), f"Vdd vdd 0 {corner.vdd:g}"]
        control = [".control", "op"]
        for role in kit.devices:
            diode = dataclasses.replace(check, role=role)
            for copy in range(SAMPLES):
                tag = f"{role}_{copy}"
                lines += diode_lines(kit, diode, tag)
                control += echo(f"vg_{tag}", f"v(g{tag})")
        decks[f"seed{seed:02d}"] = "\n".join(lines + control + [".endc", ".end"]) + "\n"
    ngspice.run_all(kit, decks, root, workers)
    runs = {name: read_figures(Path(root) / name, [f"vg_{role}_{copy}" for role in kit.devices for copy in range(SAMPLES)])
            for name in decks}
    found = {}
    for role in kit.devices:
        instances = statistics.stdev(runs["seed01"][f"vg_{role}_{copy}"] for copy in range(SAMPLES))
        seeds = statistics.stdev(figures[f"vg_{role}_0"] for figures in runs.values())
        found[role] = {"instances": instances, "seeds": seeds, "draw": draw(kit.device(role).name, instances, seeds)}
    return found


def draw(device, instances, seeds):
    """'instance' where the diodes of one run spread as one diode does over the seeds, 'run' where they are equal."""
    if seeds <= 0:
        raise BoundError(f"{device} gives the same diode over {SAMPLES} seeds: the kit drew no mismatch")
    if instances == 0:
        return "run"
    if not 1 / AGREEMENT <= instances / seeds <= AGREEMENT:
        raise BoundError(f"sigma(VGS) of {device} is {instances * 1e3:.2f} mV over the diodes of one run and "
                         f"{seeds * 1e3:.2f} mV over the seeds, more than {AGREEMENT:g} times apart, so the draws are "
                         "neither per instance nor per run")
    return "instance"


def oxide(kit, root):
    """Cox in F/m^2 of each device, from the oxide thickness and permittivity that its model reports to ngspice."""
    corner = kit.corner("tt")
    check = Mirror("nmos", CHECK_CURRENT, 1, 10e-6, 10e-6)
    lines = ["oxide", *ngspice.header(kit, corner), f"Vdd vdd 0 {corner.vdd:g}"]
    control = [".control", "op"]
    letter, _ = PROBES[kit.name]
    for role in kit.devices:
        lines += diode_lines(kit, dataclasses.replace(check, role=role), role)
        control.append(f'echo "model of {role}"')
        control.append(f"showmod {letter}.xd{role}.{letter}{kit.device(role).name} : toxe epsrox toxo epsroxo")
    ngspice.run(kit, "\n".join(lines + control + [".endc", ".end"]) + "\n", root)
    return read_oxide(Path(root) / "run.log", list(kit.devices))


def read_oxide(path, roles):
    """Cox of each role from showmod's lines after each 'model of ROLE' mark: toxe and epsrox of a BSIM4 model, or toxo
    and epsroxo of a PSP model, whichever pair the model gives."""
    path = Path(path)
    if not path.is_file():
        raise BoundError(f"{path} is missing")
    text = path.read_text()
    found = {}
    for role in roles:
        parts = re.split(rf"^model of {role}\s*$", text, flags=re.M)
        if len(parts) != 2:
            raise BoundError(f"{path} marks the model of {role} {len(parts) - 1} times, not once")
        block = re.split(r"^model of ", parts[1], flags=re.M)[0]
        values = {}
        for name, value in OXIDE.findall(block):
            if name in values:
                raise BoundError(f"{path} gives {name} of {role} twice")
            values[name] = value
        for thickness, permittivity in (("toxe", "epsrox"), ("toxo", "epsroxo")):
            if values.get(thickness, "?").strip("?"):
                break
        else:
            raise BoundError(f"{path} gives the model of {role} neither toxe nor toxo")
        try:
            figures = [float(values[thickness]), float(values.get(permittivity, "?"))]
        except ValueError:
            raise BoundError(f"{path}: {thickness} or {permittivity} of {role} is no number") from None
        if not all(math.isfinite(value) and value > 0 for value in figures):
            raise BoundError(f"{path}: {thickness} or {permittivity} of {role} is no positive number")
        found[role] = figures[1] * EPSILON_0 / figures[0]
    return found


def quartiles(values):
    """The first quartile, the median and the third quartile, with the median of an even count the mean of the two middle
    values."""
    values = list(values)
    if len(values) < 4:
        raise BoundError(f"{len(values)} points are too few for quartiles")
    first, middle, third = statistics.quantiles(values, n=4, method="inclusive")
    return first, statistics.median(values), third


def hand_constant(cox, avt):
    return 1 / (2 * math.pi * GATE_SHARE * cox * avt ** 2)


def summary(points, cox):
    first, middle, third = quartiles(point.kn for point in points)
    avt = statistics.median(point.avt for point in points)
    return {"points": len(points), "kn": middle, "kn_first_quartile": first, "kn_third_quartile": third, "avt": avt,
            "cox": cox, "hand": hand_constant(cox, avt), "gm_id_low": min(point.gm_id for point in points),
            "gm_id_high": max(point.gm_id for point in points)}


def sweep(kit, root, workers=2):
    """The whole sweep of one kit, its points written to root/points.csv, and the kit's table for the data file."""
    started = time.monotonic()
    root = Path(root)
    if root.exists():
        shutil.rmtree(root)
    root.mkdir(parents=True)

    # mismatch draws and Cox
    drawn = draws(kit, root / "draws", workers)
    if run_drawn := [role for role, figures in drawn.items() if figures["draw"] == "run"]:
        raise BoundError(f"{kit.name} draws the mismatch of {', '.join(run_drawn)} once a run, so the copies in one deck "
                         "would be one sample")
    cox = oxide(kit, root / "oxide")

    # nominal figures of the whole grid, then mismatch of the mirrors inside the gm/ID range
    mirrors = grid(kit)
    figures = nominal(kit, mirrors, root / "nominal", workers)
    kept = [(mirror, each) for mirror, each in zip(mirrors, figures) if each and GM_ID[0] <= each["gm_id"] <= GM_ID[1]]
    sigmas = spread(kit, [mirror for mirror, _ in kept], root / "samples", workers)
    points = [Point(mirror, sigma=sigma, **each) for (mirror, each), sigma in zip(kept, sigmas)]
    write_points(root / "points.csv", points)

    record = {"ngspice": ngspice.version(), "runs": str(root), "workers": workers,
              "minutes": round((time.monotonic() - started) / 60, 1), "mirrors": len(mirrors),
              "outside_supply": sum(each is None for each in figures)}
    for role, device in kit.devices.items():
        own = [point for point in points if point.mirror.role == role]
        record[role] = {"device": device.name, "lengths": lengths(kit, device), **summary(own, cox[role]),
                        "draw": drawn[role]["draw"], "sigma_vgs_instances": drawn[role]["instances"],
                        "sigma_vgs_seeds": drawn[role]["seeds"]}
    return record


def write_points(path, points):
    with open(path, "w", newline="") as stream:
        writer = csv.writer(stream)
        writer.writerow(["role", "current", "ratio", "width", "length", "fingers", "gm_id", "pole", "ratio_nominal",
                         "sigma", "kn", "avt"])
        for point in points:
            mirror = point.mirror
            writer.writerow([mirror.role, mirror.current, mirror.ratio, mirror.width, mirror.length, mirror.fingers,
                             point.gm_id, point.pole, point.ratio, point.sigma, point.kn, point.avt])


def read_data(path):
    path = Path(path)
    if not path.is_file():
        raise BoundError(f"{path} is missing: make bound KIT=... writes it")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise BoundError(f"{path} is no TOML: {error}") from None


def toml_value(value):
    if isinstance(value, str):
        return '"' + value.replace("\\", "\\\\").replace('"', '\\"') + '"'
    if isinstance(value, bool) or not isinstance(value, (int, float, list)):
        raise BoundError(f"{value!r} has no place in the data file")
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(each) for each in value) + "]"
    if not math.isfinite(value):
        raise BoundError(f"{value!r} is no finite number")
    return repr(value)


def toml_text(tables):
    lines = [f"# Generated by {COMMAND} --kit KIT (make bound KIT=...), which replaces its kit's tables; do not edit.",
             "# Figures are in SI units, so kn and hand are in 1/J, avt in V m, cox in F/m^2, lengths in m and sigma_vgs "
             "in V."]
    for kit_name in sorted(tables):
        lines += ["", f"[{kit_name}]"]
        nested = {key: value for key, value in tables[kit_name].items() if isinstance(value, dict)}
        lines += [f"{key} = {toml_value(value)}" for key, value in tables[kit_name].items() if key not in nested]
        for role, table in nested.items():
            lines += ["", f"[{kit_name}.{role}]", *(f"{key} = {toml_value(value)}" for key, value in table.items())]
    return "\n".join(lines) + "\n"


def write_data(path, kit_name, record):
    path = Path(path)
    tables = read_data(path) if path.is_file() else {}
    tables[kit_name] = record
    path.write_text(toml_text(tables))


FIGURES = ("kn", "kn_first_quartile", "kn_third_quartile", "avt", "cox", "hand", "points", "gm_id_low", "gm_id_high",
           "sigma_vgs_instances", "sigma_vgs_seeds")


def exponent(value):
    return f"{value:.3g}".replace("e+", "e")


def order(tables):
    """The plan's kits first, in its order, then any other kit by name."""
    return [name for name in PLAN if name in tables] + sorted(set(tables) - set(PLAN))


def kit_rows(kit_name, table, path):
    """Each device's figures from a kit's table of the data file, every one of them a positive number."""
    if not isinstance(table, dict):
        raise BoundError(f"{path}: {kit_name} is no table")
    rows = []
    for role in ("nmos", "pmos"):
        device = table.get(role)
        if not isinstance(device, dict):
            raise BoundError(f"{path} holds no {role} table for {kit_name}")
        figures = {key: positive(device.get(key), f"{kit_name}.{role}.{key} in {path}") for key in FIGURES}
        for key in ("device", "draw"):
            if not isinstance(device.get(key), str):
                raise BoundError(f"{path} gives no {key} for {kit_name}.{role}")
            figures[key] = device[key]
        lengths = device.get("lengths")
        if not isinstance(lengths, list) or not lengths or not all(isinstance(length, float) and length > 0
                                                                   for length in lengths):
            raise BoundError(f"{path} gives no lengths for {kit_name}.{role}")
        figures["lengths"] = lengths
        rows.append((role, figures))
    return rows


def kit_section(kit_name, table, path):
    rows = kit_rows(kit_name, table, path)
    for key in ("mirrors", "minutes", "workers"):
        positive(table.get(key), f"{kit_name}.{key} in {path}")
    if isinstance(table.get("outside_supply"), bool) or not isinstance(table.get("outside_supply"), int):
        raise BoundError(f"{path} gives no count of mirrors outside the supply for {kit_name}")
    for key in ("ngspice", "runs"):
        if not isinstance(table.get(key), str):
            raise BoundError(f"{path} gives no {key} for {kit_name}")
    kept = sum(int(figures["points"]) for _, figures in rows)
    lines = [f"### {kit_name.upper()}", "",
             "| device | Kn median (1/J) | Kn quartiles (1/J) | mirrors | gm/ID (1/V) | Avt from Monte Carlo (mV um) "
             "| Cox (fF/um^2) | 1 / (2 pi Cg Avt^2) (1/J) | median over hand |",
             "| --- | --- | --- | --- | --- | --- | --- | --- | --- |"]
    for _, figures in rows:
        lines.append(f"| {figures['device']} | {exponent(figures['kn'])} | {exponent(figures['kn_first_quartile'])} to "
                     f"{exponent(figures['kn_third_quartile'])} | {int(figures['points'])} | {figures['gm_id_low']:.1f} to "
                     f"{figures['gm_id_high']:.1f} | {figures['avt'] * 1e9:.2f} | {figures['cox'] * 1e3:.2f} | "
                     f"{exponent(figures['hand'])} | {figures['kn'] / figures['hand']:.2f} |")
    lines += ["", "| device | sigma(VGS) of the diodes of one run (mV) | sigma(VGS) of one diode over the seeds (mV) | "
              "draw |", "| --- | --- | --- | --- |"]
    for _, figures in rows:
        lines.append(f"| {figures['device']} | {figures['sigma_vgs_instances'] * 1e3:.2f} | "
                     f"{figures['sigma_vgs_seeds'] * 1e3:.2f} | per {figures['draw']} |")
    lines += ["", " ".join(f"The lengths of {figures['device']} are "
                           f"{', '.join(f'{length * 1e6:.3g}' for length in figures['lengths'])} um." for _, figures in rows)]
    lines += ["", f"Of the {table.get('mirrors')} mirrors of the grid, {kept} lay inside the gm/ID range, and "
              f"{table.get('outside_supply')} could not carry their current with the diode's gate inside the supply. The "
              f"sweep took {table.get('minutes')} minutes on {table.get('workers')} workers with {table.get('ngspice')}, "
              f"and its runs and each mirror's figures, in points.csv, are under {table.get('runs')}.", ""]
    return lines


def render(tables, path):
    """doc/bound.md from the data file's tables."""
    if not tables:
        raise BoundError(f"{path} holds no kit")
    levels = []
    for kit_name in order(tables):
        kit = kits.load(kit_name)
        levels.append(f"{kit.output_level:.2f} V on {kit_name.upper()}")
    lines = [f"<!-- Generated by {COMMAND} from {path}; do not edit. -->", "", "# Mirror speed-accuracy constant", "",
             "## Bound", "",
             "A simple mirror whose output leg carries r times its input current I, with its gate node's pole at f and its "
             "diode at gm/ID, has a ratio sigma that obeys", "",
             "    f (gm/ID) G / (sigma^2 I) <= Kn        G = 2 + r + 1/r", "",
             "The pole is gm over the node's gate capacitance Cg W L (1 + r), and a threshold mismatch of Avt / sqrt(W L) "
             "in each device gives sigma^2 = (gm/ID)^2 Avt^2 (1 + 1/r) / (W L). The left side is then 1 / (2 pi Cg Avt^2) "
             "whatever the sizes and the current. This is Kinget's speed-accuracy-power limit written for a mirror, and Kn "
             "is the kit's constant in 1/J. A gate capacitance below 2/3 Cox, as in moderate and weak inversion, raises "
             "the measured constant above the hand figure, while junction and overlap capacitance and mismatch beyond the "
             "threshold lower it.", "",
             "A diode with several legs of ratios r_j shares its node among all of them, so the factor for leg k is "
             "G = (1 + sum of r_j) (1 + 1/r_k). Legs of 1 and 0.5 give 5 at the first leg and 7.5 at the second, where "
             "single legs of those ratios give 4 and 4.5.", "",
             "## Use", "",
             f"These functions of jalquad.analysis.bound give the bound to the sizing study. They read the constants "
             f"from {path}.", "",
             "| function | returns |", "| --- | --- |",
             "| `constant(kit_name, polarity)` | the committed Kn in 1/J of the kit's nmos or pmos |",
             "| `geometry(ratios, leg=0)` | G of a diode with legs at the given ratios, judged at one leg |",
             "| `least_sigma(kn, pole_hz, gm_id, current, geometry)` | the least ratio sigma that the bound allows, "
             "sqrt(f (gm/ID) G / (Kn I)) |", "",
             "A kit or device that the data file does not hold raises an error rather than a default.", "",
             "## Method", "",
             "Each kit's devices are measured at tt with the kit's mismatch models, in ngspice, one thread a run. The grid "
             f"takes simple mirrors at input currents of {', '.join(f'{current * 1e6:g}' for current in CURRENTS)} uA and "
             f"ratios {' and '.join(str(ratio) for ratio in RATIOS)}, at {LENGTHS} lengths from the device's least length "
             f"to {LONGEST * 1e6:g} um on a log grid, and at widths from the least width to {WIDEST * 1e6:g} um, "
             f"{WIDTHS_PER_DECADE} a decade. A device wider than the kit's widest finger is split into fingers. The output "
             "leg is r units of the diode's size. Its drain is held by a voltage source whose current is the output, at "
             f"{' and '.join(levels)} for an NMOS mirror, and as far below the supply for a PMOS mirror.", "",
             "A nominal run gives the diode's gm/ID and the gate node's pole, which is where the impedance seen by a small "
             f"AC current into the diode node falls 3 dB below its value at {START:g} Hz. Mirrors whose diode lies at gm/ID "
             f"{GM_ID[0]:g} to {GM_ID[1]:g} /V are kept. Each kept mirror is then copied {SAMPLES} times into one deck "
             "with the kit's mismatch models, and its sigma is the standard deviation of Iout / (r Iin) - 1 over the "
             "copies. Each deck has a fixed seed, its number.", "",
             "Copies in one deck are independent samples only where the kit draws its mismatch on each instance, and both "
             f"kits do. Before the grid, {SAMPLES} diodes of {CHECK_SIZE * 1e6:g} um by {CHECK_SIZE * 1e6:g} um at "
             f"{CHECK_CURRENT * 1e6:g} uA run with seeds 1 to {SAMPLES}. The sweep goes on only where sigma(VGS) over the "
             f"diodes of one run and over one diode in all the runs agree within {AGREEMENT:g} times. On SKY130 the draw "
             "is a threshold shift, as the sizing study of mul4q on SKY130 found in its section Devices. On SG13G2, whose "
             "PSP models ngspice loads through OSDI, each instance draws its threshold, mobility, width and length.", "",
             "Each kept mirror gives Kn = f (gm/ID) G / (sigma^2 I), with I its input current, and an Avt of "
             "sigma / (gm/ID) sqrt(W L / (1 + 1/r)). The tables give the median and quartiles of Kn and the median of "
             "Avt over each device's mirrors. Cox is epsrox e0 / tox from the oxide parameters that the device's model "
             "reports to ngspice, toxe on BSIM4 and toxo on PSP. The hand constant is 1 / (2 pi Cg Avt^2) with "
             f"Cg = {fractions.Fraction(GATE_SHARE).limit_denominator(10)} Cox and the Avt of the same samples.", "",
             "## Constants", ""]
    for kit_name in order(tables):
        lines += kit_section(kit_name, tables[kit_name], path)

    lines += ["## Against the plan", "",
              "The plan, section Speed-accuracy bound, gives medians from a sweep of its own. The constants above stand on "
              "this project's runs alone.", "",
              "| kit | device | plan Kn (1/J) | Kn here (1/J) | here over plan |", "| --- | --- | --- | --- | --- |"]
    for kit_name in order(tables):
        for role, figures in kit_rows(kit_name, tables[kit_name], path):
            planned = PLAN.get(kit_name, {}).get(role)
            if planned is None:
                lines.append(f"| {kit_name.upper()} | {figures['device']} | none | {exponent(figures['kn'])} | |")
            else:
                lines.append(f"| {kit_name.upper()} | {figures['device']} | {exponent(planned)} | {exponent(figures['kn'])} | "
                             f"{figures['kn'] / planned:.2f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--root", type=Path, default=Path("build/bound"))
    parser.add_argument("--data", type=Path, default=Path("doc/bound.toml"))
    parser.add_argument("--out", type=Path, default=Path("doc/bound.md"))
    options = parser.parse_args(argv)
    try:
        kit = kits.load(options.kit)
        record = sweep(kit, options.root / kit.name, options.workers)
        write_data(options.data, kit.name, record)
        text = render(read_data(options.data), options.data)
    except (BoundError, ngspice.SimulationError, ValueError, RuntimeError) as error:
        print(f"bound: {error}", file=sys.stderr)
        return 1
    options.out.write_text(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
