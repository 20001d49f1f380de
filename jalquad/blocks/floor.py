import dataclasses

from ..emit import spice
from ..layout import Box, Drawing, Place, centred
from ..prim import guardring, pocket

TRACK = 300
TRACK_PITCH = 480
CHANNEL_MARGIN = 400
VIA_REACH = 160
SPINE = 400
SPINE_PITCH = 800
GAP = 1300
RING_CLEARANCE = 1000
PAD = 400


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

    Each terminal strip of metal1 runs on to its net's metal2 track in the next channel; a net in
    more than one channel, or at a terminal between the rows, has one vertical metal3 spine.
    vss tracks end on the guard ring, which closes around everything.
    """

    def __init__(self, kit, name, rows, ports, pockets=()):
        self.kit, self.name, self.rows, self.ports, self.pockets = kit, name, rows, ports, pockets
        self.drawing = Drawing(name)
        self.wires, self.pads, self.tracks, self.spines = [], [], {}, []
        self.via, self.via2 = kit.rules["via"], kit.rules["via2"]

        # Wells of different nets in neighbouring instances must keep the kit's well spacing.
        self.gap = max(GAP, kit.rules["nwell_space"])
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
                x += box.width + self.gap
        for row, net, members in self.pockets:
            self.add_pocket(row, net, members)
        self.plan_channels()
        self.place_rows()
        self.draw_tracks()
        self.draw_spines()
        self.draw_ring()
        self.draw_labels()
        return self.drawing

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
        """Give each net a track in each channel it reaches, nets from below lowest.

        Where a wire from below and one from above share a column, the lower one's net takes the lower track, so
        that the two end before they meet.
        """
        reach = [dict() for _ in range(len(self.rows) + 1)]
        wires = [[] for _ in range(len(self.rows) + 1)]
        pads = {}
        for index, row in enumerate(self.rows):
            for one in row:
                for net, terminal in self.terminals(one):
                    if terminal.side:
                        channel = index + (terminal.side > 0)
                        reach[channel].setdefault(net, set()).add(terminal.side)
                        wires[channel].append((net, terminal.side, terminal.box))
                    else:
                        pads.setdefault(net, []).append(index)

        # pads of one net that reaches no channel meet on a track above the first of them
        for net, rows in pads.items():
            if len(rows) > 1 and not any(net in channel for channel in reach):
                reach[rows[0] + 1][net] = {1}
        rank = {frozenset({1}): 0, frozenset({1, -1}): 1, frozenset({-1}): 2}
        self.channel_nets = []
        space = self.kit.rules["met1_space"]
        for index, channel in enumerate(reach):
            below = {}
            for net, side, box in wires[index]:
                for other, other_side, other_box in wires[index]:
                    near = box.x0 < other_box.x1 + space and other_box.x0 < box.x1 + space
                    if side > 0 > other_side and net != other and near:
                        below.setdefault(other, set()).add(net)
            self.channel_nets.append(self.order(channel, below, lambda net: (rank[frozenset(channel[net])], net), index))

    def order(self, nets, below, key, channel):
        """The nets in order of key, each after every net that must lie below it."""
        found, left = [], sorted(nets, key=key)
        while left:
            ready = [net for net in left if not below.get(net, set()) - set(found)]
            if not ready:
                raise ValueError(f"{self.name}: the wires of {', '.join(left)} cross in channel {channel} whatever their order")
            found.append(ready[0])
            left.remove(ready[0])
        return found

    def place_rows(self):
        """Stack channel 0, row 0, channel 1 and so on from y = 0, then draw each row's instances and their wires."""
        y, self.channel_y, self.row_y = 0, [], []
        for index in range(len(self.rows) + 1):
            count = len(self.channel_nets[index])
            self.channel_y.append([y + CHANNEL_MARGIN + self.pitch * k + TRACK // 2 for k in range(count)])
            y += 2 * CHANNEL_MARGIN + self.pitch * max(count - 1, 0) + TRACK
            if index == len(self.rows):
                break
            boxes = [self.frame(one).box(one.cell.drawing.bbox()) for one in self.rows[index]]
            self.row_y.append(y - min(box.y0 for box in boxes))
            y += max(box.y1 for box in boxes) - min(box.y0 for box in boxes)
        for index, row in enumerate(self.rows):
            for one in row:
                self.drawing.place(one.cell.drawing, self.frame(one, self.row_y[index]))
                for net, terminal in self.terminals(one, self.row_y[index]):
                    self.connect(index, net, terminal)

    def track_y(self, channel, net):
        return self.channel_y[channel][self.channel_nets[channel].index(net)]

    def connect(self, row, net, terminal):
        if terminal.side == 0:
            self.pads.append((net, terminal.box))
            return
        channel = row + (terminal.side > 0)
        y = self.track_y(channel, net)
        box = terminal.box
        if terminal.side > 0:
            extension = Box(box.x0, box.y1, box.x1, y + VIA_REACH)
        else:
            extension = Box(box.x0, y - VIA_REACH, box.x1, box.y0)
        self.drawing.add("met1", extension)
        self.drawing.add("via", centred(box.cx, y, self.via, self.via))
        self.wires.append((net, channel, extension))
        self.tracks.setdefault((channel, net), []).append(box.cx)

    def draw_tracks(self):
        rules = self.kit.rules
        for index, (net, channel, one) in enumerate(self.wires):
            for other_net, other_channel, other in self.wires[index + 1:]:
                if other_net != net and other_channel == channel and one.grown(rules["met1_space"] // 2).overlaps(other.grown(rules["met1_space"] // 2)):
                    raise ValueError(f"{self.name}: the wires of {net} and {other_net} cross in channel {channel} at x {one.cx} nm")

        # spines for nets in more than one channel or at a pad between rows
        channels = {}
        for channel, nets in enumerate(self.channel_nets):
            for net in nets:
                channels.setdefault(net, set()).add(channel)
                self.tracks.setdefault((channel, net), [])
        right = max(self.frame(one).box(one.cell.drawing.bbox()).x1 for one in self.instances()) + self.gap
        pad_nets = {net for net, _ in self.pads}
        for net in sorted(set(channels) | pad_nets):
            if net == "vss":
                continue
            pads = [box for other, box in self.pads if other == net]
            if len(channels.get(net, ())) + len(pads) < 2:
                continue

            # each pad has a spine of its own, and a net of no pad one right of everything
            places = [(pad.cx, [pad]) for pad in pads] or [(right + SPINE // 2 + SPINE_PITCH * len([s for s in self.spines if s["x"] >= right]), [])]
            for x, own in places:
                self.spines.append({"net": net, "x": x, "channels": sorted(channels.get(net, ())), "pads": own})
                for channel in channels.get(net, ()):
                    self.tracks[(channel, net)].append(x)
        xs = sorted(spine["x"] for spine in self.spines)
        for a, b in zip(xs, xs[1:]):
            if b - a < SPINE + self.kit.rules["met3_space"]:
                raise ValueError(f"{self.name}: two spines lie {b - a} nm apart at x {a} nm")

        self.left = min(self.frame(one).box(one.cell.drawing.bbox()).x0 for one in self.instances()) - RING_CLEARANCE
        for (channel, net), xs in self.tracks.items():
            if net == "vss":
                xs = xs + [self.left - guardring.RING // 2]
            y = self.track_y(channel, net)
            box = self.drawing.add("met2", Box(min(xs) - 250, y - TRACK // 2, max(xs) + 250, y + TRACK // 2))
            self.tracks[(channel, net)] = box
            if net == "vss":
                self.drawing.add("via", centred(self.left - guardring.RING // 2, y, self.via, self.via))

    def draw_spines(self):
        for spine in self.spines:
            ys = [self.track_y(channel, spine["net"]) for channel in spine["channels"]]
            for pad in spine["pads"]:
                ys.append(pad.cy)
                self.pad(pad)
            x = spine["x"]
            self.drawing.add("met3", Box(x - SPINE // 2, min(ys) - SPINE // 2, x + SPINE // 2, max(ys) + SPINE // 2))
            for y in ys:
                self.drawing.add("via2", centred(x, y, self.via2, self.via2))
        spined = {spine["net"] for spine in self.spines}
        for net, box in self.pads:
            if net not in spined:
                self.pad(box)

    def pad(self, box):
        """A metal2 landing on a metal1 terminal between the rows, with its via."""
        self.drawing.add("via", centred(box.cx, box.cy, self.via, self.via))
        self.drawing.add("met2", centred(box.cx, box.cy, PAD, PAD))

    def draw_ring(self):
        content = self.drawing.bbox()
        right = content.x1 + RING_CLEARANCE
        bottom, top = content.y0 - RING_CLEARANCE, content.y1 + RING_CLEARANCE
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
            pads = [centred(box.cx, box.cy, PAD, PAD) for other, box in self.pads if other == net]
            if not found and not pads:
                raise ValueError(f"{self.name}: the port {net} reaches no wire")
            if found:
                self.drawing.label(net, "met2", found[0])
            else:
                self.drawing.label(net, "met2", pads[0])
