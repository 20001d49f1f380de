import dataclasses

from .bias import BiasTree, table
from .squaring import SquaringLoop
from .floor import Floor, Instance
from .. import units
from ..emit import veriloga
from ..kit import Kit
from ..prim import Mos, Primitive
from ..prim.multimirror import MultiMirror
from ..prim.tlpair import TLPair
from ..prim.tracking import TrackingMirror

# the pair's leg aside, the tree feeds path B's replica source and takes the replica's current out of iout
OUTPUTS = 2


def snapped(value, kit):
    return round(value * 1e9 / kit.grid) * kit.grid * 1e-9


def copy_fingers(width, length, ratio):
    """The finger width and the trim fingers' length of a copy whose diode the sizing study gives as two fingers of
    width by length, and whose leg to L2 has ratio to it: four such fingers in the leg and in the diode, and two of
    the trim length in the diode, with 4 / (4 + 2 length / trim) = ratio."""
    if not 0 < ratio < 1:
        raise ValueError(f"a copy ratio of {ratio:g} is not between 0 and 1, which the diode's trim fingers need")
    return 2 * width * ratio / 4, 2 * length / (4 / ratio - 4)


@dataclasses.dataclass(frozen=True)
class Multiplier4Q(Primitive):
    """The four-quadrant multiplier: Iout = Ix Iy / (8 IB), out of iout, for Ix into ix, Iy into iy and IB into iref.

    The pair is fed from the bottom by the bias tree's leg at gp. Two conveyors take the inputs, and their copies
    give L2 the inputs' negated sum and L3 and L4 each a negated half of one, scaled as the sizing study chose. L1
    and L2 source into iout (path A), and L3 and L4 into a tracking mirror that sinks twice their current from iout
    (path B). Every pair is a unit of loop's sizes; the loop NMOS share one isolated p-well on the pair's source s.
    """

    pins = ("ix", "iy", "iout", "iref", "vdd", "vss")
    directions = {"ix": "INPUT", "iy": "INPUT", "iout": "OUTPUT", "iref": "INPUT"}
    kit: Kit
    loop: SquaringLoop
    bias: BiasTree

    def validate(self):
        for field, kind in (("loop", SquaringLoop), ("bias", BiasTree)):
            part = getattr(self, field)
            if not isinstance(part, kind):
                raise ValueError(f"Multiplier4Q.{field} = {units.described(part)} is not a {kind.__name__}")
            if part.kit != self.kit:
                raise ValueError(f"Multiplier4Q.{field} is a {kind.__name__} of kit {part.kit.name}, and the multiplier's "
                                 f"kit is {self.kit.name}; give it one of kit {self.kit.name}")
        if self.bias.outputs < OUTPUTS:
            raise ValueError(f"Multiplier4Q needs a BiasTree of at least {OUTPUTS} outputs beside the pair's leg, "
                             f"and this one has {self.bias.outputs}")
        self.children()

    @property
    def name(self):
        return "mul4q"

    def sizes(self):
        return table(self.kit, "Multiplier4Q")

    def pair(self):
        loop = self.loop
        return TLPair(self.kit, wn=loop.wn, ln=loop.ln, wp=loop.wp, lp=loop.lp, nfingers=loop.nfingers, pfingers=loop.pfingers,
                      isolated=True)

    def copies(self):
        """The copy mirrors of one operand, PMOS and NMOS, with legs to L2 of two units and to L3 or L4 of one.

        The fingers and the trim length are those of copy_fingers, on the kit's grid.
        """
        table = self.sizes()
        ratio = table["input_scale"] * table["trim"]
        found = {}
        for key in ("copy_p", "copy_n"):
            polarity, width, length = table[key]
            finger, trim = copy_fingers(width, length, ratio)
            found[key] = MultiMirror(self.kit, polarity, w=snapped(finger, self.kit), l=length, diode=2, legs=(2, 1),
                                     l_trim=snapped(trim, self.kit))
        return found

    def path_b(self):
        table = self.sizes()
        _, width, length = table["path_b"]
        _, cascode_width, cascode_length = table["cascode"]
        _, source_width, source_length = table["replica_source"]
        return TrackingMirror(self.kit, w=width, l=length, units=table["path_b_units"], w_cascode=cascode_width,
                              l_cascode=cascode_length, cascode_units=table["cascode_units"],
                              replica_units=table["replica_units"], w_source=source_width, l_source=source_length)

    def loops(self):
        """Each pair as (name, nets), in the order of the pairs' row: the bias pair in the middle, L1 and L2 about it."""
        table = self.sizes()
        units = lambda name, count, nets: [(f"{name}{index}", nets) for index in range(count)]
        pair = units("pair", table["pair_units"], ("vdd", "vdd", "s", "gp", "gp", "s"))
        loop1 = units("loop1_", table["loop_units"], ("vdd", "vdd", "s1", "gp", "iout", "s"))
        loop2 = units("loop2_", table["loop_units"], ("vdd", "vdd", "s2", "gp", "iout", "s"))
        loop3 = units("loop3_", table["loop_units"] // 2, ("vdd", "vdd", "s3", "gp", "b", "s"))
        loop4 = units("loop4_", table["loop_units"] // 2, ("vdd", "vdd", "s4", "gp", "b", "s"))
        convey_x = units("conveyx", table["conveyor_units"], ("cpx", "vdd", "ix", "gp", "cnx", "s"))
        convey_y = units("conveyy", table["conveyor_units"], ("cpy", "vdd", "iy", "gp", "cny", "s"))
        half = lambda group: (group[: len(group) // 2], group[len(group) // 2:])
        (pair_left, pair_right), (one_left, one_right), (two_left, two_right) = half(pair), half(loop1), half(loop2)
        # A dummy pair at each end, off with every drain and source on vdd, gives the conveyors the neighbours
        # that the inner pairs have.
        dummy = ("vdd", "s", "vdd", "vdd", "vdd", "s")
        return ([("dummy0", dummy)] + convey_x + loop3 + one_left + two_left + pair_left + pair_right + two_right[::-1]
                + one_right[::-1] + loop4 + convey_y + [("dummy1", dummy)])

    def parts(self):
        """The floor's rows from the bottom: the PMOS copies, the bias tree, the pairs, the NMOS copies and path B.

        The rows above the pairs lie upside down, so that every row's drains face the pairs.
        """
        copies, pair = self.copies(), self.pair()
        spare = {f"out{index}": "vss" for index in range(OUTPUTS + 1, self.bias.outputs + 1)}
        polarity, width, length = self.sizes()["offset_trim"]
        copies_p = [Instance("copyxp", copies["copy_p"], {"in": "cpx", "out1": "s2", "out2": "s3", "rail": "vdd"}),
                    Instance("copyyp", copies["copy_p"], {"in": "cpy", "out1": "s2", "out2": "s4", "rail": "vdd"})]
        bias = [Instance("bias", self.bias, {"iref": "iref", "gp": "gp", "out1": "feed", "out2": "iout", **spare, "vss": "vss"}),
                Instance("offsettrim", Mos(self.kit, polarity, w=width, l=length), {"d": "iout", "g": "iref", "s": "vss"})]
        pairs = [Instance(name, pair, dict(zip(TLPair.pins, nets))) for name, nets in self.loops()]
        copies_n = [Instance("copyxn", copies["copy_n"], {"in": "cnx", "out1": "s2", "out2": "s3", "rail": "vss"}, my=-1),
                    Instance("copyyn", copies["copy_n"], {"in": "cny", "out1": "s2", "out2": "s4", "rail": "vss"}, my=-1)]
        nets = {"in": "b", "out": "iout", "feed": "feed", "vdd": "vdd", "vss": "vss", "x": "x", "vc": "vc"}
        path_b = [Instance(f"pathb_{name}", cell, {pin: nets[net] for pin, net in pins.items()}, my=-1)
                  for name, cell, pins in self.path_b().cells()]
        return [copies_p, bias, pairs, copies_n, path_b]

    def children(self):
        return list({one.cell.name: one.cell for row in self.parts() for one in row}.values())

    def elements(self):
        return [one.element() for row in self.parts() for one in row]

    def behaviour(self):
        return veriloga.multiplier(self)

    def draw(self):
        members = tuple(name for name, _ in self.loops())
        return Floor(self.kit, self.name, self.parts(), self.pins, pockets=[(2, "vdd", members)]).lay_out()
