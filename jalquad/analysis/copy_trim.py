"""The Copy trim section of the sizing study: the common copy ratio that centres the gain on the gain row."""

from pathlib import Path

from . import ngspice
from .study import POINTS, StudyError, deck, figures_at, gain_ratios

# the gain row's limits, and their geometric middle, at which the trim aims
GAIN_ROW = (0.8, 1.2)
GAIN_MIDDLE = (GAIN_ROW[0] * GAIN_ROW[1]) ** 0.5


def untrimmed_gains(kit, design, root, workers=2):
    """The gain ratios at every corner with the copies at their untrimmed ratio."""
    points = ((0.0, 0.0),) + POINTS
    plain = dict(design, trim=1.0)
    decks = {corner.name: deck(kit, corner, plain, figures_at(points)) for corner in kit.corners}
    runs = ngspice.run_all(kit, decks, Path(root) / "untrimmed", workers)
    return {name: gain_ratios(ngspice.expect(figures, "iout", len(points))) for name, figures in runs.items()}


def trim_factor(gains):
    """The common copy ratio that centres the gain ratios' extremes on the gain row's geometric middle, as the product
    goes with the ratio's square. The middle leaves the extremes equal room to each limit in proportion."""
    values = [value for corner in gains.values() for value in corner]
    if not values or min(values) <= 0:
        raise StudyError("the untrimmed gain ratios cannot be centred")
    return (GAIN_MIDDLE ** 2 / (min(values) * max(values))) ** 0.25


def trim_section(untrimmed, design):
    values = [value for corner in untrimmed.values() for value in corner]
    factor = trim_factor(untrimmed)
    return ["## Copy trim", "",
            f"With the copies at their plain ratios the gain ratio runs from {min(values):.3f} to {max(values):.3f} over the "
            f"four points and seven corners. The product goes with the square of a common copy ratio, so a factor of "
            f"{factor:.3f} centres these extremes on {GAIN_MIDDLE:.3f}, the geometric middle of the gain row. "
            f"jalquad/blocks/sizes.py carries {design['trim']:g}, and every figure below is taken with it.", ""]
