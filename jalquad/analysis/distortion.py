"""The Distortion section of the sizing study: THD of Iout from the cell's DC transfer curve, and how much of it the
K-mismatch law (31) explains with each corner's delta taken from L1's operating point."""

import argparse
import math
import pickle
import sys
from pathlib import Path

import numpy as np

from .. import configuration as configurations
from .. import kit as kits
from ..blocks import sizes
from ..blocks.multiplier import copy_fingers
from . import hand, ngspice
from .study import IB, StudyError, at_point, deck, heading, operating_points, read_columns, row

# the thd bench's operands: Ix = AMPLITUDE sin at Iy = IY DC
AMPLITUDE = 10e-6
IY = 10e-6
HARMONICS = range(2, 10)
SAMPLES = 256

# L1's bias over IB, a, for the THD of (31) against the input scale, each with inputs scaled by s = sqrt(a)
SCALES = (0.25, 0.5, 0.75, 1.0)

# The design at a = 0.5 and at a = 1 on each kit: L1 and L2 at a of the bias pair's units, the copies at input_scale
# times trim. SKY130 takes the first design's copies at a = 0.5 and the redesign's at a = 1; SG13G2's copies run at
# ratio 1 at either.
VARIANTS = {
    "sky130": {0.5: {"input_scale": 0.7071, "trim": 0.984}, 1.0: {"input_scale": 1.0, "trim": 0.95}},
    "sg13g2": {0.5: {"input_scale": 0.7071, "trim": 1.0}, 1.0: {"input_scale": 1.0, "trim": 1.0}},
}

SIGNOFF = Path("signoff")


def static_transfer(kit, design, root, workers=2, folder="thd"):
    """Iout against Ix from -10.5 to +10.5 uA at Iy = 10 uA, at every corner, as {corner: (Ix, Iout)}."""
    decks = {corner.name: deck(kit, corner, design, at_point(0.0, IY) + ["dc Ix -10.5u 10.5u 0.05u", "set wr_singlescale",
                                                                         "wrdata transfer.txt i(vout)"])
             for corner in kit.corners}
    ngspice.run_all(kit, decks, Path(root) / folder, workers)
    found = {}
    for name in decks:
        data = read_columns(Path(root) / folder / name / "transfer.txt", 2)
        found[name] = (data[:, 0], data[:, 1])
    return found


def static_thd(kit, design, root, workers=2):
    """THD of Iout for Ix = 10 uA sin at Iy = 10 uA from the DC transfer curve, harmonics 2 to 9: the distortion that
    the cell's static law gives, without its dynamics."""
    return {name: harmonic_distortion(inputs, outputs, AMPLITUDE)
            for name, (inputs, outputs) in static_transfer(kit, design, root, workers).items()}


def sine_samples(amplitude, samples=SAMPLES):
    """amplitude sin over one period, at samples equally spaced phases."""
    return amplitude * np.sin(2 * math.pi * np.arange(samples) / samples)


def harmonics(inputs, outputs, amplitude, samples=SAMPLES):
    """The spectrum of outputs(amplitude sin) over one period, over its fundamental, from the DC term to the 9th
    harmonic, as complex numbers."""
    inputs, outputs = np.asarray(inputs, dtype=float), np.asarray(outputs, dtype=float)
    if len(inputs) < 2 or len(inputs) != len(outputs) or not np.all(np.isfinite(inputs)) or not np.all(np.isfinite(outputs)):
        raise StudyError("the transfer curve is not two equal columns of finite numbers")
    if np.any(np.diff(inputs) <= 0):
        raise StudyError("the transfer curve's inputs do not rise")
    if not inputs[0] <= -amplitude or not amplitude <= inputs[-1]:
        raise StudyError("the transfer curve does not span the amplitude on both sides")
    spectrum = np.fft.rfft(np.interp(sine_samples(amplitude, samples), inputs, outputs))
    if abs(spectrum[1]) <= 1e-9 * np.abs(spectrum).max():
        raise StudyError("the transfer curve has no fundamental")
    return spectrum[:max(HARMONICS) + 1] / spectrum[1]


def harmonic_distortion(inputs, outputs, amplitude, samples=SAMPLES):
    """THD in % of outputs(amplitude sin) over one period, from harmonics 2 to 9."""
    ratios = harmonics(inputs, outputs, amplitude, samples)
    return float(math.sqrt(sum(abs(ratios[k]) ** 2 for k in HARMONICS)) * 100)


