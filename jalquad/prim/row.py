import dataclasses

from . import Primitive, mos
from ..kit import Kit


@dataclasses.dataclass(frozen=True)
class FingerRow(Primitive):
    """Fingers of one polarity and size in one diffusion under one gate line, each column on a net of the block.

    columns names the net of each source or drain column, left to right. A finger's drain is whichever of its two
    columns is in drains, and a finger between two drain columns is a dummy. Drain columns and the gate leave up,
    the others down. The body tap lies below, tied to the columns of body where body is one of them, or else
    leaving on its own strip. A PMOS row draws its own n-well, and an NMOS row names its devices' extent as the
    region pocket, for a block that puts it in an isolated p-well.
    """

    kit: Kit
    polarity: str
    w: float = mos.device_field(None, "w")
    l: float = mos.device_field(None, "l")
    columns: tuple = ()
    drains: tuple = ()
    gate: str = "g"
    body: str = "b"
    title: str = "row"

    def __post_init__(self):
        mos.check_polarity(self)
        super().__post_init__()

    def validate(self):
        if not isinstance(self.columns, tuple) or not 2 <= len(self.columns) <= 65:
            raise ValueError(f"FingerRow.columns = {self.columns!r} is not a tuple of 2 to 65 nets")
        if not isinstance(self.drains, tuple) or not self.drains:
            raise ValueError(f"FingerRow.drains = {self.drains!r} names no drain net")
        for left, right in zip(self.columns, self.columns[1:]):
            if left not in self.drains and right not in self.drains:
                raise ValueError(f"FingerRow {self.title}: the finger between {left} and {right} has no drain among {', '.join(self.drains)}")
        if self.gate in self.columns and self.gate not in self.drains:
            raise ValueError(f"FingerRow {self.title}: the gate {self.gate} is a source net, whose columns leave down, away from the gate")
        if self.body in self.drains:
            raise ValueError(f"FingerRow {self.title}: the body {self.body} is a drain net, whose columns leave up, away from the tap")
        if self.body not in self.columns and "b" in self.columns:
            raise ValueError(f"FingerRow {self.title}: a column on net b would join the body's own strip, which the kit's drawing names b")
        mos.finger_width(self, "w", 1)

    @property
    def pins(self):
        return tuple(dict.fromkeys((*self.columns, self.gate, self.body)))

    @property
    def name(self):
        return f"{self.title}_{self.polarity}_w{mos.spice.microns(self.nm('w'))}_l{mos.spice.microns(self.nm('l'))}".replace(".", "p")

    def fingers(self):
        """Each finger as (drain, source)."""
        found = []
        for left, right in zip(self.columns, self.columns[1:]):
            found.append((left, right) if left in self.drains else (right, left))
        return found

    def elements(self):
        return [mos.element(self.kit, f"XM{index}", (drain, self.gate, source, self.body), self.polarity, self.nm("w"), self.nm("l"))
                for index, (drain, source) in enumerate(self.fingers())]

    def draw(self):
        sides = {net: 1 if net in self.drains else -1 for net in self.columns}
        sides[self.gate] = 1
        tie = self.body if self.body in self.columns else ""
        spec = mos.Fingers(self.polarity, self.nm("w"), self.nm("l"), self.columns, sides, gate=self.gate, tie=tie)
        drawing = mos.draw(self.kit, spec, self.name)
        if not tie:
            drawing.terminals = [dataclasses.replace(terminal, role=self.body) if terminal.role == "b" else terminal
                                 for terminal in drawing.terminals]
        if self.polarity == "nmos":
            drawing.regions["pocket"] = drawing.bbox(("diff", "tap", "poly"))
        mos.label_terminals(drawing, {pin: pin for pin in self.pins})
        return drawing
