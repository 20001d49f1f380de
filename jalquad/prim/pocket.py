import dataclasses

from . import Primitive, mos
from .guardring import ring
from ..kit import Kit
from ..layout import Box, Drawing, Terminal, centred
from ..units import quantity


def margins(kit):
    """The distances in nm from the clear box to the ring's inner edge, the deep n-well's edge and the ring's outer edge."""
    rules = kit.rules
    inner = rules["nwell_ndiff_space"]
    edge = inner + rules["nwell_dnwell_inside"]
    return inner, edge, edge + rules["nwell_dnwell_outside"]


def least(kit):
    """The narrowest clear box, in metres, whose deep n-well still meets the kit's least width."""
    return (kit.rules["dnwell_width"] - 2 * margins(kit)[1]) * 1e-9


@dataclasses.dataclass(frozen=True)
class Pocket(Primitive):
    """An isolated p-well: deep n-well under a clear box whose lower left corner is at (0, 0), closed by an n-well ring.

    The ring's n-tap leaves on metal1 as the pin well, down from the lower left corner. The p-well inside is
    tied by the taps of the devices placed in it.
    """

    pins = ("well",)
    kit: Kit
    width: float = quantity("m", low=lambda obj: least(obj.kit), high=1e-3)
    height: float = quantity("m", low=lambda obj: least(obj.kit), high=1e-3)

    @property
    def name(self):
        return f"pocket_{mos.spice.microns(self.nm('width'))}x{mos.spice.microns(self.nm('height'))}".replace(".", "p")

    def elements(self):
        return []

    def draw(self):
        rules, drawing = self.kit.rules, Drawing(self.name)
        w, h = self.nm("width"), self.nm("height")
        inner, edge, outer = margins(self.kit)
        deep = drawing.add("dnwell", Box(-edge, -edge, w + edge, h + edge))
        if min(deep.width, deep.height) < rules["dnwell_width"]:
            raise ValueError(f"{self.name}: the deep n-well is narrower than {rules['dnwell_width']} nm")
        middle, half = (inner + outer) // 2, (outer - inner) // 2
        for box in ring(w, h, middle, half):
            drawing.add("nwell", box)
        tap_half = 205
        for box in ring(w, h, middle, tap_half):
            drawing.add("tap", box)
            drawing.add("nsdm", box.grown(rules["implant_enclosure"]))
        for box in ring(w, h, middle, rules["licon"] // 2 + rules["li_licon_enclosure"]):
            drawing.add("li", box)
        cut, space = rules["licon"], rules["licon_space"]
        for y in (-middle, h + middle):
            for x in mos.stack(-middle - 100, w + middle + 100, cut, space, 0):
                drawing.add("licon", centred(x, y, cut, cut))
        for x in (-middle, w + middle):
            for y in mos.stack(middle, h - middle, cut, space, space):
                drawing.add("licon", centred(x, y, cut, cut))

        # the tie to the well's supply, down from the lower left corner
        drawing.add("mcon", centred(-middle, -middle, rules["mcon"], rules["mcon"]))
        strip = drawing.add("met1", Box(-middle - 145, -outer - 200, -middle + 145, -middle + 145))
        drawing.terminals.append(Terminal("well", strip, -1))
        drawing.label("well", "met1", strip)
        return drawing
