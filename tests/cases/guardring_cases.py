import klayout.db as db

from jalquad.emit import gds
from jalquad.kit import load
from jalquad.layout import Drawing, Place
from jalquad.prim.guardring import RING, GuardRing
from jalquad.prim.mos import Mos
from .streams import empty, garbled  # noqa: F401

KIT = load("sky130")
HOLE_WIDTH = 6000
HOLE_HEIGHT = 4000
GATE_LENGTH = 350
GATE_WIDTH = 420
GAP = 175
BEYOND = 5
STACK = 330
CLEARANCE = 1000
OUTSIDE = [(HOLE_WIDTH + 2000, -3000), (-3000, -3000), (-6000, -1000)]
FIRST_OUTSIDE = OUTSIDE[1]


def add(cell, layer, box, grow=0):
    cell.shapes(cell.layout().layer(*KIT.layers[layer])).insert(db.Box(*box).enlarged(grow))


def ring(cell, gap=0, joined=True, text="vss", layer=KIT.labels["met1"]):
    """A p-tap ring around the hole (0, 0, HOLE_WIDTH, HOLE_HEIGHT), with one contact stack up to a label.

    gap cuts the top side, and joined = False leaves out the mcon between the li and the labelled met1.
    """
    w, x1, y1, middle = RING, HOLE_WIDTH, HOLE_HEIGHT, HOLE_WIDTH // 2
    sides = [(-w, -w, x1 + w, 0), (-w, 0, 0, y1), (x1, 0, x1 + w, y1)]
    if gap:
        sides += [(-w, y1, middle - gap // 2, y1 + w), (middle - gap // 2 + gap, y1, x1 + w, y1 + w)]
    else:
        sides.append((-w, y1, x1 + w, y1 + w))
    for side in sides:
        add(cell, "tap", side)
        add(cell, "psdm", side, KIT.rules["implant_enclosure"])

    # contact stack on the bottom side
    x, y, cut = middle, -w // 2, KIT.rules["licon"]
    add(cell, "licon", (x - cut // 2, y - cut // 2, x + cut // 2, y + cut // 2))
    add(cell, "li", (x - STACK // 2, y - STACK // 2, x + STACK // 2, y + STACK // 2))
    if joined:
        add(cell, "mcon", (x - cut // 2, y - cut // 2, x + cut // 2, y + cut // 2))
    add(cell, "met1", (x - STACK // 2, y - STACK // 2, x + STACK // 2, y + STACK // 2))
    cell.shapes(cell.layout().layer(*layer)).insert(db.Text(text, db.Trans(x, y)))


def device(cell, x, y):
    """A gate GATE_LENGTH by GATE_WIDTH with its lower left corner at (x, y)."""
    add(cell, "poly", (x, y - KIT.rules["poly_endcap"], x + GATE_LENGTH, y + GATE_WIDTH + KIT.rules["poly_endcap"]))
    add(cell, "diff", (x - KIT.rules["sd_extension"], y, x + GATE_LENGTH + KIT.rules["sd_extension"], y + GATE_WIDTH))


def centre():
    return HOLE_WIDTH // 2 - GATE_LENGTH // 2, HOLE_HEIGHT // 2 - GATE_WIDTH // 2


def write(layout, path):
    layout.write(str(path))
    return path


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def one_cell(path, name="block", **options):
    layout = new_layout()
    cell = layout.create_cell(name)
    devices = options.pop("devices", [centre()])
    if options.pop("ring", True):
        ring(cell, **options)
    for x, y in devices:
        device(cell, x, y)
    return write(layout, path)


def minimal(tmp_path):
    return one_cell(tmp_path / "minimal.gds")


def project(tmp_path, guarded=True):
    """The project's GuardRing drawn around one Mos, CLEARANCE from its edges, written by the project's GDS writer."""
    mos = Mos(KIT, "nmos", w=1e-6, l=0.5e-6)
    box = mos.drawing.bbox()
    guard = GuardRing(KIT, width=(box.width + 2 * CLEARANCE) * 1e-9, height=(box.height + 2 * CLEARANCE) * 1e-9)
    top = Drawing("block")
    top.place(mos.drawing, Place(CLEARANCE - box.x0, CLEARANCE - box.y0))
    if guarded:
        top.place(guard.drawing)
    return gds.write(KIT, top, tmp_path / f"project_{guarded}.gds")


def project_without_ring(tmp_path):
    """The Mos alone, whose body tap is the only p-tap."""
    return project(tmp_path, guarded=False)


def labelled(tmp_path, text, layer):
    return one_cell(tmp_path / "labelled.gds", text=text, layer=layer)


def open_ring(tmp_path):
    return one_cell(tmp_path / "open.gds", gap=GAP)


def no_ring(tmp_path):
    return one_cell(tmp_path / "no_ring.gds", ring=False)


def no_devices(tmp_path):
    return one_cell(tmp_path / "no_devices.gds", devices=[])


def not_joined(tmp_path):
    return one_cell(tmp_path / "not_joined.gds", joined=False)


def just_outside(tmp_path):
    """A second device whose gate ends BEYOND below the ring's outer edge."""
    x, y = centre()
    return one_cell(tmp_path / "just_outside.gds", devices=[(x, y), (x, -RING - BEYOND - GATE_WIDTH)])


def just_inside(tmp_path):
    """A device whose gate starts BEYOND above the hole's lower edge."""
    return one_cell(tmp_path / "just_inside.gds", devices=[(centre()[0], BEYOND)])


def several_outside(tmp_path, reverse):
    """Three devices below and left of the ring, two of them equally low, drawn in one order or the other."""
    devices = [centre()] + OUTSIDE
    return one_cell(tmp_path / f"several_outside_{reverse}.gds", devices=devices[::-1] if reverse else devices)


def two_blocks(tmp_path, bad_first):
    """Blocks good and bad share one ring cell; bad has a device below the ring."""
    layout = new_layout()
    shared = layout.create_cell("guardring_shared")
    ring(shared)
    names = ["bad", "good"] if bad_first else ["good", "bad"]
    for name in names:
        cell = layout.create_cell(name)
        cell.insert(db.CellInstArray(shared.cell_index(), db.Trans()))
        device(cell, *centre())
        if name == "bad":
            device(cell, *FIRST_OUTSIDE)
    return write(layout, tmp_path / f"two_blocks_{names[0]}_first.gds")


def truncated(tmp_path):
    """The minimal case cut off halfway, so that the header is right and the rest is missing."""
    whole = minimal(tmp_path).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    return path
