import dataclasses

from . import CentroidArray, Primitive, mos
from ..kit import Kit
from .mirror import add_trim, join
from ..units import quantity


@dataclasses.dataclass(frozen=True)
class MultiMirror(Primitive):
    """A mirror whose diode on in drives several legs, out1 to outN, sources and body on rail.

    The diode has `diode` units and leg k has legs[k - 1], each unit two fingers of width w around one drain
    column, all in one CentroidArray in common-centroid order with a dummy finger at each end. A leg's ratio to
    the diode is its unit count over the diode's. Where that ratio is no ratio of whole units, the diode carries
    two more fingers of width w and the longer length l_trim, in their own diffusion beside the array, which lower
    every leg's ratio by the factor diode l_trim / (diode l_trim + l). They keep the units' width, because a
    narrower finger draws less current for its W/L and would move the ratio by several percent.
    """

    kit: Kit
    polarity: str
    w: float = mos.device_field(None, "w")
    l: float = mos.device_field(None, "l")
    diode: int = 1
    legs: tuple = (1,)
    l_trim: float = quantity("m", low=lambda obj: obj.l if obj.l_trim else None, high=lambda obj: obj.kit.device(obj.polarity).lmax,
                             default=0.0)
    trim_fingers: int = 2
    rows: int = 1

    def __post_init__(self):
        mos.check_polarity(self)
        super().__post_init__()

    def validate(self):
        mos.finger_count(self, "diode")
        if self.diode > 32:
            raise ValueError(f"MultiMirror.diode = {self.diode} is more than the 32 units of one array")
        if not isinstance(self.legs, tuple) or not 1 <= len(self.legs) <= 15:
            raise ValueError(f"MultiMirror.legs = {self.legs!r} is not a tuple of 1 to 15 unit counts")
        for index, count in enumerate(self.legs):
            if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= 32:
                raise ValueError(f"MultiMirror.legs[{index}] = {count!r} is not a whole number from 1 to 32")
        if self.trim_fingers not in (1, 2) or isinstance(self.trim_fingers, bool):
            raise ValueError(f"MultiMirror.trim_fingers = {self.trim_fingers!r} is not 1 or 2")
        mos.finger_width(self, "w", 1)
        self.array()

    @property
    def pins(self):
        return ("in", *(f"out{index}" for index in range(1, len(self.legs) + 1)), "rail")

    @property
    def name(self):
        legs = "x".join(str(count) for count in self.legs)
        trim = f"_t{mos.spice.microns(self.nm('l_trim'))}" if self.l_trim else ""
        trim += "f1" if self.l_trim and self.trim_fingers == 1 else ""
        trim += "_r2" if self.rows == 2 else ""
        return (f"multimirror_{self.polarity}_w{mos.spice.microns(self.nm('w'))}_l{mos.spice.microns(self.nm('l'))}"
                f"_d{self.diode}_o{legs}{trim}").replace(".", "p")

    def array(self):
        return CentroidArray(self.kit, self.polarity, w=self.w, l=self.l, counts=(self.diode, *self.legs), rows=self.rows)

    def roles(self):
        """The mirror's pin for each pin of its array."""
        legs = {f"d{index + 1}": f"out{index}" for index in range(1, len(self.legs) + 1)}
        return {"g": "in", "rail": "rail", "d1": "in", **legs}

    def trim(self):
        columns = ("rail", "in", "rail")[:self.trim_fingers + 1]
        return mos.Fingers(self.polarity, self.nm("w"), self.nm("l_trim"), columns, {"in": 1, "rail": -1}, gate="in", tie="rail")

    def elements(self):
        found = self.array().elements_as(self.roles())
        if self.l_trim:
            trim = self.trim()
            found += [mos.element(self.kit, f"XT{index}", ("in", "in", "rail", "rail"), self.polarity, trim.width, trim.length)
                      for index in range(self.trim_fingers)]
        return found

    def draw(self):
        drawing, top = self.array().drawing_as(self.name, self.roles())
        if self.l_trim:
            add_trim(self.kit, drawing, self.trim(), self.name + "_trim", top)

        # the diode: its drains and the trim's joined to the gate strips on metal2, over the legs' strips
        join(self.kit, drawing, "in", top - 400)
        mos.label_terminals(drawing, {pin: pin for pin in self.pins})
        return drawing
