import dataclasses

from . import sizes
from .floor import Floor, Instance
from ..kit import Kit
from ..prim import Primitive, mos
from ..prim.mirror import Mirror
from ..prim.tlpair import TLPair
from ..units import quantity


def sized(name):
    return lambda obj: sizes.SQLOOP[obj.kit.name][name]


@dataclasses.dataclass(frozen=True)
class SquaringLoop(Primitive):
    """The translinear squaring loop: Io = Iin^2 / (16 IB) + IB + Iin / 2 at io, for Iin into iin.

    iref sinks IB into an NMOS mirror, whose leg feeds a PMOS mirror, whose leg feeds the bias pair at gn.
    The pair's PMOS diode returns to vss at gp through a level device whose gate is on gn. The loop's
    NMOS share one isolated p-well tied to the bias pair's source s.
    """

    pins = ("iin", "io", "iref", "vdd", "vss")
    kit: Kit
    ib: float = quantity("A", low=1e-7, high=1e-3)
    wn: float = mos.device_field("nmos", "w")
    ln: float = mos.device_field("nmos", "l")
    wp: float = mos.device_field("pmos", "w")
    lp: float = mos.device_field("pmos", "l")
    nfingers: int = 1
    pfingers: int = 2

    def validate(self):
        mos.finger_count(self, "nfingers")
        mos.finger_count(self, "pfingers")
        mos.finger_width(self, "wn", self.nfingers, "nmos")
        mos.finger_width(self, "wp", self.pfingers, "pmos")
        self.parts()

    @property
    def name(self):
        return "sqloop"

    def sizes(self):
        return sizes.SQLOOP[self.kit.name]

    def parts(self):
        table = self.sizes()
        pair = TLPair(self.kit, wn=self.wn, ln=self.ln, wp=self.wp, lp=self.lp, nfingers=self.nfingers, pfingers=self.pfingers, isolated=True)
        sink = Mirror(self.kit, "nmos", w=table["w_mirror_n"], l=table["l_mirror_n"], units=table["units_mirror_n"])
        source = Mirror(self.kit, "pmos", w=table["w_mirror_p"], l=table["l_mirror_p"], units=table["units_mirror_p"])
        level = mos.Mos(self.kit, "nmos", w=table["w_level"], l=table["l_level"])
        return [
            [Instance("bias", pair, {"dn": "gn", "gn": "gn", "s": "s", "gp": "gp", "dp": "gp", "b": "s"}),
             Instance("loop", pair, {"dn": "vdd", "gn": "gn", "s": "iin", "gp": "gp", "dp": "io", "b": "s"}),
             Instance("sink", sink, {"in": "iref", "out": "nb", "rail": "vss"}),
             Instance("level", level, {"d": "gp", "g": "gn", "s": "vss"})],
            [Instance("source", source, {"in": "nb", "out": "gn", "rail": "vdd"})],
        ]

    def children(self):
        return list({one.cell.name: one.cell for row in self.parts() for one in row}.values())

    def elements(self):
        return [one.element() for row in self.parts() for one in row]

    def draw(self):
        return Floor(self.kit, self.name, self.parts(), self.pins, pockets=[(0, "vdd", ("bias", "loop"))]).lay_out()

