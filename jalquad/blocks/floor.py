import dataclasses

from ..emit import spice
from ..layout import Box, Drawing, Place, centred
from ..prim import guardring, pocket

TRACK = 300
TRACK_PITCH = 480
TRACK_END = 250
CHANNEL_MARGIN = 50
VIA_REACH = 160
SPINE = 400
GAP = 1300
TIGHT_GAP = 700
RING_CLEARANCE = 600
PAD = 400
SHIFT = 400
SPINE_STEPS = 400
SHIFTS = 20


class Crossing(ValueError):
    """Wires that cross in a channel whatever the order of their nets."""

    def __init__(self, message, channel):
        super().__init__(message)
        self.channel = channel


@dataclasses.dataclass
class Instance:
    """A primitive placed in a row: nets maps each pin of the primitive to a net of the block, my = -1 turns it upside down."""

    name: str
    cell: object
    nets: dict
    x: int = 0
    y: int = 0
    my: int = 1

    def __post_init__(self):
        pins = set(self.cell.pins)
        if missing := pins - set(self.nets):
            raise ValueError(f"instance {self.name}: no net for {', '.join(sorted(missing))}")
        if extra := set(self.nets) - pins:
            raise ValueError(f"instance {self.name}: {self.cell.name} has no pin {', '.join(sorted(extra))}")

    def element(self):
        return spice.Element(f"X{self.name}", tuple(self.nets[pin] for pin in self.cell.pins), self.cell.name)


