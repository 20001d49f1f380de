"""The Supply section of the sizing study: the current into vdd over the input grid."""

from pathlib import Path

from . import ngspice
from .study import StudyError, deck, figures_at, heading, row

GRID = tuple((x * 1e-6, y * 1e-6) for x in range(-10, 11, 5) for y in range(-10, 11, 5))
SUPPLY_LIMIT = 100e-6


def supply(kit, design, root, workers=2):
    decks = {corner.name: deck(kit, corner, design, figures_at(GRID)) for corner in kit.corners}
    runs = ngspice.run_all(kit, decks, Path(root) / "supply", workers)
    return {name: ngspice.expect(figures, "idd", len(GRID)) for name, figures in runs.items()}


def worst(values, where):
    """The greatest value and where it lies."""
    if not values or len(values) != len(where):
        raise StudyError("nothing to pick the worst of")
    index = max(range(len(values)), key=lambda i: values[i])
    return values[index], where[index]


def supply_section(grid, corners):
    lines = ["## Supply", "",
             "Current into vdd over the Ix, Iy grid from -10 to +10 uA in 5 uA steps, without the reference current, "
             f"against {SUPPLY_LIMIT * 1e6:.0f} uA.", ""]
    lines += heading(["corner", "at (0, 0) (uA)", "greatest (uA)", "at Ix, Iy (uA)"])
    for corner in corners:
        value, (x, y) = worst(grid[corner], GRID)
        centre = grid[corner][GRID.index((0.0, 0.0))]
        lines.append(row([corner, f"{centre * 1e6:.1f}", f"{value * 1e6:.1f}", f"{x * 1e6:+.0f}, {y * 1e6:+.0f}"]))
    return lines + [""]
