import dataclasses

from . import Primitive, mos
from .. import units
from ..kit import Kit
from ..layout import Box, Place, centred
from ..units import quantity

TRIM_GAP = 400


def pattern(units):
    """The order of the input (a) and output (b) drain columns: AB, ABBA, ABBAAB and so on."""
    return "".join("ab" if i % 2 == 0 else "ba" for i in range(units))


def trim_width_low(obj):
    return obj.kit.device(obj.polarity).wmin if obj.trim else None


@dataclasses.dataclass(frozen=True)
class Mirror(Primitive):
    """A simple mirror: a diode on in and one leg on out, sources and body on rail, interdigitated.

    Each device has twice `units` fingers, and each drain column serves two of them. A dummy finger at each
    end has its source and drain on rail and its gate on the shared gate line. The leg may carry `trim`
    extra fingers of width `w_trim` each, in their own diffusion beside the gate pad, which raise its ratio
    to the diode by trim w_trim / w.
    """

    pins = ("in", "out", "rail")
    kit: Kit
    polarity: str
    w: float = mos.device_field(None, "w")
    l: float = mos.device_field(None, "l")
    units: int = 1
    trim: int = 0
    w_trim: float = quantity("m", low=trim_width_low, high=lambda obj: obj.kit.device(obj.polarity).wmax, default=0.0)

    def __post_init__(self):
        mos.check_polarity(self)
        super().__post_init__()

    def validate(self):
        mos.finger_count(self, "units")
        mos.finger_count(self, "trim", least=0)
        each = self.finger_width()
        if not self.trim and self.w_trim:
            raise ValueError(f"Mirror.w_trim = {units.show(self.w_trim, 'm')} is given without trim fingers; set trim to 1 or more")
        if self.trim:
            trim = self.trim_width()
            if trim > each:
                raise ValueError(f"Mirror.w_trim = {units.show(self.w_trim, 'm')} is wider than the leg's fingers of "
                                 f"{units.show(each * 1e-9, 'm')}")

    def finger_width(self):
        return mos.finger_width(self, "w", 2 * self.units)

    def trim_width(self):
        return mos.finger_width(self, "w_trim", 1)

    @property
    def name(self):
        name = f"mirror_{self.polarity}_w{mos.spice.microns(self.nm('w'))}_l{mos.spice.microns(self.nm('l'))}_u{self.units}"
        if self.trim:
            name += f"_t{self.trim}w{mos.spice.microns(self.nm('w_trim'))}"
        return name.replace(".", "p")

    def columns(self):
        drains = ["in" if letter == "a" else "out" for letter in pattern(self.units)]
        found = ["rail", "rail"]
        for drain in drains:
            found += [drain, "rail"]
        return tuple(found + ["rail"])

    def trim_columns(self):
        return tuple("rail" if i % 2 == 0 else "out" for i in range(self.trim + 1))

    def elements(self):
        width, length, found = self.finger_width(), self.nm("l"), []
        columns = self.columns()
        for i in range(len(columns) - 1):
            drain = columns[i] if columns[i] != "rail" else columns[i + 1]
            kind = {"in": "A", "out": "B", "rail": "D"}[drain]
            found.append(mos.element(self.kit, f"XM{kind}{i}", (drain, "in", "rail", "rail"), self.polarity, width, length))
        for i in range(self.trim):
            found.append(mos.element(self.kit, f"XMT{i}", ("out", "in", "rail", "rail"), self.polarity, self.trim_width(), length))
        return found

    def draw(self):
        sides = {"in": 1, "out": 1, "rail": -1}
        spec = mos.Fingers(self.polarity, self.finger_width(), self.nm("l"), self.columns(), sides, gate="in", tie="rail")
        drawing = mos.draw(self.kit, spec, self.name)
        top = max(t.box.y1 for t in drawing.terminals if t.side > 0)
        if self.trim:
            trim = mos.Fingers(self.polarity, self.trim_width(), self.nm("l"), self.trim_columns(), sides, gate="in", tie="rail")
            add_trim(self.kit, drawing, trim, self.name + "_trim", top)

        # the diode: every input column joined to the gate strips on metal2, over the output strips
        join(self.kit, drawing, "in", top - 400)

        # the trim fingers' drains joined to the leg's, below that
        if self.trim:
            join(self.kit, drawing, "out", top - 850)
        mos.label_terminals(drawing, {"in": "in", "out": "out", "rail": "rail"})
        return drawing


def add_trim(kit, drawing, spec, name, top):
    """Trim fingers right of the gate pad, their upward strips run on to the leg's top."""
    trim = mos.draw(kit, spec, name)
    place = Place(drawing.bbox().x1 + TRIM_GAP - trim.bbox().x0, 0)
    drawing.place(trim, place)
    for terminal in trim.terminals:
        terminal = terminal.placed(place)
        if terminal.side > 0 and terminal.box.y1 < top:
            drawing.add("met1", Box(terminal.box.x0, terminal.box.y1, terminal.box.x1, top))
            terminal = dataclasses.replace(terminal, box=Box(terminal.box.x0, terminal.box.y0, terminal.box.x1, top))
        drawing.terminals.append(terminal)

    # the trim fingers' sources joined to the leg's on metal1, along the bottom
    rails = [t.box for t in drawing.terminals if t.role == spec.tie]
    low = min(box.y0 for box in rails)
    drawing.add("met1", Box(min(box.x0 for box in rails), low, max(box.x1 for box in rails), low + mos.STRIP))

    # Two separate n-wells this close would break the well spacing, so one well covers both diffusions.
    well = kit.device(spec.device).well
    if well:
        wells = [box for layer, box in drawing.flat() if layer == well]
        drawing.add(well, Box(min(box.x0 for box in wells), min(box.y0 for box in wells),
                              max(box.x1 for box in wells), max(box.y1 for box in wells)))


def join(kit, drawing, role, low):
    """Every strip of role that reaches the bar joined by one metal2 bar from low, over the strips between them."""
    strips = [t.box for t in drawing.terminals if t.role == role and t.box.y0 <= low and t.box.y1 >= low + 300]
    for box in strips:
        drawing.add("via", centred(box.cx, low + 150, kit.rules["via"], kit.rules["via"]))
    drawing.add("met2", Box(min(box.x0 for box in strips) - 50, low, max(box.x1 for box in strips) + 50, low + 300))
