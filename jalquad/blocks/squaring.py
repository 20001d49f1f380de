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

    The bias pair is fed from the bottom. Its NMOS has gate and drain on vdd, and the leg of an NMOS
    mirror whose diode takes iref sinks IB from the pair's PMOS diode at gp, so that one current source sets
    the pair's current. Where the kit's sizes put the loop's NMOS in a pocket, they share one isolated p-well
    tied to the bias pair's source s. Elsewhere their bodies are the substrate.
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
        isolated = table["body"] == "pocket"
        body = "s" if isolated else "vss"
        pair = TLPair(self.kit, wn=self.wn, ln=self.ln, wp=self.wp, lp=self.lp, nfingers=self.nfingers, pfingers=self.pfingers, isolated=isolated)
        sink = Mirror(self.kit, "nmos", w=table["w_sink"], l=table["l_sink"], units=table["units_sink"],
                      trim=table["trim_sink"], w_trim=table["w_trim_sink"])
        return [
            [Instance("bias", pair, {"dn": "vdd", "gn": "vdd", "s": "s", "gp": "gp", "dp": "gp", "b": body}),
             Instance("loop", pair, {"dn": "vdd", "gn": "vdd", "s": "iin", "gp": "gp", "dp": "io", "b": body}),
             Instance("sink", sink, {"in": "iref", "out": "gp", "rail": "vss"})],
        ]

    def children(self):
        return list({one.cell.name: one.cell for row in self.parts() for one in row}.values())

    def elements(self):
        return [one.element() for row in self.parts() for one in row]

    def draw(self):
        pockets = [(0, "vdd", ("bias", "loop"))] if self.sizes()["body"] == "pocket" else []
        return Floor(self.kit, self.name, self.parts(), self.pins, pockets=pockets).lay_out()

