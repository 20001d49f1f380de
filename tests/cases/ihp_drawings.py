"""Layouts for the IHP rule tests, drawn from the kit's own figures written out here, never from jalquad.rules.ihp,
so that a wrong limit or layer in the checker cannot move the drawings with it."""
from typing import NamedTuple

import klayout.db as db

from .streams import empty, garbled  # noqa: F401

# The drawing layers (layer, datatype), from the SG13G2 Layout Rules, Rev. 0.4, section 2 "Layer Table".
LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# LU.b, SG13G2 Layout Rules, Rev. 0.4, section 7.2.2 "Additional Rules for Subtrate and NWell Ties": the max. space
# from any portion of N+Activ inside PWell to a pSD-PWell tie, in um.
TIE_REACH = 20.0


class Rule(NamedTuple):
    name: str
    space: float
    width: float
    run: float


# Each rule by the project's name, in um: the min. space of two lines when at least one of them is wider than width
# and their parallel run is more than run, from the SG13G2 Layout Rules, Rev. 0.4.
RULES = {rule.name: rule for rule in (
    Rule("M1.wide", space=0.22, width=0.3, run=1.0),  # section 5.16 "Metal1", M1.e
    Rule("M1.wide10", space=0.60, width=10.0, run=10.0),  # section 5.16 "Metal1", M1.f
    Rule("Mx.wide", space=0.24, width=0.39, run=1.0),  # section 5.17 "Metal(n=2-5)", Mn.e
    Rule("Mx.wide10", space=0.60, width=10.0, run=10.0),  # section 5.17 "Metal(n=2-5)", Mn.f
    Rule("TM2.wide", space=5.0, width=5.0, run=50.0),  # section 5.25 "TopMetal2", TM2.bR
)}

DBU = 0.001
TIE = 1000
CONT = 160
SIDE = 1000
CORNER = 100
NARROW = 200
MARGIN = 1000
ARM = 500
BULGE = 600
APART = 20000


def units(length):
    return round(length / DBU)


def new_layout(dbu=DBU):
    """A layout of one cell, block."""
    layout = db.Layout()
    layout.dbu = dbu
    layout.create_cell("block")
    return layout


def add(layout, layer, box, cell="block"):
    """A box on layer, a name in LAYERS or a (layer, datatype) pair."""
    layout.cell(cell).shapes(layout.layer(*LAYERS.get(layer, layer))).insert(db.Box(*box))


def add_polygon(layout, layer, points):
    layout.cell("block").shapes(layout.layer(*LAYERS[layer])).insert(db.Polygon([db.Point(x, y) for x, y in points]))


def write(layout, path):
    layout.write(str(path))
    return path


