import dataclasses


@dataclasses.dataclass(frozen=True)
class Box:
    """A rectangle in integer nanometres."""

    x0: int
    y0: int
    x1: int
    y1: int

    def __post_init__(self):
        if self.x1 < self.x0 or self.y1 < self.y0:
            raise ValueError(f"box {self} is inverted")

    @property
    def width(self):
        return self.x1 - self.x0

    @property
    def height(self):
        return self.y1 - self.y0

    @property
    def cx(self):
        return (self.x0 + self.x1) // 2

    @property
    def cy(self):
        return (self.y0 + self.y1) // 2

    def moved(self, dx, dy):
        return Box(self.x0 + dx, self.y0 + dy, self.x1 + dx, self.y1 + dy)

    def grown(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x0 - dx, self.y0 - dy, self.x1 + dx, self.y1 + dy)

    def union(self, other):
        return Box(min(self.x0, other.x0), min(self.y0, other.y0), max(self.x1, other.x1), max(self.y1, other.y1))

    def overlaps(self, other):
        return self.x0 < other.x1 and other.x0 < self.x1 and self.y0 < other.y1 and other.y0 < self.y1

    def contains(self, other):
        return self.x0 <= other.x0 and self.y0 <= other.y0 and other.x1 <= self.x1 and other.y1 <= self.y1


def centred(cx, cy, width, height):
    return Box(cx - width // 2, cy - height // 2, cx - width // 2 + width, cy - height // 2 + height)


@dataclasses.dataclass(frozen=True)
class Place:
    """Mirror about the y axis (mx = -1) and the x axis (my = -1), then move."""

    dx: int = 0
    dy: int = 0
    mx: int = 1
    my: int = 1

    def box(self, box):
        xs = sorted((self.mx * box.x0 + self.dx, self.mx * box.x1 + self.dx))
        ys = sorted((self.my * box.y0 + self.dy, self.my * box.y1 + self.dy))
        return Box(xs[0], ys[0], xs[1], ys[1])

    def point(self, x, y):
        return self.mx * x + self.dx, self.my * y + self.dy

    def then(self, outer):
        return Place(outer.mx * self.dx + outer.dx, outer.my * self.dy + outer.dy, self.mx * outer.mx, self.my * outer.my)


@dataclasses.dataclass(frozen=True)
class Terminal:
    """A metal1 strip of a device that the block wiring extends to a channel: side +1 is up, -1 down."""

    role: str
    box: Box
    side: int
    layer: str = "met1"

    def placed(self, place):
        return Terminal(self.role, place.box(self.box), self.side * place.my, self.layer)


@dataclasses.dataclass
class Drawing:
    name: str
    shapes: list = dataclasses.field(default_factory=list)
    refs: list = dataclasses.field(default_factory=list)
    labels: list = dataclasses.field(default_factory=list)
    pins: dict = dataclasses.field(default_factory=dict)
    terminals: list = dataclasses.field(default_factory=list)
    regions: dict = dataclasses.field(default_factory=dict)

    def add(self, layer, box):
        self.shapes.append((layer, box))
        return box

    def place(self, drawing, place=Place()):
        self.refs.append((drawing, place))

    def label(self, text, layer, box):
        self.labels.append((text, layer, box))
        self.pins.setdefault(text, []).append((layer, box))

    def flat(self, place=Place()):
        """Every shape of the drawing and its references, as (layer, box) in this drawing's frame."""
        for layer, box in self.shapes:
            yield layer, place.box(box)
        for drawing, inner in self.refs:
            yield from drawing.flat(inner.then(place))

    def bbox(self, layers=None):
        boxes = [box for layer, box in self.flat() if layers is None or layer in layers]
        if not boxes:
            raise ValueError(f"drawing {self.name} is empty")
        found = boxes[0]
        for box in boxes[1:]:
            found = found.union(box)
        return found

    def cells(self):
        """This drawing and every drawing it references, each once, children first."""
        seen = {}
        for drawing, _ in self.refs:
            for inner in drawing.cells():
                seen.setdefault(inner.name, inner)
        seen.setdefault(self.name, self)
        return list(seen.values())