class Floor:
    """Rows of primitives with wiring channels below, between and above them.

    Each terminal strip of metal1 runs on to its net's metal2 track in the next channel. Nets whose tracks do not
    overlap share a lane of the channel. A net in more than one channel, or at a terminal between the rows, has one
    vertical metal3 spine over the rows, near its terminals. vss tracks end on the guard ring, which closes around
    everything.
    """

    def __init__(self, kit, name, rows, ports, pockets=()):
        self.kit, self.name, self.rows, self.ports, self.pockets = kit, name, rows, ports, pockets
        self.drawing = Drawing(name)
        self.wires, self.pads, self.tracks, self.spines, self.vias = [], [], {}, [], []
        self.via, self.via2 = kit.rules["via"], kit.rules["via2"]

        # Wells of different nets in neighbouring instances must keep the kit's well spacing, and other neighbours
        # the spacing of their implants beyond their diffusions.
        self.gap = max(GAP, kit.rules["nwell_space"])
        self.tight = max(TIGHT_GAP, kit.rules["implant_space"] + 2 * kit.rules["implant_enclosure"])
        self.pitch = max(TRACK_PITCH, TRACK + kit.rules["met2_space"])

    def instances(self):
        return [one for row in self.rows for one in row]

    def lay_out(self):
        pocket_of = {name: index for index, (_, _, names) in enumerate(self.pockets) for name in names}
        for row in self.rows:
            x = 0
            for index, one in enumerate(row):
                # neighbours in one pocket share its ring, so only the pocket's outer sides take the ring's room
                mine = pocket_of.get(one.name)
                left = mine is not None and (index == 0 or pocket_of.get(row[index - 1].name) != mine)
                right = mine is not None and (index == len(row) - 1 or pocket_of.get(row[index + 1].name) != mine)
                box = self.frame(one).box(self.footprint(one, mine is not None, left, right))
                one.x = x - box.x0
                following = row[index + 1] if index + 1 < len(row) else None
                x += box.width + (self.gap if following is None else self.beside(one, following, pocket_of))
        for row, net, members in self.pockets:
            self.add_pocket(row, net, members)

        # Where the wires of two nets cross in a channel whatever their order, the row above it moves aside by a step
        # (the row below, for the top channel) until every channel has an order.
        for attempt in range(SHIFTS + 1):
            try:
                self.plan_channels()
                break
            except Crossing as crossing:
                if attempt == SHIFTS:
                    raise
                row = crossing.channel if crossing.channel < len(self.rows) else crossing.channel - 1
                for one in self.rows[row]:
                    one.x += SHIFT
        self.place_rows()
        self.draw_tracks()
        self.draw_spines()
        self.draw_ring()
        self.draw_labels()
        return self.drawing

    def layers(self, one, pocket_of=None):
        """The layers of an instance's cell, with the pocket's where the instance stands in one."""
        found = {layer for layer, _ in one.cell.drawing.flat()}
        return found | {"dnwell", "nwell"} if pocket_of and one.name in pocket_of else found

    def beside(self, one, other, pocket_of):
        """The room between two neighbours in a row, which share their pocket's ring where they stand in one."""
        if one.name in pocket_of and pocket_of.get(one.name) == pocket_of.get(other.name):
            return self.tight
        layers = [self.layers(one, pocket_of), self.layers(other, pocket_of)]
        found = self.apart(*layers)
        return max(found, self.gap) if all("nwell" in mine for mine in layers) else found

    def footprint(self, one, pocketed, left=True, right=True):
        """The instance's extent, with the ring of its pocket above and below it, and on the sides named."""
        box = one.cell.drawing.bbox()
        if pocketed and "pocket" in one.cell.drawing.regions:
            outer = pocket.margins(self.kit)[2]
            region = one.cell.drawing.regions["pocket"]
            box = box.union(Box(region.x0 - outer * left, region.y0 - outer, region.x1 + outer * right, region.y1 + outer))
        return box

    def add_pocket(self, row, net, members):
        """One deep n-well pocket around the regions named pocket of the members, its ring tied to net."""
        chosen = [one for one in self.rows[row] if one.name in members]
        if len(chosen) != len(members) or not chosen:
            raise ValueError(f"{self.name}: the pocket's members {', '.join(members)} are not all in row {row}")
        clear = None
        for one in chosen:
            if "pocket" not in one.cell.drawing.regions:
                raise ValueError(f"{self.name}: {one.name} leaves no room for a pocket")
            box = self.frame(one).box(one.cell.drawing.regions["pocket"])
            clear = box if clear is None else clear.union(box)
        cell = pocket.Pocket(self.kit, width=clear.width * 1e-9, height=clear.height * 1e-9)
        self.rows[row].append(Instance(f"pocket{row}", cell, {"well": net}, clear.x0, clear.y0))

    def frame(self, one, dy=0):
        return Place(one.x, one.y + dy, 1, one.my)

    def terminals(self, one, dy=0):
        place = self.frame(one, dy)
        for terminal in one.cell.drawing.terminals:
            yield one.nets[terminal.role], terminal.placed(place)

    def plan_channels(self):
        """Give each net a lane in each channel it reaches, and each net that needs one a spine.

        Where a wire from below and one from above share a column, the lower one's net takes the lower lane, so
        that the two end before they meet. Nets take the lowest lane that their order allows and whose tracks
        they clear, so that nets side by side share a lane.
        """
        reach = [dict() for _ in range(len(self.rows) + 1)]
        wires = [[] for _ in range(len(self.rows) + 1)]
        pads = {}
        self.pads = []
        for index, row in enumerate(self.rows):
            for one in row:
                for net, terminal in self.terminals(one):
                    if terminal.side:
                        channel = index + (terminal.side > 0)
                        reach[channel].setdefault(net, set()).add(terminal.side)
                        wires[channel].append((net, terminal.side, terminal.box))
                    else:
                        pads.setdefault(net, []).append(index)
                        self.pads.append((net, terminal.box, index))

        # pads of one net that reaches no channel meet on a track above the first of them
        for net, rows in pads.items():
            if len(rows) > 1 and not any(net in channel for channel in reach):
                reach[rows[0] + 1][net] = {1}
        self.plan_spines(reach, wires)

        rank = {frozenset({1}): 0, frozenset({1, -1}): 1, frozenset({-1}): 2}
        space = self.kit.rules["met1_space"]
        self.lanes = []
        for index, channel in enumerate(reach):
            below = {}
            for net, side, box in wires[index]:
                for other, other_side, other_box in wires[index]:
                    near = box.x0 < other_box.x1 + space and other_box.x0 < box.x1 + space
                    if side > 0 > other_side and net != other and near:
                        below.setdefault(other, set()).add(net)
            extents = {}
            for net, _, box in wires[index]:
                extents.setdefault(net, []).append(box.cx)
            for spine in self.spines:
                if index in spine["channels"]:
                    extents.setdefault(spine["net"], []).append(spine["x"])
            if "vss" in extents:
                extents["vss"].append(self.left - guardring.RING // 2)
            extents = {net: (min(xs) - TRACK_END, max(xs) + TRACK_END) for net, xs in extents.items()}
            ordered = self.order(channel, below, lambda net: (rank[frozenset(channel[net])], net), index)
            self.lanes.append(self.pack(ordered, below, extents))

    def order(self, nets, below, key, channel):
        """The nets in order of key, each after every net that must lie below it."""
        found, left = [], sorted(nets, key=key)
        while left:
            ready = [net for net in left if not below.get(net, set()) - set(found)]
            if not ready:
                raise Crossing(f"{self.name}: the wires of {', '.join(left)} cross in channel {channel} whatever their order", channel)
            found.append(ready[0])
            left.remove(ready[0])
        return found

    def pack(self, ordered, below, extents):
        """Each net's lane: the lowest above every net that must lie below it whose tracks it clears by the metal2 spacing."""
        lanes, taken = {}, []
        space = self.kit.rules["met2_space"]
        for net in ordered:
            low, high = extents[net]
            lane = max((lanes[other] + 1 for other in below.get(net, ()) if other in lanes), default=0)
            while lane < len(taken) and any(low < other_high + space and other_low < high + space for other_low, other_high in taken[lane]):
                lane += 1
            if lane == len(taken):
                taken.append([])
            taken[lane].append((low, high))
            lanes[net] = lane
        return lanes

    def spine_space(self):
        """The room between two spines: the metal3 spacing, or the kit's spacing beside wide metal where a spine is wide."""
        rules = self.kit.rules
        if SPINE > rules.get("metal_wide_width", SPINE):
            return max(rules["met3_space"], rules["metal_wide_space"])
        return rules["met3_space"]

    def plan_spines(self, reach, wires):
        """A spine for each net in more than one channel or at a pad, vss aside: one at each pad, or else one near the
        middle of the net's terminals, each clear of the others by the metal3 spacing."""
        boxes = [self.frame(one).box(one.cell.drawing.bbox()) for one in self.instances()]
        self.left = min(box.x0 for box in boxes) - self.ring_clearance()
        channels, xs = {}, {}
        for index, channel in enumerate(reach):
            for net in channel:
                channels.setdefault(net, set()).add(index)
        for index, found in enumerate(wires):
            for net, _, box in found:
                xs.setdefault(net, []).append(box.cx)
        self.spines = []
        pitch = SPINE + self.spine_space()
        for net, box, row in self.pads:
            if net != "vss" and len(channels.get(net, ())) + sum(other == net for other, _, _ in self.pads) >= 2:
                self.spines.append({"net": net, "x": box.cx, "channels": sorted(channels.get(net, ())), "pads": [(box, row)]})
        xs_taken = sorted(spine["x"] for spine in self.spines)
        for a, b in zip(xs_taken, xs_taken[1:]):
            if b - a < pitch:
                raise ValueError(f"{self.name}: two spines lie {b - a} nm apart at x {a} nm")
        padded = {spine["net"] for spine in self.spines}
        for net in sorted(channels):
            if net == "vss" or net in padded or len(channels[net]) < 2:
                continue
            places = sorted(xs[net])
            middle, step = places[len(places) // 2], self.kit.grid * 10
            candidates = (middle + sign * step * count for count in range(SPINE_STEPS) for sign in (1, -1))
            x = next((one for one in candidates if all(abs(one - spine["x"]) >= pitch for spine in self.spines)), None)
            if x is None:
                raise ValueError(f"{self.name}: no spine of {net} finds room within {SPINE_STEPS * step} nm of x {middle} nm")
            self.spines.append({"net": net, "x": x, "channels": sorted(channels[net]), "pads": []})

    def place_rows(self):
        """Stack channel 0, row 0, channel 1 and so on from y = 0, then draw each row's instances and their wires.

        A channel is stretched where a row would lie nearer to any row below it than their wells allow.
        """
        y, self.channel_y, self.row_y, tops = 0, [], [], []
        for index in range(len(self.rows) + 1):
            count = max(self.lanes[index].values(), default=-1) + 1
            span = self.pitch * max(count - 1, 0) + TRACK
            low = max(CHANNEL_MARGIN, self.clearance(self.rows[index - 1], 1)) if index else CHANNEL_MARGIN
            high = max(CHANNEL_MARGIN, self.clearance(self.rows[index], -1)) if index < len(self.rows) else CHANNEL_MARGIN
            height = low + span + high
            if index < len(self.rows):
                for lower, top in enumerate(tops):
                    height = max(height, top + self.spacing(self.rows[lower], self.rows[index]) - y)
            start = y + low + (height - low - span - high) // 2 // self.kit.grid * self.kit.grid
            self.channel_y.append([start + self.pitch * k + TRACK // 2 for k in range(count)])
            y += height
            if index == len(self.rows):
                break
            boxes = [self.frame(one).box(one.cell.drawing.bbox()) for one in self.rows[index]]
            self.row_y.append(y - min(box.y0 for box in boxes))
            y += max(box.y1 for box in boxes) - min(box.y0 for box in boxes)
            tops.append(y)
        for index, row in enumerate(self.rows):
            for one in row:
                self.drawing.place(one.cell.drawing, self.frame(one, self.row_y[index]))
                for net, terminal in self.terminals(one, self.row_y[index]):
                    self.connect(index, net, terminal)

    def clearance(self, row, side):
        """The room that a channel above (side +1) or below (side -1) a row must leave for the metal2 spacing to the
        row's own metal2, which lies inside its cells."""
        boxes = [self.frame(one).box(one.cell.drawing.bbox()) for one in row]
        metal = [self.frame(one).box(box) for one in row for layer, box in one.cell.drawing.flat() if layer == "met2"]
        if not metal:
            return 0
        if side > 0:
            inside = max(box.y1 for box in boxes) - max(box.y1 for box in metal)
        else:
            inside = min(box.y0 for box in metal) - min(box.y0 for box in boxes)
        return max(0, self.kit.rules["met2_space"] - inside)

    def spacing(self, low, high):
        """The least height of the channel between two rows: the deep n-well's spacing to another n-well, the n-well
        spacing, or else the implants'."""
        return self.apart(*({layer for one in row for layer in self.layers(one)} for row in (low, high)))

    def apart(self, *layers):
        """The least room between two things of the given layers."""
        rules = self.kit.rules
        if any("dnwell" in mine and "nwell" in other for mine, other in (layers, layers[::-1])):
            return rules["dnwell_nwell_space"] - rules["nwell_dnwell_outside"]
        if all("nwell" in mine for mine in layers):
            return rules["nwell_space"]
        return self.tight

    def track_y(self, channel, net):
        return self.channel_y[channel][self.lanes[channel][net]]

    def connect(self, row, net, terminal):
        if terminal.side == 0:
            return
        channel = row + (terminal.side > 0)
        y = self.track_y(channel, net)
        box = terminal.box
        if terminal.side > 0:
            extension = Box(box.x0, box.y1, box.x1, y + VIA_REACH)
        else:
            extension = Box(box.x0, y - VIA_REACH, box.x1, box.y0)
        self.drawing.add("met1", extension)
        self.vias.append((channel, net, y, box.cx))
        self.wires.append((net, channel, extension))
        self.tracks.setdefault((channel, net), []).append(box.cx)

    def draw_tracks(self):
        rules = self.kit.rules
        space = rules["met1_space"]
        for index, (net, channel, one) in enumerate(self.wires):
            for other_net, other_channel, other in self.wires[index + 1:]:
                if other_channel != channel or not one.grown(space // 2).overlaps(other.grown(space // 2)):
                    continue
                if other_net != net:
                    raise ValueError(f"{self.name}: the wires of {net} and {other_net} cross in channel {channel} at x {one.cx} nm")
                if one.overlaps(other):
                    continue

                # Two wires of one net closer than the metal1 spacing are bridged where they run side by side, since
                # the gap between them would break the spacing rule.
                low, high = max(one.y0, other.y0), min(one.y1, other.y1)
                if low >= high:
                    raise ValueError(f"{self.name}: two wires of {net} meet corner to corner in channel {channel} at x {one.cx} nm")
                left, right = sorted((one, other), key=lambda box: box.x0)
                self.drawing.add("met1", Box(left.x1, low, right.x0, high))
        # Wires of one net that land on one track closer than the via pitch overlap or are bridged, so one via serves them.
        pitch, last = self.via + rules["via_space"], None
        for channel, net, y, x in sorted(self.vias):
            if last is None or last[:3] != (channel, net, y) or x - last[3] >= pitch:
                self.drawing.add("via", centred(x, y, self.via, self.via))
                last = (channel, net, y, x)

        for spine in self.spines:
            for channel in spine["channels"]:
                self.tracks.setdefault((channel, spine["net"]), []).append(spine["x"])
        for (channel, net), xs in self.tracks.items():
            if net == "vss":
                xs = xs + [self.left - guardring.RING // 2]
            y = self.track_y(channel, net)
            box = self.drawing.add("met2", Box(min(xs) - TRACK_END, y - TRACK // 2, max(xs) + TRACK_END, y + TRACK // 2))
            self.tracks[(channel, net)] = box
            if net == "vss":
                self.drawing.add("via", centred(self.left - guardring.RING // 2, y, self.via, self.via))

    def draw_spines(self):
        for spine in self.spines:
            ys = [self.track_y(channel, spine["net"]) for channel in spine["channels"]]
            for pad, row in spine["pads"]:
                pad = pad.moved(0, self.row_y[row])
                ys.append(pad.cy)
                self.pad(pad)
            x = spine["x"]
            self.drawing.add("met3", Box(x - SPINE // 2, min(ys) - SPINE // 2, x + SPINE // 2, max(ys) + SPINE // 2))
            for y in ys:
                self.drawing.add("via2", centred(x, y, self.via2, self.via2))
        spined = {spine["net"] for spine in self.spines}
        for net, box, row in self.pads:
            if net not in spined:
                self.pad(box.moved(0, self.row_y[row]))

    def pad(self, box):
        """A metal2 landing on a metal1 terminal between the rows, with its via."""
        self.drawing.add("via", centred(box.cx, box.cy, self.via, self.via))
        self.drawing.add("met2", centred(box.cx, box.cy, PAD, PAD))

    def ring_clearance(self):
        """The room between the block and its ring, whose tap keeps the kit's spacing to an n-well where it has one."""
        return max(RING_CLEARANCE, self.kit.rules.get("nwell_ptap_space", 0))

    def draw_ring(self):
        content = self.drawing.bbox()
        clearance = self.ring_clearance()
        right = content.x1 + clearance
        bottom, top = content.y0 - clearance, content.y1 + clearance
        self.ring = guardring.GuardRing(self.kit, width=(right - self.left) * 1e-9, height=(top - bottom) * 1e-9)
        self.ring_place = Place(self.left, bottom)
        self.drawing.place(self.ring.drawing, self.ring_place)

        # one thick-oxide region over the whole block, so that no edge of it crosses a diffusion
        if "tgo" in self.kit.layers:
            self.drawing.add("tgo", self.ring_place.box(self.ring.drawing.bbox()).grown(self.kit.rules["tgo_enclosure"]))

    def draw_labels(self):
        for net in self.ports:
            if net == "vss":
                self.drawing.label("vss", "met1", self.ring_place.box(self.ring.drawing.pins["vss"][0][1]))
                continue
            found = sorted((box for (channel, other), box in self.tracks.items() if other == net), key=lambda box: box.y0)
            pads = [centred(box.cx, box.cy + self.row_y[row], PAD, PAD) for other, box, row in self.pads if other == net]
            if not found and not pads:
                raise ValueError(f"{self.name}: the port {net} reaches no wire")
            if found:
                self.drawing.label(net, "met2", found[0])
            else:
                self.drawing.label(net, "met2", pads[0])
