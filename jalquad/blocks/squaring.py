import dataclasses

from . import sizes
from .floor import Floor, Instance
from ..kit import Kit
from ..prim import Primitive, mos
from ..prim.mirror import Mirror
from ..prim.row import FingerRow
from .. import units
from ..emit import veriloga
from ..units import quantity


def table(kit):
    if kit.name not in sizes.SQLOOP:
        raise ValueError(f"SquaringLoop has no sizes for kit {kit.name}; jalquad/blocks/sizes.py has sizes for "
                         f"{', '.join(sizes.SQLOOP)}")
    return sizes.SQLOOP[kit.name]


def solved(obj):
    """The one bias current that the loop's sizes allow, and why: the transistor views do not change with ib."""
    current = table(obj.kit)["ib"]
    return current, (f"the only value allowed: the {obj.kit.name} sizes in jalquad/blocks/sizes.py were solved for "
                     f"{units.show(current, 'A')}, and no transistor view changes with ib, so another value would give the same "
                     "cell at a bias it was not sized for")


def designs():
    """The PMOS finger count of each signed-off design built of the loop, as a phrase for a message."""
    loops = " and ".join(f"{entry['pfingers']} on {name}" for name, entry in sizes.SQLOOP.items())
    pairs = " and ".join(f"{sizes.MUL4Q_FINGERS['pfingers']} on {name}" for name in sizes.MUL4Q)
    return f"sqloop uses {loops}, and mul4q's unit pair uses {pairs}"


@dataclasses.dataclass(frozen=True)
class SquaringLoop(Primitive):
    """The translinear squaring loop: Io = Iin^2 / (16 IB) + IB + Iin / 2 at io, for Iin into iin.

    The bias pair is fed from the bottom. Its NMOS has gate and drain on vdd, and the leg of an NMOS
    mirror whose diode takes iref sinks IB from the pair's PMOS diode at gp, so that one current source sets
    the pair's current. Where the kit's sizes put the loop's NMOS in a pocket, they share one isolated p-well
    tied to the bias pair's source s. Elsewhere their bodies are the substrate.
    """

    pins = ("iin", "io", "iref", "vdd", "vss")
    directions = {"iin": "INPUT", "io": "OUTPUT", "iref": "INPUT"}
    kit: Kit
    ib: float = quantity("A", only=solved)
    wn: float = mos.device_field("nmos", "w")
    ln: float = mos.device_field("nmos", "l")
    wp: float = mos.device_field("pmos", "w")
    lp: float = mos.device_field("pmos", "l")
    nfingers: int = 1
    pfingers: int = None

    def validate(self):
        if self.pfingers is None:
            raise ValueError("SquaringLoop.pfingers is not given; give the PMOS finger count, as no one default fits the "
                             f"signed-off designs: {designs()}")
        mos.finger_count(self, "nfingers")
        mos.finger_count(self, "pfingers")
        mos.finger_width(self, "wn", self.nfingers, "nmos")
        mos.finger_width(self, "wp", self.pfingers, "pmos")
        self.parts()

    @property
    def name(self):
        return "sqloop"

    def sizes(self):
        return table(self.kit)

    def parts(self):
        """The floor's rows from the bottom: the iref mirror, then the pairs' PMOS, each in an n-well on its source,
        beside the pairs' NMOS in one diffusion on their shared drain vdd.

        Where the kit's sizes put the NMOS in a pocket, the floor keeps the deep n-well's spacing to the PMOS wells
        beside it.
        """
        table = self.sizes()
        body = "s" if table["body"] == "pocket" else "vss"
        sink = Mirror(self.kit, "nmos", w=table["w_sink"], l=table["l_sink"], units=table["units_sink"],
                      trim=table["trim_sink"], w_trim=table["w_trim_sink"])
        alternate = lambda drain, source, count: tuple(drain if index % 2 == 0 else source for index in range(count + 1))
        wp, count = self.wp / self.pfingers, self.nfingers
        pmos = [FingerRow(self.kit, "pmos", w=wp, l=self.lp, columns=alternate("gp", "s", self.pfingers), drains=("gp",), gate="gp",
                          body="s", title="biasp"),
                FingerRow(self.kit, "pmos", w=wp, l=self.lp, columns=alternate("io", "iin", self.pfingers), drains=("io",), gate="gp",
                          body="iin", title="loopp")]

        # the bias pair's fingers end on a vdd column, which the loop's first finger shares
        bias = alternate("vdd", "s", count) if count % 2 == 0 else alternate("s", "vdd", count)
        nmos = FingerRow(self.kit, "nmos", w=self.wn / count, l=self.ln, columns=bias + alternate("vdd", "iin", count)[1:],
                         drains=("vdd",), gate="vdd", body=body, title="pairsn")
        return [[Instance("sink", sink, {"in": "iref", "out": "gp", "rail": "vss"})],
                [Instance(cell.title, cell, {pin: pin for pin in cell.pins}) for cell in (*pmos, nmos)]]

    def children(self):
        return list({one.cell.name: one.cell for row in self.parts() for one in row}.values())

    def elements(self):
        return [one.element() for row in self.parts() for one in row]

    def behaviour(self):
        return veriloga.squaring_loop(self)

    def draw(self):
        pockets = [(1, "vdd", ("pairsn",))] if self.sizes()["body"] == "pocket" else []
        return Floor(self.kit, self.name, self.parts(), self.pins, pockets=pockets).lay_out()

