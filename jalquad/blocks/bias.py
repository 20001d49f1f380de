import dataclasses

from . import sizes
from .floor import Floor, Instance
from ..kit import Kit
from ..prim import CentroidArray, Primitive, centroid, mos
from ..emit import spice


def table(kit, owner):
    """mul4q's sizes on the kit, or a ValueError naming the kits that have them."""
    if kit.name not in sizes.MUL4Q:
        raise ValueError(f"{owner} has no sizes for kit {kit.name}: jalquad/blocks/sizes.py has mul4q's sizes for "
                         f"{', '.join(sizes.MUL4Q)} only, because mul4q is not built on {kit.name} yet")
    return sizes.MUL4Q[kit.name]


@dataclasses.dataclass(frozen=True)
class BiasTree(Primitive):
    """The bias tree of a pair fed from the bottom: an NMOS diode on iref and its legs.

    One leg, with the narrow trim finger that the sizing study chose, sinks IB from gp. Each of the outputs
    out1 to outN sinks a quarter of IB, for the block's other consumers.

    The tree is two cells, which a block places as it likes: the diode, the pair's leg and the outputs as one
    two-row CentroidArray of fingers half an output's width, and the trim finger as a device of its own.
    """

    kit: Kit
    outputs: int = 1

    def validate(self):
        mos.finger_count(self, "outputs")
        self.sizes()
        most = centroid.DEVICES - 2
        if self.outputs > most:
            raise ValueError(f"BiasTree.outputs = {self.outputs} is above its limit {most}: the tree is one CentroidArray "
                             f"of at most {centroid.DEVICES} devices, the diode, the pair's leg and the outputs")
        self.array()

    def sizes(self):
        return table(self.kit, "BiasTree")

    @property
    def pins(self):
        return ("iref", "gp", *(f"out{index}" for index in range(1, self.outputs + 1)), "vss")

    @property
    def name(self):
        return f"biastree_o{self.outputs}"

    def roles(self):
        """The tree's pin for each pin of its array."""
        outputs = {f"d{index + 2}": f"out{index}" for index in range(1, self.outputs + 1)}
        return {"g": "iref", "rail": "vss", "d1": "iref", "d2": "gp", **outputs}

    def cells(self):
        """Each cell as (name, primitive, nets), its nets named by the tree's pins."""
        _, width, length = self.sizes()["sink_trim"]
        trim = mos.Mos(self.kit, "nmos", w=width, l=length)
        return [("array", self.array(), self.roles()), ("trim", trim, {"d": "gp", "g": "iref", "s": "vss"})]

    def children(self):
        return [cell for _, cell, _ in self.cells()]

    def elements(self):
        return [spice.Element(f"X{name}", tuple(nets[pin] for pin in cell.pins), cell.name) for name, cell, nets in self.cells()]

    def array(self):
        """The matched devices as one CentroidArray: the diode, the pair's leg, then each output, in units of one output."""
        table = self.sizes()
        (_, sink_width, sink_length), (_, output_width, output_length) = table["sink"], table["replica_sink"]
        if output_length != sink_length or round(sink_width * 1e9) % round(output_width * 1e9):
            raise ValueError(f"BiasTree: the sink ({sink_width:g} m by {sink_length:g} m) is no whole number of outputs "
                             f"({output_width:g} m by {output_length:g} m), so the two cannot share one array")
        units = round(sink_width / output_width) * table["sink_units"]
        return CentroidArray(self.kit, "nmos", w=output_width / 2, l=sink_length, counts=(units, units, *[1] * self.outputs), rows=2)

    def draw(self):
        row = [Instance(name, cell, nets) for name, cell, nets in self.cells()]
        return Floor(self.kit, self.name, [row], self.pins).lay_out()
