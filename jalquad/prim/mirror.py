import dataclasses

from . import Primitive, mos
from ..kit import Kit
from ..layout import Box, centred


def pattern(units):
    """The order of the input (a) and output (b) drain columns: AB, ABBA, ABBAAB and so on."""
    return "".join("ab" if i % 2 == 0 else "ba" for i in range(units))


@dataclasses.dataclass(frozen=True)
class Mirror(Primitive):
    """A simple mirror: a diode on in and one leg on out, sources and body on rail, interdigitated.

    Each device has twice `units` fingers, and each drain column serves two of them. A dummy finger at each
    end has its source and drain on rail and its gate on the shared gate line.
    """

    pins = ("in", "out", "rail")
    kit: Kit
    polarity: str
    w: float = mos.device_field(None, "w")
    l: float = mos.device_field(None, "l")
    units: int = 1

    def __post_init__(self):
        if self.polarity not in ("nmos", "pmos"):
            raise ValueError(f"Mirror.polarity = {self.polarity!r} is not one of nmos, pmos")
        super().__post_init__()

    def validate(self):
        mos.finger_count(self, "units")
        self.finger_width()

    def finger_width(self):
        return mos.finger_width(self, "w", 2 * self.units)

    @property
    def name(self):
        return f"mirror_{self.polarity}_w{mos.spice.microns(self.nm('w'))}_l{mos.spice.microns(self.nm('l'))}_u{self.units}".replace(".", "p")

    def columns(self):
        drains = ["in" if letter == "a" else "out" for letter in pattern(self.units)]
        found = ["rail", "rail"]
        for drain in drains:
            found += [drain, "rail"]
        return tuple(found + ["rail"])

    def elements(self):
        width, length, found = self.finger_width(), self.nm("l"), []
        columns = self.columns()
        for i in range(len(columns) - 1):
            drain = columns[i] if columns[i] != "rail" else columns[i + 1]
            kind = {"in": "A", "out": "B", "rail": "D"}[drain]
            found.append(mos.element(self.kit, f"XM{kind}{i}", (drain, "in", "rail", "rail"), self.polarity, width, length))
        return found

    def draw(self):
        spec = mos.Fingers(self.polarity, self.finger_width(), self.nm("l"), self.columns(),
                           {"in": 1, "out": 1, "rail": -1}, gate="in", tie="rail")
        drawing = mos.draw(self.kit, spec, self.name)

        # the diode: every input column joined to the gate strip on metal2, over the output strips
        strips = [t.box for t in drawing.terminals if t.role == "in"]
        top = max(box.y1 for box in strips)
        for box in strips:
            drawing.add("via", centred(box.cx, top - 250, 150, 150))
        drawing.add("met2", Box(min(box.x0 for box in strips) - 50, top - 400, max(box.x1 for box in strips) + 50, top - 100))
        mos.label_terminals(drawing, {"in": "in", "out": "out", "rail": "rail"})
        return drawing
