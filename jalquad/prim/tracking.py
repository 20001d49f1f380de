import dataclasses

from . import CentroidArray, Primitive, mos
from ..emit import spice
from ..kit import Kit
from .mirror import Mirror


@dataclasses.dataclass(frozen=True)
class TrackingMirror(Primitive):
    """An NMOS mirror at twice its input, whose input device's drain is held at the output's own voltage.

    Current into in flows through a cascode into the input device, whose gate is in. The cascode's gate vc sits
    one VGS above out on a replica cascode that a PMOS mirror, fed from feed, biases through out; the block takes
    that replica current out of out again with a matched sink.

    The mirror is four cells, which a block places as it likes: the input and output devices as one
    CentroidArray of fingers half a unit's width, the cascode and the replica each as one device with its body on
    vss, and the PMOS mirror. Its internal nets are x, the input device's drain, and vc.
    """

    pins = ("in", "out", "feed", "vdd", "vss")
    kit: Kit
    w: float = mos.device_field("nmos", "w")
    l: float = mos.device_field("nmos", "l")
    w_cascode: float = mos.device_field("nmos", "w")
    l_cascode: float = mos.device_field("nmos", "l")
    w_source: float = mos.device_field("pmos", "w")
    l_source: float = mos.device_field("pmos", "l")
    units: int = 1
    cascode_units: int = 1
    replica_units: int = 1

    def validate(self):
        for field in ("units", "cascode_units", "replica_units"):
            mos.finger_count(self, field)
        mos.finger_width(self, "w", 2, "nmos")
        self.cells()

    @property
    def name(self):
        parts = (self.nm("w"), self.nm("l"), self.nm("w_cascode"), self.nm("l_cascode"), self.nm("w_source"), self.nm("l_source"))
        sizes = "_".join(mos.spice.microns(part) for part in parts)
        return f"tracking_{sizes}_u{self.units}_c{self.cascode_units}_r{self.replica_units}".replace(".", "p")

    def cells(self):
        """Each cell as (name, primitive, nets), its nets named by the mirror's pins and its internal nets x and vc."""
        array = CentroidArray(self.kit, "nmos", w=self.w / 2, l=self.l, counts=(self.units, 2 * self.units))
        cascode = mos.Mos(self.kit, "nmos", w=self.w_cascode * self.cascode_units, l=self.l_cascode,
                          fingers=self.cascode_units, tied=False)
        replica = mos.Mos(self.kit, "nmos", w=self.w_cascode * self.replica_units, l=self.l_cascode,
                          fingers=self.replica_units, tied=False)
        source = Mirror(self.kit, "pmos", w=self.w_source, l=self.l_source, units=1)
        return [
            ("mirror", array, {"g": "in", "rail": "vss", "d1": "x", "d2": "out"}),
            ("cascode", cascode, {"d": "in", "g": "vc", "s": "x", "b": "vss"}),
            ("replica", replica, {"d": "vc", "g": "vc", "s": "out", "b": "vss"}),
            ("source", source, {"in": "feed", "out": "vc", "rail": "vdd"}),
        ]

    def children(self):
        return [cell for _, cell, _ in self.cells()]

    def elements(self):
        return [spice.Element(f"X{name}", tuple(nets[pin] for pin in cell.pins), cell.name) for name, cell, nets in self.cells()]