def signed_harmonic(ratios, k):
    """The kth harmonic over the fundamental, in %, signed so that a term c x^k of a transfer g x + c x^k gives the sign
    of c / g: the kth harmonic of sin^k leads the fundamental's phase by (k - 1) quarter turns."""
    return float((1j ** (k - 1) * ratios[k]).real * 100)


def rest_distortion(ratios, model):
    """THD in % of the difference of two spectra over their fundamentals, harmonics 2 to 9: the part of the first
    distortion that the second does not give."""
    return float(math.sqrt(sum(abs(ratios[k] - model[k]) ** 2 for k in HARMONICS)) * 100)


def k_delta(kn, kp):
    """K and delta of (30) from the NMOS's and the PMOS's K, as KNMOS = K (1 - delta / 2) and KPMOS = K (1 + delta / 2)."""
    for name, value in (("K of the NMOS", kn), ("K of the PMOS", kp)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
            raise StudyError(f"{name} = {value!r} is not a positive finite number")
    k = (kn + kp) / 2
    return k, (kp - kn) / k


def device_k(devices, prefix, units):
    """K = gm^2 / (4 ID) and gm / ID of the units prefix1 .. prefixN of a loop side, from their summed gm and ID."""
    if not isinstance(devices, dict):
        raise StudyError(f"the operating point of {prefix} is not a table of devices")
    expected = {f"{prefix}{index}" for index in range(1, units + 1)}
    present = {name for name in devices if name.startswith(prefix) and name[len(prefix):].isdigit()}
    if missing := sorted(expected - present):
        raise StudyError(f"the operating point has no {', '.join(missing)}")
    if extra := sorted(present - expected):
        raise StudyError(f"the operating point has {', '.join(extra)}, beyond the design's {units} units of {prefix}")
    gm = current = 0.0
    for name in sorted(expected):
        figures = devices[name]
        for parameter in ("gm", "id"):
            value = figures.get(parameter) if isinstance(figures, dict) else None
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise StudyError(f"the operating point gives {parameter} of {name} as {value!r}")
        if figures["gm"] <= 0:
            raise StudyError(f"the operating point gives gm of {name} as {figures['gm']!r}, not a positive figure")
        if figures["id"] == 0:
            raise StudyError(f"the operating point gives {name} no current")
        gm += figures["gm"]
        current += abs(figures["id"])
    return gm ** 2 / (4 * current), gm / current


def loop_mismatch(point, units):
    """K of L1's NMOS and PMOS, delta, and their gm/ID, from a corner's operating point at zero input."""
    try:
        devices = point["devices"][0]
    except (KeyError, IndexError, TypeError):
        raise StudyError("the corner's operating point holds no devices at zero input") from None
    kn, gm_id_n = device_k(devices, "ml1n", units)
    kp, gm_id_p = device_k(devices, "ml1p", units)
    k, delta = k_delta(kn, kp)
    return {"kn": kn, "kp": kp, "k": k, "delta": delta, "gm_id_n": gm_id_n, "gm_id_p": gm_id_p}


def structure(design):
    """a, L1's bias over IB, and s, the copies' common ratio, of a design."""
    pair, loop = design["pair_units"], design["loop_units"]
    if pair <= 0 or loop <= 0:
        raise StudyError(f"a design of {pair} pair units and {loop} loop units has no loop scale")
    return loop / pair, design["input_scale"] * design["trim"]


def cut_off(ib, mismatch, scale):
    """The inputs of a loop at scale of the bias pair's widths past which (31) leaves its PMOS, and its NMOS, without
    current: where sqrt(Io) or sqrt(Io - Iin) reaches zero."""
    kn, kp = 1 - mismatch / 2, 1 + mismatch / 2
    return -scale * ib * (1 + math.sqrt(kn / kp)) ** 2, scale * ib * (1 + math.sqrt(kp / kn)) ** 2


def loop_current(current, ib, mismatch, scale):
    """Io, the PMOS current, of one loop from (31), and whether a device is cut off. Past a cut-off the device that
    (31) leaves without current carries none, and the other carries the input."""
    low, high = cut_off(ib, mismatch, scale)
    margin = 1e-9 * scale * ib
    if current <= low + margin:
        return 0.0, True
    if current >= high - margin:
        return current, True
    try:
        return hand.solve_k_mismatch(current, ib, mismatch, True, scale), False
    except ValueError as error:
        raise StudyError(str(error)) from None


def mismatch_transfer(mismatch, a, s, ib=IB, iy=IY, amplitude=AMPLITUDE):
    """Iout against Ix from (31) for the design's structure, at the sine's sample points, and how many of them cut a
    device off: L1 at a IB without input, L2 with -s (Ix + Iy), L3 and L4 at a IB / 2 with -s Ix / 2 and -s Iy / 2,
    and Iout = Io1 + Io2 - 2 (Io3 + Io4)."""
    inputs = np.unique(np.concatenate([[-amplitude, amplitude], sine_samples(amplitude)]))
    fixed = [loop_current(0.0, ib, mismatch, a), loop_current(-s * iy / 2, ib, mismatch, a / 2)]
    outputs, clipped = [], sum(cut for _, cut in fixed)
    for x in inputs:
        two, cut2 = loop_current(-s * (x + iy), ib, mismatch, a)
        three, cut3 = loop_current(-s * x / 2, ib, mismatch, a / 2)
        outputs.append(fixed[0][0] + two - 2 * (three + fixed[1][0]))
        clipped += cut2 + cut3
    return inputs, np.array(outputs), clipped


def hd2_first_order(mismatch, a, s, ib=IB, amplitude=AMPLITUDE):
    """HD2 of Iout in % from (32) to first order in delta, signed as signed_harmonic signs it. A loop at scale a has (32)'s
    cubic term as -delta Iin^3 / (128 a^2 IB^2). L2 at a with -s (Ix + Iy), less L3 and L4 twice at a / 2 with -s Ix / 2
    and -s Iy / 2, leave
    3 delta s^3 Ix Iy (Ix + Iy) / (128 a^2 IB^2) in Iout; (32)'s square term leaves only Ix Iy, which is linear in Ix
    at a DC Iy. Against the fundamental s^2 Iy / (8 a IB) that gives 3 delta s A / (32 a IB)."""
    return 3 * mismatch * s * amplitude / (32 * a * ib) * 100


def thd_limits(kit, root=None):
    """The thd row's and its stretch row's limits in %, from the signoff configuration of the kit's mul4q."""
    path = Path(SIGNOFF if root is None else root) / f"mul4q_{kit.name}.toml"
    if not path.is_file():
        raise StudyError(f"there is no signoff configuration {path}")
    found = {spec["name"]: spec.get("max") for spec in configurations.read(path).get("spec", [])}
    if found.get("thd") is None or found.get("thd_stretch") is None:
        raise StudyError(f"{path} gives no greatest value of thd and of thd_stretch")
    return found["thd"], found["thd_stretch"]


def variants_of(kit_name):
    if kit_name not in VARIANTS:
        raise StudyError(f"there are no settings of a to compare on {kit_name}")
    return VARIANTS[kit_name]


def variant(design, a, kit_name="sky130"):
    """The design with L1 and L2 at a of the bias pair's units and the kit's copies at a."""
    units = design["pair_units"] * a
    if units != int(units) or int(units) % 2:
        raise StudyError(f"{design['pair_units']} pair units give no even loop at a = {a:g}")
    return dict(design, loop_units=int(units), **variants_of(kit_name)[a])


def trim_note(design):
    """The length of the copies' trim fingers, which the block's copy_fingers sets from the copy ratio."""
    ratio = design["input_scale"] * design["trim"]
    if not 0 < ratio < 1:
        return ""
    lengths = sorted({copy_fingers(design[kind][1], design[kind][2], ratio)[1] for kind in ("copy_p", "copy_n")})
    shown = " and ".join(f"{one * 1e6:.3g}" for one in lengths)
    return f"; at a copy ratio of {ratio:g} its copies' trim fingers are {shown} um long"


def spectra(transfers):
    return {name: harmonics(inputs, outputs, AMPLITUDE).tolist() for name, (inputs, outputs) in transfers.items()}


def distortion_data(kit, design, root, workers, op):
    """The distortion study of design, with op the study's operating points, as a picklable mapping."""
    corners = [corner.name for corner in kit.corners]
    a, s = structure(design)
    limits = thd_limits(kit)
    settings = variants_of(kit.name)
    missing = [name for name in corners if name not in op]
    if missing:
        raise StudyError(f"the operating points hold no {', '.join(missing)}")
    mismatch = {name: loop_mismatch(op[name], design["loop_units"]) for name in corners}

    model = {}
    for name in corners:
        inputs, outputs, clipped = mismatch_transfer(mismatch[name]["delta"], a, s)
        model[name] = {"ratios": harmonics(inputs, outputs, AMPLITUDE).tolist(), "clipped": clipped}

    folder = Path(root) / "distortion"
    static = spectra(static_transfer(kit, design, folder, workers, "static"))
    # the same cell with each loop and conveyor NMOS's body on its own source rather than on the shared p-well
    body = spectra(static_transfer(kit, dict(design, loop_body="source"), folder, workers, "body"))

    worst = max(corners, key=lambda name: thd_of(model[name]["ratios"]))
    scales = []
    for scale in SCALES:
        inputs, outputs, clipped = mismatch_transfer(mismatch[worst]["delta"], scale, math.sqrt(scale))
        scales.append({"a": scale, "s": math.sqrt(scale), "l2_peak": math.sqrt(scale) * (AMPLITUDE + IY) / (scale * IB),
                       "ratios": harmonics(inputs, outputs, AMPLITUDE).tolist(), "clipped": clipped})

    variants = {}
    for scale in settings:
        other = variant(design, scale, kit.name)
        one = {"settings": {key: other[key] for key in ("loop_units", "input_scale", "trim")}, "is_design": other == design}
        if other == design:
            one["thd"] = {name: thd_of(static[name]) for name in corners}
        else:
            try:
                transfers = static_transfer(kit, other, folder, workers, f"a{scale:g}")
            except (ngspice.SimulationError, ValueError) as error:
                # a setting that the design's devices cannot build, such as a trim finger past the kit's lengths, has no
                # figure and says why
                one["error"] = str(error) + trim_note(other)
            else:
                one["thd"] = {name: harmonic_distortion(inputs, outputs, AMPLITUDE)
                              for name, (inputs, outputs) in transfers.items()}
        variants[scale] = one

    return {"a": a, "s": s, "mismatch": mismatch, "model": model, "static": static, "body": body, "worst": worst,
            "scales": scales, "variants": variants, "limits": limits, "loop_body": design["loop_body"]}


def thd_of(ratios):
    return float(math.sqrt(sum(abs(ratios[k]) ** 2 for k in HARMONICS)) * 100)


def listed(names):
    names = list(names)
    return ", ".join(names[:-1]) + " and " + names[-1] if len(names) > 1 else "".join(names)


def distortion_section(data, corners):
    a, s, mismatch, model, static, body = data["a"], data["s"], data["mismatch"], data["model"], data["static"], data["body"]
    limit, stretch = data["limits"]
    worst = data["worst"]
    shared = "the substrate" if data.get("loop_body") == "substrate" else "the shared p-well"
    verdict = lambda value, bound: "meets" if value <= bound else "misses"
    lines = ["## Distortion", "",
             f"THD is taken for Ix = {AMPLITUDE * 1e6:g} uA sin at Iy = {IY * 1e6:g} uA DC over harmonics 2 to 9, as the thd "
             "bench takes it. The static THD is that of the cell's DC transfer curve from ngspice, without its dynamics. The "
             "THD of (31) solves each loop exactly from (31) with the corner's delta, in the design's structure: L1 at "
             f"a IB without input, L2 with -s (Ix + Iy), L3 and L4 at a IB / 2 with -s Ix / 2 and -s Iy / 2, and Iout = Io1 "
             f"+ Io2 - 2 (Io3 + Io4), where a = {a:g} is L1's units over the bias pair's and s = {s:.4g} is the input scale "
             "times the trim. Without mismatch this Iout is exactly linear in Ix, so all of its distortion is delta's.", "",
             "Delta comes from L1's devices at zero input. K = gm^2 / (4 ID) of each side, over its units together, and "
             "KNMOS = K (1 - delta / 2), KPMOS = K (1 + delta / 2) as in (30), with Io on the PMOS as the design has it "
             "(hand.py's io_on_pmos). gm/ID gives the inversion level: the square law, under which gm^2 / (4 ID) is K, "
             "holds in strong inversion, and gm/ID near 10 /V is moderate inversion, where this K is an effective one.", ""]
    lines += heading(["corner", "K NMOS (uA/V^2)", "K PMOS (uA/V^2)", "delta", "NMOS gm/ID (1/V)", "PMOS gm/ID (1/V)"])
    for name in corners:
        one = mismatch[name]
        lines.append(row([name, f"{one['kn'] * 1e6:.0f}", f"{one['kp'] * 1e6:.0f}", f"{one['delta']:+.3f}",
                          f"{one['gm_id_n']:.2f}", f"{one['gm_id_p']:.2f}"]))

    lines += ["", "Each harmonic is signed against the fundamental, so that a term c Ix^k of the transfer gives the sign of "
              "c over the gain. The rest is the static spectrum less that of (31), each over its own fundamental: what (31) "
              f"does not give, which belongs to the terms it leaves out (the inversion level, the body effect of {shared}, "
              "channel-length modulation) and to the rest of the cell. The last column is the static HD2 of the same "
              f"cell with each loop and conveyor NMOS's body on its own source instead of {shared}, which takes the "
              "body effect out of the loops; the conveyors' copies are exact by KCL whatever their law.", ""]
    lines += heading(["corner", "THD of (31) (%)", "HD2 of (31) (%)", "static THD (%)", "static HD2 (%)", "static HD3 (%)",
                      "rest THD (%)", "rest HD2 (%)", "static HD2, bodies on sources (%)"])
    rest, hd2, hd2_model, body_shift = {}, {}, {}, {}
    for name in corners:
        mine, theirs = model[name]["ratios"], static[name]
        hd2[name], hd2_model[name] = signed_harmonic(theirs, 2), signed_harmonic(mine, 2)
        rest[name] = hd2[name] - hd2_model[name]
        body_shift[name] = signed_harmonic(body[name], 2) - hd2[name]
        lines.append(row([name, f"{thd_of(mine):.2f}", f"{hd2_model[name]:+.2f}", f"{thd_of(theirs):.2f}",
                          f"{hd2[name]:+.2f}", f"{signed_harmonic(theirs, 3):+.2f}", f"{rest_distortion(theirs, mine):.2f}",
                          f"{rest[name]:+.2f}", f"{signed_harmonic(body[name], 2):+.2f}"]))

    deltas = [mismatch[name]["delta"] for name in corners]
    slope, offset = np.polyfit(deltas, [hd2[name] for name in corners], 1) if len(set(deltas)) > 1 else (math.nan, math.nan)
    static_worst = max(corners, key=lambda name: thd_of(static[name]))
    against = [name for name in corners if hd2[name] * hd2_model[name] < 0]
    beyond = [name for name in corners if name not in against and abs(hd2_model[name]) > abs(hd2[name])]
    within = [name for name in corners if name not in against and name not in beyond]
    # the body effect's part of the static HD2 is what moving the bodies to the sources takes away
    body_part = {name: -body_shift[name] for name in corners}
    remaining = {name: rest[name] - body_part[name] for name in corners}
    span = lambda values: f"{min(values):+.2f} to {max(values):+.2f} %"
    lines += ["", f"The static THD is worst at {static_worst}, {thd_of(static[static_worst]):.2f} %, where (31) gives "
              f"{thd_of(model[static_worst]['ratios']):.2f} % from delta {mismatch[static_worst]['delta']:+.3f}."]
    if against:
        where = "every corner" if len(against) == len(corners) else listed(against)
        lines[-1] += (f" At {where} the HD2 of (31) has the opposite sign to the static HD2, so (31) explains "
                      "none of that HD2, and the rest's HD2 is larger than the static HD2 itself.")
    if beyond:
        lines[-1] += f" At {listed(beyond)} (31) gives more HD2 than the static transfer has, and the rest takes back the excess."
    if within:
        lines[-1] += f" At {listed(within)} (31) gives part of the static HD2, with the same sign."
    first_order = hd2_first_order(1.0, a, s)
    if math.isfinite(slope):
        lines[-1] += (f" Over the corners the static HD2 follows delta along a least-squares line of slope {slope:+.2f} % "
                      f"per unit delta, against {first_order:+.2f} % per unit delta from (31) to first order, and that line "
                      f"meets delta = 0 at {offset:+.2f} %.")
        if abs(slope - first_order) <= 0.25 * abs(first_order):
            lines[-1] += (" (31) therefore gives the spread of the HD2 over the corners but not its level, which the rest "
                          f"sets: an HD2 of {span(rest.values())}.")
    lines[-1] += (f" With the loop and conveyor NMOS bodies on their sources the static HD2 moves by {span(body_shift.values())}, so "
                  f"the body effect of {shared} gives {span(body_part.values())} of the rest's HD2, and the "
                  f"inversion level, channel-length modulation and the rest of the cell give {span(remaining.values())}.")
    clipped = [name for name in corners if model[name]["clipped"]]
    if clipped:
        lines.append(f"(31) cuts a loop device off at {listed(clipped)}, where that device is taken to carry nothing.")
    lines += [""]

    low, _ = cut_off(IB, mismatch[worst]["delta"], 1)
    lines += ["### THD against the input scale", "",
              f"(31) at {worst}'s delta ({mismatch[worst]['delta']:+.3f}, the largest THD of (31) above) for L1 at a IB with "
              "the inputs scaled by s = sqrt(a), which keeps the gain. L2's input reaches s (|Ix| + |Iy|), so its largest "
              f"|Iin| over its bias a IB is 2 / sqrt(a); (10) allows 4 without mismatch, and (31) at this delta cuts L2's "
              f"PMOS off at {-low / IB:.2f}.", ""]
    lines += heading(["a", "s", "largest L2 |Iin| / bias", f"THD of (31) at {worst} (%)", "HD2 of (31) (%)",
                      f"thd ({limit:g} %)", f"thd_stretch ({stretch:g} %)"])
    for one in data["scales"]:
        thd = thd_of(one["ratios"])
        lines.append(row([f"{one['a']:g}", f"{one['s']:.4f}", f"{one['l2_peak']:.2f}", f"{thd:.2f}",
                          f"{signed_harmonic(one['ratios'], 2):+.2f}", verdict(thd, limit), verdict(thd, stretch)]))
    cut = [f"{one['a']:g}" for one in data["scales"] if one["clipped"]]
    lines += ["", "These verdicts are those of (31) alone, without the rest above; the cell's own are those of the static "
              "THD below."]
    if cut:
        lines[-1] += (f" At a = {listed(cut)} a loop device is past its cut-off over part of the period, where (31) has no "
                      "root with both devices on. That device is taken to carry nothing there, so the figure is the square "
                      "law's with cut-off rather than (31)'s alone.")
    lines += [""]

    lines += ["The static THD of the design itself at a = 0.5 and at a = 1, with the copies of each setting:", ""]
    simulated = [(scale, one) for scale, one in data["variants"].items() if "thd" in one]
    labels = {}
    for scale, one in data["variants"].items():
        settings = one["settings"]
        labels[scale] = (f"a = {scale:g} (loop_units {settings['loop_units']}, input_scale {settings['input_scale']:g}, trim "
                         f"{settings['trim']:g}{', the design' if one['is_design'] else ''})")
    lines += heading(["corner"] + [labels[scale] + " (%)" for scale, _ in simulated])
    for name in corners:
        lines.append(row([name] + [f"{one['thd'][name]:.2f}" for _, one in simulated]))
    lines += [""]
    lines += heading(["setting", "worst static THD (%)", "worst corner", f"thd ({limit:g} %)", f"thd_stretch ({stretch:g} %)"])
    for scale, one in data["variants"].items():
        if "thd" not in one:
            lines.append(row([labels[scale], "none", "none", "not simulated", "not simulated"]))
            continue
        name = max(corners, key=lambda corner: one["thd"][corner])
        lines.append(row([labels[scale], f"{one['thd'][name]:.2f}", name, verdict(one["thd"][name], limit),
                          verdict(one["thd"][name], stretch)]))
    for scale, one in data["variants"].items():
        if "error" in one:
            lines += ["", f"The setting a = {scale:g} could not be simulated with the design's devices "
                      f"({one['error']}), so it has no figure."]
    return lines + [""]


def main(argv=None):
    """The distortion study of one design on its own, with the study's operating points, printed as its section."""
    parser = argparse.ArgumentParser(prog="python -m jalquad.analysis.distortion")
    parser.add_argument("--kit", default="sky130")
    parser.add_argument("--design", choices=("redesign", "first"), default="redesign",
                        help="sizes.MUL4Q, or sizes.FIRST, the first design")
    parser.add_argument("--root", type=Path, default=Path("build/distortion"))
    parser.add_argument("--workers", type=int, default=2)
    options = parser.parse_args(argv)
    try:
        kit = kits.load(options.kit)
        design = (sizes.MUL4Q if options.design == "redesign" else sizes.FIRST)[kit.name]
        op, _ = operating_points(kit, design, options.root, options.workers)
        data = distortion_data(kit, design, options.root, options.workers, op)
        (options.root / "distortion.pickle").write_bytes(pickle.dumps(data))
    except (StudyError, ngspice.SimulationError, ValueError, KeyError) as error:
        print(f"distortion: {error}", file=sys.stderr)
        return 1
    print("\n".join(distortion_section(data, [corner.name for corner in kit.corners])))
    return 0


if __name__ == "__main__":
    sys.exit(main())
