import dataclasses

from ..layout import Box, Terminal

STRIP = 290


@dataclasses.dataclass(frozen=True)
class Fingers:
    """One diffusion with poly fingers on one gate bar.

    columns names the net role of each source or drain column, left to right, one more than the fingers.
    sides gives the side (+1 up, -1 down) to which each role leaves; the gate leaves up.
    The body tap lies on the down side, or on the up side beyond the gate bar, and is tied to the
    columns of the role `tie`, or else leaves as role "b" on the tap's side.
    """

    device: str
    width: int
    length: int
    columns: tuple
    sides: dict
    gate: str = "g"
    tap: int = -1
    tie: str = ""

    @property
    def fingers(self):
        return len(self.columns) - 1


def stack(low, high, size, space, margin, grid=5):
    """Centres of as many cuts of `size` at `space` as fit in [low + margin, high - margin].

    The cuts start on the grid, which may move them by up to one grid step, so the margin keeps that step spare.
    """
    room = high - low - 2 * margin - 2 * grid
    count = max(1, (room + space) // (size + space))
    used = count * size + (count - 1) * space
    start = (low + (high - low - used) // 2) // grid * grid
    return [start + size // 2 + i * (size + space) for i in range(count)]


def snap(value, grid=5):
    return -(-value // grid) * grid


def edges(drawing):
    """The bottom and top to which the metal1 strips run, 100 nm beyond every shape drawn so far."""
    shapes = [box for _, box in drawing.shapes]
    top = max(box.y1 for box in shapes) + 100
    bottom = min(box.y0 for box in shapes) - 100
    return -snap(-bottom), snap(top)


def strip(drawing, role, x, low, high, side, edge):
    """A metal1 terminal strip at x over [low, high], run on to the bottom or top edge on its side."""
    bottom, top = edge
    box = Box(x - STRIP // 2, bottom if side < 0 else low, x + STRIP // 2, top if side > 0 else high)
    drawing.add("met1", box)
    drawing.terminals.append(Terminal(role, box, side))
