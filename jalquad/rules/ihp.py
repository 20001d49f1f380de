import argparse
import math
import sys
from functools import cache
from typing import NamedTuple

import klayout.db as db

from .guardring import chosen, read
from ..kit import sg13g2

LAYERS = {
    "Activ": (1, 0),
    "GatPoly": (5, 0),
    "Cont": (6, 0),
    "nSD": (7, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "nBuLay": (32, 0),
    "ThickGateOx": (44, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal1": (126, 0),
    "TopMetal2": (134, 0),
}
METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


class Spacing(NamedTuple):
    name: str
    layers: tuple[str, ...]
    space: float
    width: float
    run: float


LATCHUP = "LU.b"
TIE_REACH = 20.0
COARSE_CORNERS = 64
SPACINGS = (
    Spacing("M1.wide", ("Metal1",), space=0.22, width=0.3, run=1.0),
    Spacing("M1.wide10", ("Metal1",), space=0.6, width=10.0, run=10.0),
    Spacing("Mx.wide", ("Metal2", "Metal3", "Metal4", "Metal5"), space=sg13g2.RULES["metal_wide_space"] / 1000,
            width=sg13g2.RULES["metal_wide_width"] / 1000, run=1.0),
    Spacing("Mx.wide10", ("Metal2", "Metal3", "Metal4", "Metal5"), space=0.6, width=10.0, run=10.0),
    Spacing("TM2.wide", ("TopMetal2",), space=5.0, width=5.0, run=50.0),
)
RULES = (LATCHUP, *(rule.name for rule in SPACINGS))


class Violation(NamedTuple):
    rule: str
    layer: str
    box: db.DBox
    text: str

    def order(self):
        return RULES.index(self.rule), list(LAYERS).index(self.layer), self.box.bottom, self.box.left, self.box.top, self.box.right

    def __str__(self):
        return f"{self.rule}: {self.text}, from {microns(self.box.p1)} to {microns(self.box.p2)} um"


def microns(point):
    return f"({point.x:.3f}, {point.y:.3f})"


def steps(length, dbu):
    count = round(length / dbu)
    if not math.isclose(count * dbu, length, rel_tol=1e-9):
        raise ValueError(f"the database unit of {dbu:g} um does not resolve {length:g} um")
    return count


def polygons(cell, name):
    index = cell.layout().find_layer(*LAYERS[name])
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


@cache
def hull(radius):
    """The corners of the convex hull of the grid points within radius of the origin."""
    upper = []
    for x in range(-radius, radius + 1):
        point = (x, math.isqrt(radius * radius - x * x))
        while len(upper) > 1 and turn(upper[-2], upper[-1], point) >= 0:
            upper.pop()
        upper.append(point)
    lower = [(x, -y) for x, y in reversed(upper)]
    return [db.Point(x, y) for x, y in upper[:-1] + lower[:-1]]


def turn(first, second, third):
    return (second[0] - first[0]) * (third[1] - first[1]) - (second[1] - first[1]) * (third[0] - first[0])


def grown(ties, corners):
    # Grow each trapezoid of the ties on its own, because klayout's Minkowski sum of a whole region
    # against a polygon of thousands of corners takes minutes for a tie ring.
    disk = db.Polygon(corners)
    found = db.Region()
    for piece in ties.decompose_trapezoids_to_region().each():
        found.insert(disk.minkowski_sum(piece.bbox() if piece.is_box() else piece, False))
    return found


def beyond(nplus, ties, reach):
    """The parts of nplus farther than reach from every tie."""
    corners = hull(reach)

    # Growing by the hull of the grid points gives every grid point its exact distance to a Manhattan tie.
    # The whole hull is slow, so a coarse polygon through some of its corners clears most N+ first.
    # A part beyond the reach thinner than one grid step vanishes in the boolean and goes unreported.
    left = nplus - grown(ties, corners[::max(1, len(corners) // COARSE_CORNERS)])
    if left.is_empty():
        return left
    return left - grown(ties.interacting(left.sized(reach)), corners)


def latchup(shapes, dbu):
    # Merge the N+ explicitly, because a boolean against an empty layer hands back the shapes as drawn.
    nplus = (shapes["Activ"] - shapes["pSD"] - shapes["NWell"] - shapes["nBuLay"]).merged()
    ties = ((shapes["Activ"] & shapes["pSD"]) - shapes["NWell"]).overlapping(shapes["Cont"])

    far = beyond(nplus, ties, steps(TIE_REACH, dbu))
    for piece in far.each():
        yield Violation(LATCHUP, "Activ", piece.bbox().to_dtype(dbu),
                        f"N+ Activ farther than {TIE_REACH:g} um from every substrate tie")


def spacing(shapes, dbu):
    for rule in SPACINGS:
        half, space, run = (steps(length, dbu) for length in (rule.width / 2, rule.space, rule.run))
        for layer in rule.layers:
            metal = shapes[layer].merged()
            wide = metal.sized(-half).sized(half)
            beside = wide.edges() & metal.edges()

            # A run must pass the limit, so the least projection is one database unit beyond it.
            pairs = metal.edges().separation_check(beside, space, False, db.Edges.Projection, None, run + 1, None)
            for pair in pairs.each():
                length = min(pair.first.length(), pair.second.length())
                yield Violation(rule.name, layer, pair.bbox().to_dtype(dbu),
                                f"{layer} space of {pair.distance() * dbu:.3f} um beside a line wider than {rule.width:g} um "
                                f"over a run of {length * dbu:.3f} um is below {rule.space:g} um")


def check(cell):
    dbu = cell.layout().dbu
    shapes = {name: polygons(cell, name) for name in LAYERS}
    if all(shapes[name].is_empty() for name in ("Activ", *METALS)):
        raise ValueError(f"cell {cell.name} holds no Activ and no metal")

    # Both lines of a pair can be wide, and then each reports the same space, so keep one of each place.
    found = {}
    for violation in [*latchup(shapes, dbu), *spacing(shapes, dbu)]:
        found.setdefault((violation.rule, violation.layer, violation.box), violation)
    return sorted(found.values(), key=Violation.order)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jalquad.rules.ihp",
                                     description="Check each cell against the project's IHP SG13G2 rules "
                                                 f"{', '.join(RULES)}.")
    parser.add_argument("gds", help="the GDS file")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to check (default every top cell)")
    args = parser.parse_args(argv)

    try:
        layout = read(args.gds)
        names = chosen(layout, args.cells, args.gds)
    except ValueError as error:
        print(f"ihp: {error}", file=sys.stderr)
        return 2
    try:
        found = {name: check(layout.cell(name)) for name in names}
    except ValueError as error:
        print(f"ihp: {args.gds}: {error}", file=sys.stderr)
        return 2

    for name in names:
        if not found[name]:
            print(f"PASS {name}: no violation of {', '.join(RULES)}", flush=True)
        for violation in found[name]:
            print(f"FAIL {name} {violation}", file=sys.stderr, flush=True)
    return 1 if any(found.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
