import dataclasses
import numbers

from . import Primitive, mos
from ..kit import Kit
from ..layout import Box, Drawing, Place, centred

DEVICES = 16


def order(counts, row=0):
    """The units of each device, named by index, as a palindrome whose halves interleave the devices (ABBA).

    Each device puts half its units in each half. The odd units left over sit in the middle, so that only
    devices of even count share the array's centroid exactly. The second row of a two-row array swaps the
    halves (BAAB under ABBA), which makes it common-centroid in both directions.
    """
    remaining = [count // 2 for count in counts]
    half = []
    while any(remaining):
        index = max(range(len(counts)), key=lambda i: (remaining[i], -i))
        half.append(index)
        remaining[index] -= 1
    middle = [index for index, count in enumerate(counts) if count % 2]

    # the odd units spread from the middle out, alternating sides
    centre = []
    for index in middle:
        if len(centre) % 2:
            centre.insert(0, index)
        else:
            centre.append(index)
    if row:
        return half[::-1] + centre + half
    return half + centre + half[::-1]


def split(counts, row):
    """Each device's units in one row of a two-row array: half an even count, and the odd unit of the k-th device of
    odd count in row k % 2."""
    found, odd = [], 0
    for count in counts:
        extra = 0
        if count % 2:
            extra = int(odd % 2 == row)
            odd += 1
        found.append(count // 2 + extra)
    return found


@dataclasses.dataclass(frozen=True)
class CentroidArray(Primitive):
    """Matched devices of one polarity and size on one gate g and one rail, in common-centroid order.

    Device k has counts[k - 1] units on its drain dk. A unit is two fingers of width w around one drain column,
    with rail on both sides, and the units run in the order that `order` gives, with one dummy finger at each
    end, its source and drain on rail. The body is tied to rail. A block joins a diode's drain to g.

    With rows = 2 the units are split between two rows as `split` gives, and the second row lies below the first,
    mirrored so that the two share one body tap and their rails meet on it. Each row's drains and gate then leave
    away from the other, up from the first and down from the second, and the outer column of each row takes rail
    out the same way. The block joins the two rows' terminals of each net.
    """

    kit: Kit
    polarity: str
    w: float = mos.device_field(None, "w")
    l: float = mos.device_field(None, "l")
    counts: tuple = (1, 1)
    rows: int = 1

    def __post_init__(self):
        mos.check_polarity(self)
        super().__post_init__()

    def validate(self):
        if not isinstance(self.counts, tuple) or not 1 <= len(self.counts) <= DEVICES:
            raise ValueError(f"CentroidArray.counts = {self.counts!r} is not a tuple of 1 to {DEVICES} unit counts")
        for index, count in enumerate(self.counts):
            if isinstance(count, bool) or not isinstance(count, numbers.Integral) or not 1 <= count <= 32:
                raise ValueError(f"CentroidArray.counts[{index}] = {count!r} is not a whole number from 1 to 32")
        object.__setattr__(self, "counts", tuple(int(count) for count in self.counts))
        if isinstance(self.rows, bool) or not isinstance(self.rows, numbers.Integral) or self.rows not in (1, 2):
            raise ValueError(f"CentroidArray.rows = {self.rows!r} is not 1 or 2")
        mos.finger_width(self, "w", 1)

    @property
    def pins(self):
        return ("g", "rail", *(f"d{index}" for index in range(1, len(self.counts) + 1)))

    @property
    def name(self):
        counts = "x".join(str(count) for count in self.counts)
        rows = "_r2" if self.rows == 2 else ""
        return f"centroid_{self.polarity}_w{mos.spice.microns(self.nm('w'))}_l{mos.spice.microns(self.nm('l'))}_u{counts}{rows}".replace(".", "p")

    def columns(self, row=0):
        """Each column's role left to right. In a two-row array the outer column is the role edge, rail leaving outward,
        and the row of fewer units ends in dummy fingers on rail, so that no column of one row meets a column of another
        net in the other across the shared tap."""
        found = ["edge" if self.rows == 2 else "rail", "rail"]
        counts = split(self.counts, row) if self.rows == 2 else self.counts
        for index in order(counts, row):
            found += [f"d{index + 1}", "rail"]
        if self.rows == 2:
            found += ["rail", "rail"] * (max(sum(split(self.counts, other)) for other in (0, 1)) - sum(counts))
        return tuple(found + ["rail"])

    def elements(self):
        found = []
        for row in range(self.rows):
            columns = ["rail" if role == "edge" else role for role in self.columns(row)]
            for i in range(len(columns) - 1):
                drain = columns[i] if columns[i] != "rail" else columns[i + 1]
                kind = "D" if drain == "rail" else drain.upper()
                found.append(mos.element(self.kit, f"XM{kind}_{row}_{i}" if self.rows == 2 else f"XM{kind}_{i}",
                                         (drain, "g", "rail", "rail"), self.polarity, self.nm("w"), self.nm("l")))
        return found

    def draw(self):
        sides = {pin: 1 for pin in self.pins}
        sides.update(rail=-1, edge=1)
        specs = [mos.Fingers(self.polarity, self.nm("w"), self.nm("l"), self.columns(row), sides, tie="rail") for row in range(self.rows)]
        if self.rows == 1:
            drawing = mos.draw(self.kit, specs[0], self.name)
        else:
            drawing = Drawing(self.name)
            rows = [mos.draw(self.kit, spec, f"{self.name}_row{index}") for index, spec in enumerate(specs)]

            # the outer column reaches the tap on metal1 too, so that the tapped rails join the block's rail in metal
            rules = self.kit.rules
            cut = "mcon" if "mcon" in self.kit.layers else "licon"
            for row in rows:
                tap = next(box for layer, box in row.shapes if layer == "tap")

                # The rails end at the tap's far side, so that the other row's rails meet them on the tap and reach no
                # strip of another net in this row beyond it.
                for terminal in list(row.terminals):
                    if terminal.side < 0 and terminal.box.y0 < tap.y0:
                        clipped = Box(terminal.box.x0, tap.y0, terminal.box.x1, terminal.box.y1)
                        row.shapes[row.shapes.index(("met1", terminal.box))] = ("met1", clipped)
                        row.terminals[row.terminals.index(terminal)] = dataclasses.replace(terminal, box=clipped)
                edge = next(terminal.box for terminal in row.terminals if terminal.role == "edge")
                row.add(cut, centred(edge.cx, tap.cy, rules[cut], rules[cut]))
                row.add("met1", Box(edge.x0, tap.cy - mos.STRIP // 2, edge.x1, edge.y0))

            # mirrored about the centre line of the first row's tap, so that the two taps fall on one another
            tap = next(box for layer, box in rows[0].shapes if layer == "tap")
            for row, place in zip(rows, (Place(), Place(0, 2 * tap.cy, 1, -1))):
                drawing.place(row, place)
                drawing.terminals += [terminal.placed(place) for terminal in row.terminals]
            # the rails that end on the shared tap are tied there, so only the outer columns leave as rail
            drawing.terminals = [dataclasses.replace(terminal, role="rail") if terminal.role == "edge" else terminal
                                 for terminal in drawing.terminals if terminal.role != "rail"]
        mos.label_terminals(drawing, {pin: pin for pin in self.pins})
        return drawing

    def elements_as(self, roles):
        """The elements with each pin of the array named by roles, for a primitive built on the array."""
        return [dataclasses.replace(element, nodes=tuple(roles[node] for node in element.nodes)) for element in self.elements()]

    def drawing_as(self, name, roles):
        """A drawing named name that holds the array, its terminals named by roles, and the top of its upward strips."""
        drawing = Drawing(name)
        drawing.place(self.drawing)
        drawing.terminals += [dataclasses.replace(terminal, role=roles[terminal.role]) for terminal in self.drawing.terminals]
        return drawing, max(terminal.box.y1 for terminal in drawing.terminals if terminal.side > 0)
