import dataclasses

from . import Primitive, mos
from ..kit import Kit
from ..units import quantity


@dataclasses.dataclass(frozen=True)
class MultiMirror(Primitive):
    """A mirror whose diode on in drives several legs, out1 to outN, sources and body on rail.

    The diode has `diode` fingers of width w, and leg k has legs[k - 1] fingers of width w_leg, which is w unless
    given, so that a leg's ratio to the diode is its finger count times w_leg over the diode's times w. The fingers
    are interleaved from the middle out, with one dummy finger at each end on rail.
    """

    kit: Kit
    polarity: str
    w: float = mos.device_field(None, "w")
    l: float = mos.device_field(None, "l")
    diode: int = 1
    legs: tuple = (1,)
    w_leg: float = quantity("m", low=lambda obj: obj.kit.device(obj.polarity).wmin,
                            high=lambda obj: obj.kit.device(obj.polarity).wmax, default=0.0)

    def __post_init__(self):
        mos.check_polarity(self)
        if not self.w_leg:
            object.__setattr__(self, "w_leg", self.w)
        super().__post_init__()

    def validate(self):
        mos.finger_count(self, "diode")
        if not isinstance(self.legs, tuple) or not 1 <= len(self.legs) <= 16:
            raise ValueError(f"MultiMirror.legs = {self.legs!r} is not a tuple of 1 to 16 finger counts")
        for index, count in enumerate(self.legs):
            if isinstance(count, bool) or not isinstance(count, int) or not 1 <= count <= 64:
                raise ValueError(f"MultiMirror.legs[{index}] = {count!r} is not a whole number from 1 to 64")
        mos.finger_width(self, "w", 1)
        mos.finger_width(self, "w_leg", 1)

    @property
    def pins(self):
        return ("in", *(f"out{index}" for index in range(1, len(self.legs) + 1)), "rail")

    @property
    def name(self):
        legs = "x".join(str(count) for count in self.legs)
        width = f"_wl{mos.spice.microns(self.nm('w_leg'))}" if self.w_leg != self.w else ""
        return (f"multimirror_{self.polarity}_w{mos.spice.microns(self.nm('w'))}_l{mos.spice.microns(self.nm('l'))}"
                f"_d{self.diode}_o{legs}{width}").replace(".", "p")

    def fingers(self):
        """The drain of each finger from left to right, the diode's fingers in the middle and the legs' around them."""
        groups = [["in"] * self.diode] + [[f"out{index}"] * count for index, count in enumerate(self.legs, 1)]
        order = []
        for group in groups:
            for drain in group:
                # alternate sides, so that every group straddles the middle
                if len(order) % 2:
                    order.insert(0, drain)
                else:
                    order.append(drain)
        return ["rail", *order, "rail"]

    def elements(self):
        found = []
        for index, drain in enumerate(self.fingers()):
            width = self.nm("w") if drain in ("in", "rail") else self.nm("w_leg")
            kind = {"in": "A", "rail": "D"}.get(drain, "B")
            found.append(mos.element(self.kit, f"XM{kind}{index}", (drain, "in", "rail", "rail"), self.polarity, width, self.nm("l")))
        return found
