"""The Compliance section of the sizing study: the window of V(iout) over which Iout holds."""

from pathlib import Path

import numpy as np

from . import ngspice
from .study import StudyError, at_point, deck, heading, read_columns, row


def compliance(kit, design, root, workers=2, tolerance=0.25e-6):
    """The window of V(iout) over which Iout(0, 0) and Iout(-10, -10) stay within tolerance of their values at the
    specified level."""
    # the sweep reaches four times the specified level, 1.2 V on SKY130 and 2.4 V on SG13G2, below either's least VDD
    top = round(4 * kit.output_level, 4)
    levels = np.round(np.arange(0.0, top + 1e-4, 0.02), 4)
    control = []
    for index, (x, y) in enumerate(((0.0, 0.0), (-10e-6, -10e-6))):
        control += at_point(x, y) + [f"dc Vout 0 {top:g} 0.02", "set wr_singlescale", f"wrdata window{index}.txt i(vout)"]
    decks = {corner.name: deck(kit, corner, design, control) for corner in kit.corners}
    ngspice.run_all(kit, decks, Path(root) / "compliance", workers)
    found = {}
    for corner in kit.corners:
        edges = []
        for index in range(2):
            data = read_columns(Path(root) / "compliance" / corner.name / f"window{index}.txt", 2)
            if data.shape[0] != len(levels):
                raise StudyError(f"the compliance sweep at {corner.name} holds {data.shape[0]} levels, not {len(levels)}")
            edges.append(window(data[:, 0], data[:, 1], kit.output_level, tolerance))
        found[corner.name] = (max(edge[0] for edge in edges), min(edge[1] for edge in edges))
    return found


def window(levels, currents, level, tolerance):
    """The widest run of levels around level over which currents stay within tolerance of its value there."""
    levels, currents = np.asarray(levels), np.asarray(currents)
    if levels.shape != currents.shape or not levels.size:
        raise StudyError(f"{levels.size} levels against {currents.size} currents")
    centre = int(np.argmin(np.abs(levels - level)))
    if abs(levels[centre] - level) > 1e-6:
        raise StudyError(f"the sweep does not hold the level {level} V")
    inside = np.abs(currents - currents[centre]) <= tolerance
    low = high = centre
    while low > 0 and inside[low - 1]:
        low -= 1
    while high < len(levels) - 1 and inside[high + 1]:
        high += 1
    return float(levels[low]), float(levels[high])


def compliance_section(windows, corners, kit):
    lines = ["## Compliance", "",
             "The window of V(iout) over which Iout(0, 0) and Iout(-10, -10) stay within 0.25 uA of their values at "
             f"{kit.output_level:.2f} V, from a DC sweep in 20 mV steps.", ""]
    lines += heading(["corner", "low (V)", "high (V)"])
    lines += [row([corner, f"{windows[corner][0]:.2f}", f"{windows[corner][1]:.2f}"]) for corner in corners]
    return lines + [""]
