import dataclasses

from . import Primitive, mos
from ..kit import Kit


@dataclasses.dataclass(frozen=True)
class TrackingMirror(Primitive):
    """An NMOS mirror at twice its input, whose input device's drain is held at the output's own voltage.

    Current into in flows through a cascode into the input device, whose gate is in. The cascode's gate vc sits
    one VGS above out on a replica cascode that a PMOS mirror, fed from feed, biases through out; the block takes
    that replica current out of out again with a matched sink.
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

    @property
    def name(self):
        parts = (self.nm("w"), self.nm("l"), self.nm("w_cascode"), self.nm("l_cascode"), self.nm("w_source"), self.nm("l_source"))
        sizes = "_".join(mos.spice.microns(part) for part in parts)
        return f"tracking_{sizes}_u{self.units}_c{self.cascode_units}_r{self.replica_units}".replace(".", "p")

    def elements(self):
        found = []
        device = lambda name, nodes, polarity, width, length: found.append(mos.element(self.kit, name, nodes, polarity, width, length))
        for index in range(self.units):
            device(f"XIN{index}", ("x", "in", "vss", "vss"), "nmos", self.nm("w"), self.nm("l"))
        for index in range(2 * self.units):
            device(f"XOUT{index}", ("out", "in", "vss", "vss"), "nmos", self.nm("w"), self.nm("l"))
        for index in range(self.cascode_units):
            device(f"XCAS{index}", ("in", "vc", "x", "vss"), "nmos", self.nm("w_cascode"), self.nm("l_cascode"))
        for index in range(self.replica_units):
            device(f"XREP{index}", ("vc", "vc", "out", "vss"), "nmos", self.nm("w_cascode"), self.nm("l_cascode"))
        device("XFEED", ("feed", "feed", "vdd", "vdd"), "pmos", self.nm("w_source"), self.nm("l_source"))
        device("XLEG", ("vc", "feed", "vdd", "vdd"), "pmos", self.nm("w_source"), self.nm("l_source"))
        return found
