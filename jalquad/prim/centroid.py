import dataclasses
import numbers

from . import Primitive, mos
from ..kit import Kit


def order(counts):
    """The units of each device, named by index, as a palindrome whose halves interleave the devices (ABBA).

    Each device puts half its units in each half. The odd units left over sit in the middle, so that only
    devices of even count share the array's centroid exactly.
    """
    remaining = [count // 2 for count in counts]
    half = []
    while any(remaining):
        index = max(range(len(counts)), key=lambda i: (remaining[i], -i))
        half.append(index)
        remaining[index] -= 1
    middle = [index for index, count in enumerate(counts) if count % 2]

    # the odd units spread from the middle out, alternating sides
    centre = []
    for index in middle:
        if len(centre) % 2:
            centre.insert(0, index)
        else:
            centre.append(index)
    return half + centre + half[::-1]


@dataclasses.dataclass(frozen=True)
class CentroidArray(Primitive):
    """Matched devices of one polarity and size on one gate g and one rail, in common-centroid order.

    Device k has counts[k - 1] units on its drain dk. A unit is two fingers of width w around one drain column,
    with rail on both sides, and the units run in the order that `order` gives, with one dummy finger at each
    end, its source and drain on rail. The body is tied to rail. A block joins a diode's drain to g.
    """

    kit: Kit
    polarity: str
    w: float = mos.device_field(None, "w")
    l: float = mos.device_field(None, "l")
    counts: tuple = (1, 1)

    def __post_init__(self):
        if self.polarity not in ("nmos", "pmos"):
            raise ValueError(f"CentroidArray.polarity = {self.polarity!r} is not one of nmos, pmos")
        super().__post_init__()

    def validate(self):
        if not isinstance(self.counts, tuple) or not 1 <= len(self.counts) <= 16:
            raise ValueError(f"CentroidArray.counts = {self.counts!r} is not a tuple of 1 to 16 unit counts")
        for index, count in enumerate(self.counts):
            if isinstance(count, bool) or not isinstance(count, numbers.Integral) or not 1 <= count <= 32:
                raise ValueError(f"CentroidArray.counts[{index}] = {count!r} is not a whole number from 1 to 32")
        object.__setattr__(self, "counts", tuple(int(count) for count in self.counts))
        mos.finger_width(self, "w", 1)

    @property
    def pins(self):
        return ("g", "rail", *(f"d{index}" for index in range(1, len(self.counts) + 1)))

    @property
    def name(self):
        counts = "x".join(str(count) for count in self.counts)
        return f"centroid_{self.polarity}_w{mos.spice.microns(self.nm('w'))}_l{mos.spice.microns(self.nm('l'))}_u{counts}".replace(".", "p")

    def columns(self):
        found = ["rail", "rail"]
        for index in order(self.counts):
            found += [f"d{index + 1}", "rail"]
        return tuple(found + ["rail"])

    def elements(self):
        columns, found = self.columns(), []
        for i in range(len(columns) - 1):
            drain = columns[i] if columns[i] != "rail" else columns[i + 1]
            kind = "D" if drain == "rail" else drain.upper()
            found.append(mos.element(self.kit, f"XM{kind}_{i}", (drain, "g", "rail", "rail"), self.polarity, self.nm("w"), self.nm("l")))
        return found

    def draw(self):
        sides = {pin: 1 for pin in self.pins}
        sides["rail"] = -1
        spec = mos.Fingers(self.polarity, self.nm("w"), self.nm("l"), self.columns(), sides, tie="rail")
        drawing = mos.draw(self.kit, spec, self.name)
        mos.label_terminals(drawing, {pin: pin for pin in self.pins})
        return drawing
