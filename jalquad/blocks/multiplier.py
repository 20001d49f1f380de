import dataclasses

from . import sizes
from .bias import BiasTree, table
from .squaring import SquaringLoop
from .floor import Floor, Instance
from .. import units
from ..emit import veriloga
from ..kit import Kit
from ..prim import Mos, Primitive
from ..prim.multimirror import MultiMirror
from ..prim.row import FingerRow
from ..prim.tracking import TrackingMirror

# the pair's leg aside, the tree feeds path B's replica source and takes the replica's current out of iout
OUTPUTS = 2


def snapped(value, kit):
    return round(value * 1e9 / kit.grid) * kit.grid * 1e-9


def copy_fingers(width, length, ratio, trims=2):
    """The finger width and the trim fingers' length of a copy whose diode the sizing study gives as two fingers of
    width by length, and whose leg to L2 has ratio to it: four such fingers in the leg and in the diode, and trims of
    the trim length in the diode, with 4 / (4 + trims length / trim) = ratio."""
    if not 0 < ratio < 1:
        raise ValueError(f"a copy ratio of {ratio:g} is not between 0 and 1, which the diode's trim fingers need")
    return 2 * width * ratio / 4, trims * length / (4 / ratio - 4)


@dataclasses.dataclass(frozen=True)
class Multiplier4Q(Primitive):
    """The four-quadrant multiplier: Iout = Ix Iy / (8 IB), out of iout, for Ix into ix, Iy into iy and IB into iref.

    The pair is fed from the bottom by the bias tree's leg at gp. Two conveyors take the inputs, and their copies
    give L2 the inputs' negated sum and L3 and L4 each a negated half of one, scaled as the sizing study chose. L1
    and L2 source into iout (path A), and L3 and L4 into a tracking mirror that sinks twice their current from iout
    (path B). Every pair is a unit of loop's sizes. The loop NMOS share one isolated p-well on the pair's source s where
    the kit's sizes give them one, and stand on the substrate elsewhere.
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

    def copies(self):
        """The copy mirrors of one operand, PMOS and NMOS, with legs to L2 of two units and to L3 or L4 of one.

        The fingers and the trim length are those of copy_fingers, on the kit's grid.
        """
        table = self.sizes()
        ratio = table["input_scale"] * table["trim"]
        found = {}
        trims = table.get("trim_fingers", 2)
        for key in ("copy_p", "copy_n"):
            polarity, width, length = table[key]

            # at ratio 1 the legs equal the diode, which then needs no trim fingers
            rows = table.get(f"{key}_rows", 1)
            if ratio == 1:
                found[key] = MultiMirror(self.kit, polarity, w=snapped(width / 2, self.kit), l=length, diode=2, legs=(2, 1),
                                         rows=rows)
                continue
            finger, trim = copy_fingers(width, length, ratio, trims)
            found[key] = MultiMirror(self.kit, polarity, w=snapped(finger, self.kit), l=length, diode=2, legs=(2, 1),
                                     l_trim=snapped(trim, self.kit), trim_fingers=trims, rows=rows)
        return found

    def path_b(self):
        table = self.sizes()
        _, width, length = table["path_b"]
        _, cascode_width, cascode_length = table["cascode"]
        _, source_width, source_length = table["replica_source"]
        return TrackingMirror(self.kit, w=width, l=length, units=table["path_b_units"], w_cascode=cascode_width,
                              l_cascode=cascode_length, cascode_units=table["cascode_units"],
                              replica_units=table["replica_units"], w_source=source_width, l_source=source_length)

    def groups(self):
        """Each pair group as (name, units, PMOS drain, source), left to right: the conveyors at the ends, and between
        them L1 and L2, and L3 and L4, mirrored about the bias pair, so that a linear gradient along the row moves
        each group and its partner by equal and opposite amounts against the bias pair. L3 and L4 lie next to the
        bias pair, which keeps path B's input b, the drain that they share, short."""
        table = self.sizes()
        whole, half, conveyor = table["loop_units"], table["loop_units"] // 2, table["conveyor_units"]
        return [("conveyx", conveyor, "cnx", "ix"), ("loop1", whole, "iout", "s1"), ("loop3", half, "b", "s3"),
                ("pair", table["pair_units"], "gp", "s"), ("loop4", half, "b", "s4"), ("loop2", whole, "iout", "s2"),
                ("conveyy", conveyor, "cny", "iy")]

    def body(self):
        """The loops' NMOS body: the bias pair's source s in an isolated p-well, or the substrate."""
        body = self.sizes()["loop_body"]
        if body not in ("pocket", "substrate"):
            raise ValueError(f"Multiplier4Q: loop_body = {body!r} is not pocket or substrate")
        return "s" if body == "pocket" else "vss"

    def loop_rows(self):
        """The pairs' devices as FingerRows: each group's PMOS in an n-well of its own on its source, and the NMOS
        of every loop in one diffusion between the conveyors' NMOS, which stand in for dummy fingers at its ends.

        Every pair's NMOS has its gate on vdd. The loops' NMOS drains are vdd, so two fingers share each source
        column between vdd columns, and the conveyors' NMOS, whose drains are cpx and cpy, take diffusions of
        their own.
        """
        table, loop = self.sizes(), self.loop
        wn, ln, wp, lp = loop.wn / loop.nfingers, loop.ln, loop.wp / loop.pfingers, loop.lp
        alternate = lambda drain, source, units: tuple(drain if index % 2 == 0 else source for index in range(units + 1))
        pmos = [FingerRow(self.kit, "pmos", w=wp, l=lp, columns=alternate(drain, source, units), drains=(drain,), gate="gp",
                          body=source, title=f"{name}p")
                for name, units, drain, source in self.groups()]
        chain = ["vdd"]
        for name, units, _, source in self.groups()[1:-1]:
            if units % 2:
                raise ValueError(f"Multiplier4Q: {name} has {units} units, and the loops' NMOS share source columns in twos")
            chain += [source, "vdd"] * (units // 2)
        body = self.body()
        nmos = [FingerRow(self.kit, "nmos", w=wn, l=ln, columns=alternate(drain, source, units), drains=(drain,), gate="vdd",
                          body=body, title=f"{name}n")
                for name, units, drain, source in (("conveyx", table["conveyor_units"], "cpx", "ix"),
                                                   ("conveyy", table["conveyor_units"], "cpy", "iy"))]
        nmos.insert(1, FingerRow(self.kit, "nmos", w=wn, l=ln, columns=tuple(chain), drains=("vdd",), gate="vdd", body=body,
                                 title="loopsn"))
        return pmos, nmos

    def instances(self):
        """Every instance of the block, by name. The rows above the pairs' PMOS lie upside down, so that their drains
        face the pairs."""
        copies = self.copies()
        polarity, width, length = self.sizes()["offset_trim"]
        pmos, nmos = self.loop_rows()
        found = [Instance(cell.title, cell, {pin: pin for pin in cell.pins}) for cell in (*pmos, *nmos)]
        found += [Instance("copyxp", copies["copy_p"], {"in": "cpx", "out1": "s2", "out2": "s3", "rail": "vdd"}),
                  Instance("copyyp", copies["copy_p"], {"in": "cpy", "out1": "s2", "out2": "s4", "rail": "vdd"})]
        spare = {f"out{index}": "vss" for index in range(OUTPUTS + 1, self.bias.outputs + 1)}
        nets = {"iref": "iref", "gp": "gp", "out1": "feed", "out2": "iout", "vss": "vss", **spare}
        found += [Instance(f"bias_{name}", cell, {pin: nets[net] for pin, net in pins.items()}, my=-1 if name == "trim" else 1)
                  for name, cell, pins in self.bias.cells()]
        found += [Instance("copyxn", copies["copy_n"], {"in": "cnx", "out1": "s2", "out2": "s3", "rail": "vss"}, my=-1),
                  Instance("copyyn", copies["copy_n"], {"in": "cny", "out1": "s2", "out2": "s4", "rail": "vss"}, my=-1),
                  Instance("offsettrim", Mos(self.kit, polarity, w=width, l=length), {"d": "iout", "g": "iref", "s": "vss"}, my=-1)]
        nets = {"in": "b", "out": "iout", "feed": "feed", "vdd": "vdd", "vss": "vss", "x": "x", "vc": "vc"}
        found += [Instance(f"pathb_{name}", cell, {pin: nets[net] for pin, net in pins.items()}, my=-1)
                  for name, cell, pins in self.path_b().cells()]
        return {one.name: one for one in found}

    def parts(self):
        """The floor's rows from the bottom, as the floor plan of the kit's sizes names their instances."""
        instances, plan = self.instances(), sizes.FLOOR[self.kit.name]
        named = [name for row in plan for name in row]
        if sorted(named) != sorted(instances):
            missing, extra = sorted(set(instances) - set(named)), sorted(set(named) - set(instances))
            raise ValueError(f"Multiplier4Q: the floor plan of {self.kit.name} leaves out {', '.join(missing) or 'nothing'} "
                             f"and names {', '.join(extra) or 'nothing'} beyond the block's instances, or names one twice")
        return [[instances[name] for name in row] for row in plan]

    def children(self):
        return list({one.cell.name: one.cell for row in self.parts() for one in row}.values())

    def elements(self):
        return [one.element() for row in self.parts() for one in row]

    def behaviour(self):
        return veriloga.multiplier(self)

    def draw(self):
        rows = self.parts()
        loops = next(index for index, row in enumerate(rows) if any(one.name == "loopsn" for one in row))
        pockets = [(loops, "vdd", tuple(one.name for one in rows[loops]))] if self.body() == "s" else []
        return Floor(self.kit, self.name, rows, self.pins, pockets=pockets).lay_out()
