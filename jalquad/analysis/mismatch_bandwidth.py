"""Decision 3 of the sizing study, mismatch against bandwidth: gain spread, offset and bandwidth with path B's mirror and
the copies at several gate areas."""

import math
from pathlib import Path

from . import schematic
from .area import area_estimate
from .devices import mismatch_slopes
from .mismatch import sensitivities, settle, shares, total
from .poles import path_bandwidths
from .study import POINTS, gain_ratios, heading, row


def scaled(design, path=1.0, copies=1.0):
    """The design with path B's mirror and the copies at path and copies times their gate area, W/L kept."""
    found = dict(design)
    for key, factor in (("path_b", path), ("copy_p", copies), ("copy_n", copies)):
        polarity, width, length = design[key]
        found[key] = (polarity, width * math.sqrt(factor), length * math.sqrt(factor))
    return found


AREAS = tuple((path, copies) for path in (1, 4, 16) for copies in (1, 4, 16))


def trade_off(kit, design, root, workers=2):
    """Gain spread, offset and bandwidth at tt for path B's mirror and the copies at several gate areas."""
    tt = [kit.corner("tt")]
    slopes = mismatch_slopes(kit)
    found = []
    for path, copies in AREAS:
        variant = scaled(design, path, copies)
        folder = Path(root) / "trade" / f"path{path:g}_copies{copies:g}"
        sens, instances = sensitivities(kit, variant, folder, workers, corners=tt)
        op = iout_at(kit, variant, folder, tt[0], workers)
        offset, gain = shares(sens["tt"], instances, slopes)
        spread = [3 * math.sqrt(sum(values[i] ** 2 for values in gain.values())) for i in range(len(POINTS))]
        nominal = gain_ratios(op)
        bands = path_bandwidths(kit, variant, folder, corners=tt, workers=workers)["tt"]
        _, parts = schematic.multiplier(kit, variant)
        found.append({"path": path, "copies": copies, "spread": max(spread), "area": area_estimate(kit, parts)["diffusion"],
                      "reach": (min(g - d for g, d in zip(nominal, spread)), max(g + d for g, d in zip(nominal, spread))),
                      "offset": abs(op[0]) + 3 * total(offset), "bandwidth": min(bands)})
    return found


def iout_at(kit, design, root, corner, workers=2):
    """Iout at (0, 0) and at the four points, at one corner, each point reached from zero input."""
    return [point["iout"] for point in settle(kit, design, root, workers, [corner])[corner.name]]


def trade_off_section(data, offset_shares, first_design):
    options = data["options"]
    lines = ["## Decision 3: mismatch against bandwidth", "",
             "Path B's mirror and the copies at several multiples of their present gate area, W/L kept so that gm/ID "
             "stays, at tt. Each gain spread is the worst 3 sigma of the four points from the shares, the reach is the "
             "lowest and highest mean +- 3 sigma, the offset is |mean| + 3 sigma, and the bandwidth the least of the four "
             "AC cases.", ""]
    lines += heading(["path B area", "copy area", "gain 3 sigma", "gain reach", "offset (uA)", "bandwidth (MHz)"])
    for option in options:
        lines.append(row([f"{option['path']:g}x", f"{option['copies']:g}x", f"{option['spread']:.3f}",
                          f"{option['reach'][0]:.3f} to {option['reach'][1]:.3f}", f"{option['offset'] * 1e6:.2f}",
                          f"{option['bandwidth'] / 1e6:.0f}"]))
    first, last = options[0], options[-1]
    scale = data["design"]["loop_units"] / data["design"]["pair_units"]
    lines += ["", f"The design point is the first row. Even at {last['path']:g} times path B's area and {last['copies']:g} times "
              f"the copies' the gain reaches {last['reach'][0]:.3f} to {last['reach'][1]:.3f} at {last['bandwidth'] / 1e6:.0f} MHz, "
              f"with {last['area'] / first['area']:.1f} times the diffusion, so neither lever closes gain_mismatch within the "
              "area row, and each one costs bandwidth. The row it predicts to miss, and by how much, is in the next part.", "",
              "The loops' own share of the offset stays whatever path B and the copies cost: at tt L1 to L4 give "
              f"{3 * math.sqrt(sum(offset_shares['tt'][g] ** 2 for g in ('L1', 'L2', 'L3', 'L4'))) * 1e6:.2f} uA of 3 sigma. "
              "Loop bias below IB with unscaled inputs would raise the product against the linear terms, but a direct path "
              "A cannot scale its output back, so the gain would move by 1/a. With the inputs scaled by sqrt(a) as well, "
              "the gain stays, the product rises by 1/sqrt(a) against the linear terms, and each path carries a times its "
              f"DC current. L2 reaches its input limit (10) at |Ix + Iy| = 4 sqrt(a) IB. The design takes a = {scale:g}, at "
              f"which that limit is {4 * math.sqrt(scale) * 10:.0f} uA and L2's input at the specified 20 uA is "
              f"{2 / math.sqrt(scale):.2f} times its bias."]
    taken = first_design["loop_units"] / first_design["pair_units"]
    if taken < scale:
        cut = "halve" if scale == 2 * taken else f"cut by {scale / taken:g}"
        lines[-1] += (f" The first design took a = {taken:g} to {cut} path B's DC current, and the "
                      f"Distortion section shows what its input of {2 / math.sqrt(taken):.2f} times the bias cost.")
    else:
        lines[-1] += f" The first design took a = {taken:g} as well."
    return lines + [""]
