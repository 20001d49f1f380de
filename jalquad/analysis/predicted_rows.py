"""The Predicted rows section of the sizing study: each signoff row's figure at its worst corner, against its limit."""

import math

from .area import AREA_LIMIT, area_estimate
from .mismatch import total
from .poles import BANDWIDTH_LIMIT
from .study import POINTS, gain_ratios, heading, row
from .supply import SUPPLY_LIMIT


def predicted_section(kit, data, offset_shares, gain_shares, corners):
    op, grid, bands, thd = data["op"], data["grid"], data["bands"], data["thd"]
    area = area_estimate(kit, data["instances"])["diffusion"]
    nominal = {corner: gain_ratios(op[corner]["iout"]) for corner in corners}
    spread = {corner: [3 * math.sqrt(sum(values[i] ** 2 for values in gain_shares[corner].values())) for i in range(len(POINTS))]
              for corner in corners}
    gain_low = min((min(nominal[c]), c) for c in corners)
    gain_high = max((max(nominal[c]), c) for c in corners)
    reach_low = min((min(g - d for g, d in zip(nominal[c], spread[c])), c) for c in corners)
    reach_high = max((max(g + d for g, d in zip(nominal[c], spread[c])), c) for c in corners)
    offset = max(((abs(op[c]["iout"][0]) + 3 * total(offset_shares[c])), c) for c in corners)
    band = min((min(bands[c]), c) for c in corners)
    distortion = max((thd[c], c) for c in corners)
    supply_worst = max((max(grid[c]), c) for c in corners)
    rin_low = min((data["rin"][c][0], c) for c in corners)
    rin_high = max((data["rin"][c][1], c) for c in corners)
    lines = ["## Predicted rows", "",
             "The design point is the one in the Design table. Each row's figure at its worst corner, from the tables "
             "above:", ""]
    lines += heading(["row", "limit", "predicted", "worst corner", "verdict"])
    verdict = lambda ok: "meets" if ok else "misses"
    lines += [
        row(["gain", "0.8 to 1.2", f"{gain_low[0]:.3f} and {gain_high[0]:.3f}", f"{gain_low[1]} and {gain_high[1]}",
             verdict(gain_low[0] >= 0.8 and gain_high[0] <= 1.2)]),
        row(["gain_mismatch", "0.8 to 1.2", f"{reach_low[0]:.3f} and {reach_high[0]:.3f}", f"{reach_low[1]} and {reach_high[1]}",
             verdict(reach_low[0] >= 0.8 and reach_high[0] <= 1.2)]),
        row(["offset", "1.0 uA", f"{offset[0] * 1e6:.2f} uA", offset[1], verdict(offset[0] <= 1e-6)]),
        row(["bandwidth", "50 MHz", f"{band[0] / 1e6:.0f} MHz", band[1], verdict(band[0] >= BANDWIDTH_LIMIT)]),
        row(["thd", "3 %", f"{distortion[0]:.2f} % (static)", distortion[1], verdict(distortion[0] <= 3)]),
        row(["supply_current", "100 uA", f"{supply_worst[0] * 1e6:.1f} uA", supply_worst[1], verdict(supply_worst[0] <= SUPPLY_LIMIT)]),
        row(["offset_stretch (stretch)", "0.25 uA", f"{offset[0] * 1e6:.2f} uA", offset[1], verdict(offset[0] <= 0.25e-6)]),
        row(["thd_stretch (stretch)", "1 %", f"{distortion[0]:.2f} % (static)", distortion[1], verdict(distortion[0] <= 1)]),
        row(["rin_flatness (stretch)", "0.8 to 1.2", f"{rin_low[0]:.3f} and {rin_high[0]:.3f}", f"{rin_low[1]} and {rin_high[1]}",
             verdict(rin_low[0] >= 0.8 and rin_high[0] <= 1.2)]),
        row(["area", "2500 um^2", f"{2 * area * 1e12:.0f} to {4 * area * 1e12:.0f} um^2 (two to four times the diffusion)", "all",
             verdict(4 * area <= AREA_LIMIT) if 4 * area <= AREA_LIMIT or 2 * area > AREA_LIMIT else "undecided before layout"]),
    ]
    return lines + [""]
