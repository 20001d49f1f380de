import dataclasses
import numbers

from . import Primitive, pcell
from .fingers import STRIP, Fingers, edges, stack, strip
from ..emit import spice
from ..kit import Kit
from ..layout import Box, Drawing, centred
from .. import units
from ..units import quantity

SD = 290
BAR_GAP = 200
PAD = 330
TAP = 410
TAP_GAP = 300


def draw(kit, spec, name):
    rules = kit.rules
    device = kit.device(spec.device)
    if spec.length < round(device.lmin * 1e9) or spec.width < round(device.wmin * 1e9):
        raise ValueError(f"{name}: W {spec.width} nm, L {spec.length} nm is below the kit's {device.name} minimum")
    if spec.width % kit.grid or spec.length % kit.grid:
        raise ValueError(f"{name}: W {spec.width} nm and L {spec.length} nm must lie on the {kit.grid} nm grid")
    if kit.pcells:
        return pcell.draw(kit, spec, name)
    drawing = Drawing(name)
    w, l, nf = spec.width, spec.length, spec.fingers
    pitch = l + SD
    diff = drawing.add("diff", Box(0, 0, nf * l + (nf + 1) * SD, w))
    other = "psdm" if device.implant == "nsdm" else "nsdm"

    # source and drain columns
    column_x = [SD // 2 + i * pitch for i in range(nf + 1)]
    licons = stack(0, w, rules["licon"], rules["licon_space"], rules["licon_diff_enclosure_end"])
    mcons = stack(0, w, rules["mcon"], rules["mcon_space"], rules["licon_diff_enclosure_end"])
    enclosure = rules["li_licon_enclosure"]
    for x in column_x:
        for y in licons:
            drawing.add("licon", centred(x, y, rules["licon"], rules["licon"]))
        li_low = min(licons[0] - rules["licon"] // 2 - enclosure, mcons[0] - rules["mcon"] // 2)
        li_high = max(licons[-1] + rules["licon"] // 2 + enclosure, mcons[-1] + rules["mcon"] // 2)
        drawing.add("li", Box(x - rules["licon"] // 2, li_low, x + rules["licon"] // 2, li_high))
        for y in mcons:
            drawing.add("mcon", centred(x, y, rules["mcon"], rules["mcon"]))

    # gates and the bar that joins them
    pad_x = diff.x1 + 220 + rules["licon"] // 2
    bar = Box(SD, w + BAR_GAP, pad_x + PAD // 2, w + BAR_GAP + PAD)
    drawing.add("poly", bar)
    for i in range(nf):
        x0 = SD + i * pitch
        drawing.add("poly", Box(x0, -rules["poly_endcap"], x0 + l, bar.y0))
    pad = centred(pad_x, bar.cy, PAD, PAD)
    drawing.add("licon", centred(pad_x, bar.cy, rules["licon"], rules["licon"]))
    drawing.add("npc", pad.grown(rules["npc_enclosure"] - (PAD - rules["licon"]) // 2))
    drawing.add("li", pad)
    drawing.add("mcon", centred(pad_x, bar.cy, rules["mcon"], rules["mcon"]))
    drawing.add(device.threshold, Box(SD, 0, SD + (nf - 1) * pitch + l, w).grown(rules["lvtn_enclosure"]))
    drawing.add(device.implant, diff.grown(rules["implant_enclosure"]))

    # body tap
    if spec.tap < 0:
        tap = Box(diff.x0, -TAP_GAP - TAP, diff.x1, -TAP_GAP)
    else:
        tap = Box(diff.x0, bar.y1 + TAP_GAP, diff.x1, bar.y1 + TAP_GAP + TAP)
    own_strip = not spec.tie
    if own_strip:
        tap = Box(tap.x0 - 220 - STRIP, tap.y0, tap.x1, tap.y1)
    drawing.add("tap", tap)
    drawing.add(other, tap.grown(rules["implant_enclosure"]))
    tap_y = tap.cy
    for x in stack(tap.x0, tap.x1, rules["licon"], rules["licon_space"], rules["licon_tap_enclosure"]):
        drawing.add("licon", centred(x, tap_y, rules["licon"], rules["licon"]))
    drawing.add("li", Box(tap.x0 + rules["licon_tap_enclosure"] - enclosure, tap_y - rules["licon"] // 2,
                          tap.x1 - rules["licon_tap_enclosure"] + enclosure, tap_y + rules["licon"] // 2))
    if device.well:
        drawing.add(device.well, diff.union(tap).grown(rules["nwell_pdiff_enclosure"]))

    # metal1 strips to the device's top and bottom edges
    edge = edges(drawing)
    body_low, body_high = mcons[0] - rules["mcon"] // 2 - rules["met1_mcon_enclosure_end"], mcons[-1] + rules["mcon"] // 2 + rules["met1_mcon_enclosure_end"]
    for x, role in zip(column_x, spec.columns):
        side = spec.sides[role]
        strip(drawing, role, x, body_low, body_high, side, edge)
        if role == spec.tie and side == spec.tap:
            drawing.add("mcon", centred(x, tap_y, rules["mcon"], rules["mcon"]))
        elif role == spec.tie:
            raise ValueError(f"{name}: the tap is tied to {role}, whose columns leave on the other side")
    strip(drawing, spec.gate, pad_x, pad.y0 - 30, pad.y1 + 30, 1, edge)
    if own_strip:
        x = tap.x0 + rules["licon_tap_enclosure"] + rules["licon"] // 2
        drawing.add("mcon", centred(x, tap_y, rules["mcon"], rules["mcon"]))
        strip(drawing, "b", x, tap_y - 145, tap_y + 145, spec.tap, edge)
    return drawing


def columns(fingers):
    return tuple("s" if i % 2 == 0 else "d" for i in range(fingers + 1))


def element(kit, name, nodes, polarity, width, length):
    unit = kit.length_suffix
    return spice.Element(name, tuple(nodes), kit.device(polarity).name, (("w", spice.microns(width) + unit), ("l", spice.microns(length) + unit)))


def device_field(polarity, size):
    """A width or length of the kit's polarity device, in metres, no less than the kit allows."""
    return quantity("m", low=lambda obj: getattr(obj.kit.device(obj.polarity if polarity is None else polarity), size + "min"),
                    high=lambda obj: getattr(obj.kit.device(obj.polarity if polarity is None else polarity), size + "max"))


def fingered_width(obj):
    """The widest that a device of the object's fingers may be: the kit's widest finger, once for each finger."""
    fingers = obj.fingers if isinstance(obj.fingers, int) and not isinstance(obj.fingers, bool) and obj.fingers > 0 else 1
    return obj.kit.device(obj.polarity).wmax * fingers


@dataclasses.dataclass(frozen=True)
class Mos(Primitive):
    """One transistor of one or more fingers, its body tied to its source, or with tied = False on its own pin b."""

    kit: Kit
    polarity: str
    w: float = quantity("m", low=lambda obj: obj.kit.device(obj.polarity).wmin, high=fingered_width)
    l: float = device_field(None, "l")
    fingers: int = 1
    tied: bool = True

    def __post_init__(self):
        check_polarity(self)
        super().__post_init__()

    def validate(self):
        if not isinstance(self.tied, bool):
            raise ValueError(f"Mos.tied = {self.tied!r} is not True or False")
        finger_count(self, "fingers")
        self.finger_width()

    @property
    def pins(self):
        return ("d", "g", "s") if self.tied else ("d", "g", "s", "b")

    @property
    def name(self):
        body = "" if self.tied else "_b"
        return f"{self.polarity}_w{spice.microns(self.nm('w'))}_l{spice.microns(self.nm('l'))}_f{self.fingers}{body}".replace(".", "p")

    def finger_width(self):
        return finger_width(self, "w", self.fingers)

    def elements(self):
        nodes = ("d", "g", "s", "s" if self.tied else "b")
        return [element(self.kit, f"XM{i}", nodes, self.polarity, self.finger_width(), self.nm("l")) for i in range(self.fingers)]

    def draw(self):
        spec = Fingers(self.polarity, self.finger_width(), self.nm("l"), columns(self.fingers), {"s": -1, "d": 1},
                       tie="s" if self.tied else "")
        drawing = draw(self.kit, spec, self.name)
        label_terminals(drawing, {pin: pin for pin in self.pins})
        return drawing


def check_polarity(obj):
    if obj.polarity not in ("nmos", "pmos"):
        raise ValueError(f"{type(obj).__name__}.polarity = {obj.polarity!r} is not one of nmos, pmos")


def finger_count(obj, field, least=1):
    value = getattr(obj, field)
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not least <= value <= 64:
        raise ValueError(f"{type(obj).__name__}.{field} = {value!r} is not a whole number from {least} to 64")
    # A numpy integer would print as np.int64(2) in cell names and netlists, so keep a plain int.
    object.__setattr__(obj, field, int(value))


def finger_width(obj, field, fingers, polarity=None):
    """The width of one finger in nm, when the field's width splits evenly into fingers on the kit's grid."""
    width = obj.nm(field)
    each = width // fingers
    owner = f"{type(obj).__name__}.{field} = {units.show(getattr(obj, field), 'm')}"
    if each * fingers != width or each % obj.kit.grid:
        raise ValueError(f"{owner} does not split into {fingers} fingers on the {obj.kit.grid} nm grid")
    least = obj.kit.device(polarity or obj.polarity).wmin
    if each < round(least * 1e9):
        raise ValueError(f"{owner} in {fingers} fingers leaves each below the least width {units.show(least, 'm')}")
    return each


def label_terminals(drawing, names):
    """Label the first terminal strip of each role with its pin name, on metal1."""
    for terminal in drawing.terminals:
        if terminal.role in names and names[terminal.role] not in drawing.pins:
            drawing.label(names[terminal.role], terminal.layer, terminal.box)
