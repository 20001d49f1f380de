import dataclasses

from . import Primitive, mos, pocket
from ..kit import Kit
from ..layout import Box, Drawing, Place, Terminal

JOIN = 400


@dataclasses.dataclass(frozen=True)
class TLPair(Primitive):
    """A series NMOS-PMOS pair whose sources meet at s; gates on gn and gp.

    The NMOS body is the pin b. The PMOS sits in its own n-well tied to s. An isolated pair leaves room
    between its NMOS and its PMOS for a deep n-well pocket around the NMOS, which the block draws around
    the region named pocket.
    """

    pins = ("dn", "gn", "s", "gp", "dp", "b")
    kit: Kit
    wn: float = mos.device_field("nmos", "w")
    ln: float = mos.device_field("nmos", "l")
    wp: float = mos.device_field("pmos", "w")
    lp: float = mos.device_field("pmos", "l")
    nfingers: int = 1
    pfingers: int = 2
    isolated: bool = False

    def validate(self):
        if not isinstance(self.isolated, bool):
            raise ValueError(f"TLPair.isolated = {self.isolated!r} is not True or False")
        mos.finger_count(self, "nfingers")
        mos.finger_count(self, "pfingers")
        self.widths()

    def widths(self):
        return mos.finger_width(self, "wn", self.nfingers, "nmos"), mos.finger_width(self, "wp", self.pfingers, "pmos")

    @property
    def name(self):
        parts = [self.nm(field) for field in ("wn", "ln", "wp", "lp")]
        return ("tlpair_n" + "x".join(map(mos.spice.microns, parts[:2])) + f"f{self.nfingers}_p"
                + "x".join(map(mos.spice.microns, parts[2:])) + f"f{self.pfingers}" + "_iso" * self.isolated).replace(".", "p")

    def elements(self):
        wn, wp = self.widths()
        found = [mos.element(self.kit, f"XN{i}", ("dn", "gn", "s", "b"), "nmos", wn, self.nm("ln")) for i in range(self.nfingers)]
        found += [mos.element(self.kit, f"XP{i}", ("dp", "gp", "s", "s"), "pmos", wp, self.nm("lp")) for i in range(self.pfingers)]
        return found

    def draw(self):
        wn, wp = self.widths()
        sides = {"s": -1, "d": 1}
        nmos = mos.draw(self.kit, mos.Fingers("nmos", wn, self.nm("ln"), mos.columns(self.nfingers), sides, tap=1), self.name + "_n")
        pmos = mos.draw(self.kit, mos.Fingers("pmos", wp, self.nm("lp"), mos.columns(self.pfingers), sides, tie="s"), self.name + "_p")
        drawing = Drawing(self.name)

        # the NMOS upside down below, the PMOS above, their sources met by one metal1 bar
        low = Place(0, 0, 1, -1)
        drawing.place(nmos, low)
        n_sources = [low.box(t.box) for t in nmos.terminals if t.role == "s"]
        p_sources = [t.box for t in pmos.terminals if t.role == "s"]
        n_top, p_bottom = max(box.y1 for box in n_sources), min(box.y0 for box in p_sources)
        if self.isolated:
            clear = low.box(nmos.bbox(("diff", "tap", "poly")))
            room = pocket.margins(self.kit)[1] + self.kit.rules["dnwell_nwell_space"] + 100
            high = Place(0, clear.y1 + room - pmos.bbox(("nwell",)).y0)
            drawing.regions["pocket"] = clear
        else:
            high = Place(0, n_top + JOIN - p_bottom)
        drawing.place(pmos, high)
        p_bottom += high.dy
        middle = (n_top + p_bottom) // 2 // self.kit.grid * self.kit.grid
        bar = Box(min(box.x0 for box in n_sources + p_sources), middle - JOIN // 2,
                  max(box.x1 for box in n_sources + p_sources), middle + JOIN // 2)
        for box in n_sources:
            if n_top < bar.y0:
                drawing.add("met1", Box(box.x0, n_top, box.x1, bar.y0))
        for box in p_sources:
            if p_bottom > bar.y1:
                drawing.add("met1", Box(box.x0 + high.dx, bar.y1, box.x1 + high.dx, p_bottom))
        join = drawing.add("met1", bar)
        drawing.terminals.append(Terminal("s", join, 0))

        roles = {"d": "dn", "g": "gn", "b": "b"}
        for terminal in nmos.terminals:
            if terminal.role in roles:
                drawing.terminals.append(dataclasses.replace(terminal.placed(low), role=roles[terminal.role]))
        roles = {"d": "dp", "g": "gp"}
        for terminal in pmos.terminals:
            if terminal.role in roles:
                drawing.terminals.append(dataclasses.replace(terminal.placed(high), role=roles[terminal.role]))
        mos.label_terminals(drawing, {pin: pin for pin in self.pins})
        return drawing
