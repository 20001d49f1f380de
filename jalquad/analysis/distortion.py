"""The sizing study's static distortion: THD of Iout from the cell's DC transfer curve."""

import math
from pathlib import Path

import numpy as np

from . import ngspice
from .study import StudyError, at_point, deck, read_columns


def static_thd(kit, design, root, workers=2):
    """THD of Iout for Ix = 10 uA sin at Iy = 10 uA from the DC transfer curve, harmonics 2 to 9: the distortion that
    the cell's static law gives, without its dynamics."""
    decks = {corner.name: deck(kit, corner, design, at_point(0.0, 10e-6) + ["dc Ix -10.5u 10.5u 0.05u", "set wr_singlescale",
                                                                            "wrdata transfer.txt i(vout)"])
             for corner in kit.corners}
    ngspice.run_all(kit, decks, Path(root) / "thd", workers)
    found = {}
    for name in decks:
        data = read_columns(Path(root) / "thd" / name / "transfer.txt", 2)
        found[name] = harmonic_distortion(data[:, 0], data[:, 1], 10e-6)
    return found


def harmonic_distortion(inputs, outputs, amplitude, samples=256):
    """THD in % of outputs(amplitude sin) over one period, from harmonics 2 to 9."""
    if not inputs[0] <= -amplitude or not amplitude <= inputs[-1]:
        raise StudyError("the transfer curve does not span the amplitude on both sides")
    phase = 2 * math.pi * np.arange(samples) / samples
    spectrum = np.abs(np.fft.rfft(np.interp(amplitude * np.sin(phase), inputs, outputs)))
    if spectrum[1] <= 1e-9 * spectrum.max():
        raise StudyError("the transfer curve has no fundamental")
    return float(math.sqrt(sum(spectrum[k] ** 2 for k in range(2, 10))) / spectrum[1] * 100)
