import dataclasses
import os
from pathlib import Path

from . import sizes
from .bias import BiasTree
from .squaring import SquaringLoop
from ..emit import files, spice
from ..kit import Kit
from ..prim import Primitive
from ..prim.multimirror import MultiMirror
from ..prim.tlpair import TLPair
from ..prim.tracking import TrackingMirror

# the pair's leg aside, the tree feeds path B's replica source and takes the replica's current out of iout
OUTPUTS = 2


def snapped(value, kit):
    return round(value * 1e9 / kit.grid) * kit.grid * 1e-9


@dataclasses.dataclass(frozen=True)
class Multiplier4Q(Primitive):
    """The four-quadrant multiplier: Iout = Ix Iy / (8 IB), out of iout, for Ix into ix, Iy into iy and IB into iref.

    The pair is fed from the bottom by the bias tree's leg at gp. Two conveyors take the inputs, and their copies
    give L2 the inputs' negated sum and L3 and L4 each a negated half of one, scaled as the sizing study chose. L1
    and L2 source into iout (path A), and L3 and L4 into a tracking mirror that sinks twice their current from iout
    (path B). Every pair is a unit of loop's sizes; the loop NMOS share one isolated p-well on the pair's source s.
    """

    pins = ("ix", "iy", "iout", "iref", "vdd", "vss")
    kit: Kit
    loop: SquaringLoop
    bias: BiasTree

    def validate(self):
        if not isinstance(self.loop, SquaringLoop) or self.loop.kit is not self.kit:
            raise ValueError(f"Multiplier4Q.loop = {self.loop!r} is not a SquaringLoop of kit {self.kit.name}")
        if not isinstance(self.bias, BiasTree) or self.bias.kit is not self.kit:
            raise ValueError(f"Multiplier4Q.bias = {self.bias!r} is not a BiasTree of kit {self.kit.name}")
        if self.bias.outputs < OUTPUTS:
            raise ValueError(f"Multiplier4Q needs a BiasTree of at least {OUTPUTS} outputs beside the pair's leg, "
                             f"and this one has {self.bias.outputs}")
        self.children()

    @property
    def name(self):
        return "mul4q"

    def sizes(self):
        return sizes.MUL4Q[self.kit.name]

    def pair(self):
        loop = self.loop
        return TLPair(self.kit, wn=loop.wn, ln=loop.ln, wp=loop.wp, lp=loop.lp, nfingers=loop.nfingers, pfingers=loop.pfingers,
                      isolated=True)

    def copies(self):
        """The copy mirrors of one operand, PMOS and NMOS, with legs to L2 at ratio 1 and to L3 or L4 at ratio 1/2."""
        table = self.sizes()
        scale = table["input_scale"] * table["trim"]
        found = {}
        for key in ("copy_p", "copy_n"):
            polarity, width, length = table[key]
            found[key] = MultiMirror(self.kit, polarity, w=width, l=length, diode=2, legs=(2, 1),
                                     w_leg=snapped(width * scale, self.kit))
        return found

    def path_b(self):
        table = self.sizes()
        _, width, length = table["path_b"]
        _, cascode_width, cascode_length = table["cascode"]
        _, source_width, source_length = table["replica_source"]
        return TrackingMirror(self.kit, w=width, l=length, units=table["path_b_units"], w_cascode=cascode_width,
                              l_cascode=cascode_length, cascode_units=table["cascode_units"],
                              replica_units=table["replica_units"], w_source=source_width, l_source=source_length)

    def children(self):
        copies = self.copies()
        return [self.bias, self.pair(), copies["copy_p"], copies["copy_n"], self.path_b()]

    def elements(self):
        table = self.sizes()
        pair, copies = self.pair(), self.copies()
        found = []

        def place(name, cell, nodes):
            found.append(spice.Element(name, tuple(nodes), cell.name))

        # bias tree: the pair's leg at gp, path B's feed, and the replica's current out of iout
        spare = ["vss"] * (self.bias.outputs - OUTPUTS)
        place("Xbias", self.bias, ["iref", "gp", "feed", "iout", *spare, "vss"])

        # the pair, the loops and the conveyors, each a number of units
        for prefix, count, nodes in (
            ("Xpair", table["pair_units"], ("vdd", "vdd", "s", "gp", "gp", "s")),
            ("Xloop1_", table["loop_units"], ("vdd", "vdd", "s1", "gp", "iout", "s")),
            ("Xloop2_", table["loop_units"], ("vdd", "vdd", "s2", "gp", "iout", "s")),
            ("Xloop3_", table["loop_units"] // 2, ("vdd", "vdd", "s3", "gp", "b", "s")),
            ("Xloop4_", table["loop_units"] // 2, ("vdd", "vdd", "s4", "gp", "b", "s")),
            ("Xconveyx", table["conveyor_units"], ("cpx", "vdd", "ix", "gp", "cnx", "s")),
            ("Xconveyy", table["conveyor_units"], ("cpy", "vdd", "iy", "gp", "cny", "s")),
        ):
            for index in range(count):
                place(f"{prefix}{index}", pair, nodes)

        # copies of each operand into L2 and into L3 or L4
        for operand, half in (("x", "s3"), ("y", "s4")):
            place(f"Xcopy{operand}p", copies["copy_p"], (f"cp{operand}", "s2", half, "vdd"))
            place(f"Xcopy{operand}n", copies["copy_n"], (f"cn{operand}", "s2", half, "vss"))

        place("Xpathb", self.path_b(), ("b", "iout", "feed", "vdd", "vss"))
        return found

    def write(self, folder):
        """Write the SPICE view into folder; the layout views come with the layout."""
        if not isinstance(folder, (str, os.PathLike)) or not str(folder).strip():
            raise ValueError(f"Multiplier4Q.write: folder = {folder!r} names no folder; give one such as 'build/{self.kit.name}'")
        path = Path(folder) / f"{self.name}.spice"
        netlist = self.spice()
        files.write_all({path: lambda target: target.write_text(netlist)})
        return {"spice": path}
