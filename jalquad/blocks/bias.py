import dataclasses

from . import sizes
from ..kit import Kit
from ..prim import Primitive, mos


@dataclasses.dataclass(frozen=True)
class BiasTree(Primitive):
    """The bias tree of a pair fed from the bottom: an NMOS diode on iref and its legs.

    One leg, with the narrow trim finger that the sizing study chose, sinks IB from gp. Each of the outputs
    out1 to outN sinks a quarter of IB, for the block's other consumers. A block ties an output it does not use
    to vss, so that the leg still stands as a dummy in the array.
    """

    kit: Kit
    outputs: int = 1

    def validate(self):
        mos.finger_count(self, "outputs")
        self.sizes()

    def sizes(self):
        if self.kit.name not in sizes.MUL4Q:
            raise ValueError(f"BiasTree has no sizes for kit {self.kit.name}")
        return sizes.MUL4Q[self.kit.name]

    @property
    def pins(self):
        return ("iref", "gp", *(f"out{index}" for index in range(1, self.outputs + 1)), "vss")

    @property
    def name(self):
        return f"biastree_o{self.outputs}"

    def elements(self):
        table = self.sizes()
        found = []
        device = lambda name, drain, unit: found.append(mos.element(self.kit, name, (drain, "iref", "vss", "vss"), unit[0],
                                                                      round(unit[1] * 1e9), round(unit[2] * 1e9)))
        device("XD0", "vss", table["sink"])
        for index in range(table["sink_units"]):
            device(f"XREF{index}", "iref", table["sink"])
        for index in range(table["sink_units"]):
            device(f"XPAIR{index}", "gp", table["sink"])
        device("XTRIM", "gp", table["sink_trim"])
        for index in range(1, self.outputs + 1):
            device(f"XOUT{index}", f"out{index}", table["replica_sink"])
        device("XD1", "vss", table["sink"])
        return found