def tie(layout, contact=True, well=False, cell="block"):
    """A p+ tie with its upper right corner at the origin."""
    box = (-TIE, -TIE, 0, 0)
    add(layout, "Activ", box, cell)
    add(layout, "pSD", box, cell)
    if contact:
        add(layout, "Cont", (-TIE // 2 - CONT // 2, -TIE // 2 - CONT // 2, -TIE // 2 + CONT // 2, -TIE // 2 + CONT // 2), cell)
    if well:
        add(layout, "NWell", (-2 * TIE, -2 * TIE, TIE, TIE), cell)


def nplus(layout, x, y, side, well=None):
    """An N+ square whose upper right corner (x, y) is its point farthest from the tie."""
    box = (x - side, y - side, x, y)
    add(layout, "Activ", box)
    if well:
        add(layout, well, (x - side - TIE, y - side - TIE, x + TIE, y + TIE))


def latchup(tmp_path, x, y, side=SIDE, contact=True, tie_well=False, well=None):
    layout = new_layout()
    tie(layout, contact, tie_well)
    nplus(layout, x, y, side, well)
    return write(layout, tmp_path / f"latchup_{x}_{y}.gds")


def axis(tmp_path, beyond, **options):
    """N+ beside the tie on the x axis, reaching beyond the tie reach by beyond database units."""
    return latchup(tmp_path, units(TIE_REACH) + beyond, 0, **options)


def untied_in_two(tmp_path):
    """N+ drawn as two overlapping shapes in a cell with no other layer, so that no boolean merges them on the way."""
    layout = new_layout()
    nplus(layout, 2 * SIDE, 0, SIDE)
    nplus(layout, 2 * SIDE + SIDE // 2, 0, SIDE)
    return write(layout, tmp_path / "untied_in_two.gds")


def tie_in_subcell(tmp_path):
    """The tie drawn in a cell of its own, placed in block beside an N+ square."""
    layout = new_layout()
    tap = layout.create_cell("tap")
    tie(layout, cell="tap")
    layout.cell("block").insert(db.CellInstArray(tap.cell_index(), db.Trans()))
    nplus(layout, 5 * SIDE, 0, SIDE)
    return write(layout, tmp_path / "tie_in_subcell.gds")


def diagonal(tmp_path, dx=0, dy=0):
    """A small N+ square whose far corner lies at (3/5, 4/5) of the tie reach from the tie's corner, moved by (dx, dy)."""
    reach = units(TIE_REACH)
    return latchup(tmp_path, reach * 3 // 5 + dx, reach * 4 // 5 + dy, side=CORNER)


def slanted(tmp_path, beyond):
    """A tie with a slanted side, and N+ beside it on the x axis reaching beyond the tie reach by beyond database units."""
    layout = new_layout()
    for layer in ("Activ", "pSD"):
        add_polygon(layout, layer, [(-TIE, -TIE), (-TIE // 2, 0), (0, 0), (0, -TIE)])
    add(layout, "Cont", (-CONT, -TIE + CONT, 0, -TIE + 2 * CONT))
    nplus(layout, units(TIE_REACH) + beyond, 0, SIDE)
    return write(layout, tmp_path / f"slanted_{beyond}.gds")


def lines(layout, layer, space, width, run, y=0):
    """A long line of the given width with a narrow line of length run at space above it, all in database units."""
    add(layout, layer, (0, y, run + 2 * MARGIN, y + width))
    add(layout, layer, (MARGIN, y + width + space, MARGIN + run, y + width + space + NARROW))


def drawn(tmp_path, layer, space, width, run):
    """Two lines on layer, a name or a (layer, datatype) pair, each figure given in database units."""
    layout = new_layout()
    lines(layout, layer, space, width, run)
    return write(layout, tmp_path / f"drawn_{space}_{width}_{run}.gds")


def pair(tmp_path, rule, layer, space=-1, width=1, run=1):
    """Two lines for rule, each figure given as database units beyond the rule's own value."""
    rule = RULES[rule]
    layout = new_layout()
    lines(layout, layer, units(rule.space) + space, units(rule.width) + width, units(rule.run) + run)
    return write(layout, tmp_path / f"pair_{rule.name}_{layer}_{space}_{width}_{run}.gds")


def notch(tmp_path, gap):
    """A U of wide Metal1, whose arms stand gap apart."""
    layout = new_layout()
    add(layout, "Metal1", (0, 0, 2 * ARM + gap, ARM))
    add(layout, "Metal1", (0, ARM, ARM, ARM + SIDE * 3))
    add(layout, "Metal1", (ARM + gap, ARM, 2 * ARM + gap, ARM + SIDE * 3))
    return write(layout, tmp_path / f"notch_{gap}.gds")


def bulge(tmp_path, length):
    """A narrow Metal1 line below a long one, widened from below over length only."""
    rule = RULES["M1.wide"]
    space, run = units(rule.space) - 1, units(rule.run) * 5
    layout = new_layout()
    add(layout, "Metal1", (0, 0, run, NARROW))
    add(layout, "Metal1", (MARGIN, NARROW - BULGE, MARGIN + length, 0))
    add(layout, "Metal1", (0, NARROW + space, run, 2 * NARROW + space))
    return write(layout, tmp_path / f"bulge_{length}.gds")


def halves(tmp_path):
    """A Metal1 line just wider than the limit, drawn as two abutting narrow shapes."""
    rule = RULES["M1.wide"]
    width, space, run = units(rule.width) + 1, units(rule.space) - 1, units(rule.run) + 1
    layout = new_layout()
    add(layout, "Metal1", (0, 0, run + 2 * MARGIN, NARROW))
    add(layout, "Metal1", (0, NARROW, run + 2 * MARGIN, width))
    add(layout, "Metal1", (MARGIN, width + space, MARGIN + run, width + space + NARROW))
    return write(layout, tmp_path / "halves.gds")


def two_pairs(tmp_path, reverse):
    """Two Metal1 pairs each just past M1.wide, APART above each other, drawn in one order or the other."""
    rule = RULES["M1.wide"]
    layout = new_layout()
    for y in (APART, 0) if reverse else (0, APART):
        lines(layout, "Metal1", units(rule.space) - 1, units(rule.width) + 1, units(rule.run) + 1, y)
    return write(layout, tmp_path / f"two_pairs_{reverse}.gds")


def nothing_to_check(tmp_path):
    layout = new_layout()
    add(layout, "GatPoly", (0, 0, SIDE, SIDE))
    return write(layout, tmp_path / "nothing.gds")


def coarse_grid(tmp_path):
    """A clean cell on a 10 nm grid, which cannot hold the half width of Mx.wide."""
    layout = new_layout(0.01)
    add(layout, "Metal2", (0, 0, 100, 100))
    return write(layout, tmp_path / "coarse.gds")


def truncated(tmp_path):
    whole = axis(tmp_path, 0).read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(whole[:len(whole) // 2])
    return path
