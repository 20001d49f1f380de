import dataclasses
import functools
import os
from pathlib import Path

from .. import units
from ..emit import files, gds, lef, spice, symbol
from ..kit import Kit


def nm(value, kit, owner, field):
    """A length in metres as integer nanometres on the kit's grid."""
    length = round(value * 1e9)
    if abs(length - value * 1e9) > 1e-3 or length % kit.grid:
        raise ValueError(f"{owner}.{field} = {units.show(value, 'm')} is off the {kit.name} grid of {kit.grid} nm")
    return length


class Primitive:
    """The base of every primitive and block: checked fields, and one pin list that every view reads."""

    pins = ()
    directions = {}

    def __post_init__(self):
        if not isinstance(self.kit, Kit):
            raise ValueError(f"{type(self).__name__}.kit = {self.kit!r} is not a kit; use jalquad.kit.load(name)")
        units.check_fields(self)
        for field in dataclasses.fields(self):
            if field.metadata.get("unit") == "m":
                self.nm(field.name)
        self.validate()

    def validate(self):
        pass

    def nm(self, field):
        return nm(getattr(self, field), self.kit, type(self).__name__, field)

    @property
    def name(self):
        raise NotImplementedError

    def elements(self):
        raise NotImplementedError

    def children(self):
        return []

    def draw(self):
        raise NotImplementedError

    @functools.cached_property
    def drawing(self):
        drawing = self.draw()
        if missing := [pin for pin in self.pins if pin not in drawing.pins]:
            raise ValueError(f"{self.name}: the drawing labels no {', '.join(missing)}")
        return drawing

    def subckts(self):
        """The subcircuit of this cell after those of its children, each once."""
        found = {}
        for child in self.children():
            for name, text in child.subckts().items():
                found.setdefault(name, text)
        found[self.name] = spice.subckt(self.name, self.pins, self.elements())
        return found

    def spice(self):
        return "".join(self.subckts().values())

    def lef(self):
        return lef.macro(self.kit, self.drawing, self.pins, self.directions)

    def gds(self, path):
        return gds.write(self.kit, self.drawing, path)

    def sym(self):
        return symbol.sym(self.name, self.pins, self.directions)

    def behaviour(self):
        """The Verilog-A model of the cell, or None for a cell without one."""
        return None

    def write(self, folder):
        """Write the SPICE, GDS, LEF and xschem symbol views into folder, and the Verilog-A model where the cell
        has one: all of them, or none with an OSError naming the path."""
        if not isinstance(folder, (str, os.PathLike)) or not str(folder).strip():
            raise ValueError(f"{type(self).__name__}.write: folder = {folder!r} names no folder; give one such as 'build/{self.kit.name}'")
        folder = Path(folder)
        netlist, macro, icon, model = self.spice(), self.lef(), self.sym(), self.behaviour()
        writers = {
            "spice": lambda path: path.write_text(netlist),
            "gds": self.gds,
            "lef": lambda path: path.write_text(macro),
            "sym": lambda path: path.write_text(icon),
        }
        if model is not None:
            writers["va"] = lambda path: path.write_text(model)
        paths = {kind: folder / f"{self.name}.{kind}" for kind in writers}
        files.write_all({paths[kind]: writer for kind, writer in writers.items()})
        return paths


from .centroid import CentroidArray  # noqa: E402
from .guardring import GuardRing  # noqa: E402
from .mirror import Mirror  # noqa: E402
from .mos import Mos  # noqa: E402
from .pocket import Pocket  # noqa: E402
from .tlpair import TLPair  # noqa: E402
