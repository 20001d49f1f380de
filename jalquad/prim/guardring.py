import dataclasses

from . import Primitive, mos
from ..kit import Kit
from ..layout import Box, Drawing, centred
from ..units import quantity

RING = 470
METAL = 290


def ring(width, height, offset, half):
    """Four boxes forming a closed ring whose centre line lies `offset` outside the box (0, 0, width, height)."""
    outer, inner = offset + half, offset - half
    return [Box(-outer, -outer, width + outer, -inner), Box(-outer, height + inner, width + outer, height + outer),
            Box(-outer, -inner, -inner, height + inner), Box(width + inner, -inner, width + outer, height + inner)]


@dataclasses.dataclass(frozen=True)
class GuardRing(Primitive):
    """A p-tap ring on vss, closed around a clear box of the given width and height whose lower left corner is at (0, 0)."""

    pins = ("vss",)
    kit: Kit
    width: float = quantity("m", low=1e-6, high=1e-3)
    height: float = quantity("m", low=1e-6, high=1e-3)

    @property
    def name(self):
        return f"guardring_{mos.spice.microns(self.nm('width'))}x{mos.spice.microns(self.nm('height'))}".replace(".", "p")

    def elements(self):
        return []

    def draw(self):
        rules, drawing = self.kit.rules, Drawing(self.name)
        w, h, middle = self.nm("width"), self.nm("height"), RING // 2
        for box in ring(w, h, middle, RING // 2):
            drawing.add("tap", box)
            drawing.add("psdm", box.grown(rules["implant_enclosure"]))
        cuts = [("licon", rules["licon"], rules["licon_space"])]

        # Where the kit has local interconnect, the contacts land on it and a second cut joins it to metal1.
        if "li" in self.kit.layers:
            for box in ring(w, h, middle, rules["licon"] // 2 + rules["li_licon_enclosure"]):
                drawing.add("li", box)
            cuts.append(("mcon", rules["mcon"], rules["mcon_space"]))
        metal = [drawing.add("met1", box) for box in ring(w, h, middle, METAL // 2)]

        # contacts along the centre line, the corners on the horizontal sides only
        for layer, cut, space in cuts:
            for y in (-middle, h + middle):
                for x in mos.stack(-middle - 100, w + middle + 100, cut, space, 0):
                    drawing.add(layer, centred(x, y, cut, cut))
            for x in (-middle, w + middle):
                for y in mos.stack(middle, h - middle, cut, space, space):
                    drawing.add(layer, centred(x, y, cut, cut))
        drawing.label("vss", "met1", metal[0])
        return drawing
