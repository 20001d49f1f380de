"""The sizing study's input resistance: how flat Rin at ix stays over Ix."""

from pathlib import Path

import numpy as np

from . import ngspice
from .study import StudyError, at_point, deck, read_columns


def input_resistance(kit, design, root, workers=2):
    """Rin at ix over Ix from -20 to +20 uA at Iy = 20 uA, as a ratio to its value at Ix = 0, at every corner."""
    control = at_point(0.0, 20e-6) + ["dc Ix -20u 20u 1u", "set wr_singlescale", "wrdata input.txt v(ix)"]
    decks = {corner.name: deck(kit, corner, design, control) for corner in kit.corners}
    ngspice.run_all(kit, decks, Path(root) / "rin", workers)
    found = {}
    for name in decks:
        data = read_columns(Path(root) / "rin" / name / "input.txt", 2)
        found[name] = resistance_ratios(data[:, 0], data[:, 1])
    return found


def resistance_ratios(currents, voltages):
    """The least and greatest slope of voltages against currents, each over the slope at zero current."""
    currents, voltages = np.asarray(currents), np.asarray(voltages)
    if currents.size < 3 or currents.shape != voltages.shape or not currents[0] < 0 < currents[-1]:
        raise StudyError("the input sweep does not span zero current")
    slopes = np.gradient(voltages, currents)
    centre = float(np.interp(0.0, currents, slopes))
    if centre <= 0:
        raise StudyError("the input resistance at zero current is not positive")
    return float(slopes.min() / centre), float(slopes.max() / centre)
