import argparse
import sys
from itertools import pairwise
from pathlib import Path

import klayout.db as db

from ..kit import load

GDS_HEADER = b"\x00\x06\x00\x02"
LAYERS = ("poly", "diff", "tap", "psdm", "licon", "li", "mcon", "met1")
CONDUCTORS = ("ptap", "licon", "li", "mcon", "met1")


def polygons(cell, layer):
    index = cell.layout().find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def vss_texts(cell, layer):
    index = cell.layout().find_layer(*layer)
    found = db.Texts()
    if index is not None:
        for text in db.Texts(cell.begin_shapes_rec(index)).each():
            if text.string.lower() == "vss":
                found.insert(text)
    return found


def trace(conductors, net):
    """Grow each layer's part of the net through the layers above and below it until nothing more joins."""
    grown = True
    while grown:
        grown = False
        for lower, upper in pairwise(CONDUCTORS):
            for source, target in ((lower, upper), (upper, lower)):
                found = conductors[target].interacting(net[source]) - net[target]
                if not found.is_empty():
                    net[target] += found
                    grown = True
    return net


def microns(point, dbu):
    return f"({point.x * dbu:.3f}, {point.y * dbu:.3f}) um"


def check(cell, kit):
    layers, labels = kit.layers, kit.labels
    dbu = cell.layout().dbu
    shapes = {name: polygons(cell, layers[name]) for name in LAYERS}

    gates = (shapes["poly"] & shapes["diff"]).merged()
    if gates.is_empty():
        return False, "no devices (poly over diff) to check"

    # closed p-tap rings
    shapes["ptap"] = (shapes["tap"] & shapes["psdm"]).merged()
    rings = shapes["ptap"].with_holes(1, None, False)
    if rings.is_empty():
        if shapes["ptap"].is_empty():
            return False, "missing ring, the cell has no p-tap"

        # Body taps beside the devices are p-tap too, so call the ring open only when a piece reaches around a device.
        if any(not gates.inside(db.Region(piece.bbox())).is_empty() for piece in shapes["ptap"].each()):
            return False, "open ring, a p-tap piece reaches around a device but none closes around a hole"
        return False, f"missing ring, none of the {shapes['ptap'].count()} p-tap pieces reaches around a device"

    # rings joined to a vss label
    conductors = {name: shapes[name].merged() for name in CONDUCTORS}
    net = {name: db.Region() for name in CONDUCTORS}
    net["li"] = conductors["li"].interacting(vss_texts(cell, labels["li"]))
    net["met1"] = conductors["met1"].interacting(vss_texts(cell, labels["met1"]) + vss_texts(cell, layers["met1"]))
    trace(conductors, net)
    on_vss = rings.interacting(net["ptap"])
    if on_vss.is_empty():
        return False, f"ring not on vss, none of its {rings.count()} closed p-tap rings is joined to a vss label on li or met1"

    # devices outside every hole
    outside = gates.not_inside(on_vss.holes())
    if outside.is_empty():
        return True, f"{gates.count()} device{'s' * (gates.count() != 1)} inside the vss ring"
    first = min((gate.bbox() for gate in outside.each()), key=lambda box: (box.bottom, box.left, box.top, box.right))
    return False, (f"device at {microns(first.center(), dbu)} lies outside the vss ring "
                   f"({outside.count()} of {gates.count()} devices outside)")


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")

    # Check the stream header first, because klayout also reads other formats and would take some other file for a layout.
    with path.open("rb") as stream:
        if stream.read(len(GDS_HEADER)) != GDS_HEADER:
            raise ValueError(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: unreadable GDS ({str(error).strip()})") from None
    if not layout.top_cells():
        raise ValueError(f"{path}: holds no cells")
    return layout


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jalquad.rules.guardring",
                                     description="Check that a closed p-tap ring on vss encloses every device of each cell.")
    parser.add_argument("gds", help="the GDS file")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to check (default every top cell)")
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)

    try:
        kit = load(args.kit)
        if missing := [name for name in LAYERS if name not in kit.layers] + [name for name in ("li", "met1") if name not in kit.labels]:
            raise ValueError(f"kit {kit.name} names no layer {', '.join(missing)}")
        layout = read(args.gds)
    except ValueError as error:
        print(f"guardring: {error}", file=sys.stderr)
        return 2
    names = args.cells or sorted(cell.name for cell in layout.top_cells())
    if missing := [name for name in names if layout.cell(name) is None]:
        print(f"guardring: {args.gds}: no cell {', '.join(missing)}", file=sys.stderr)
        return 2

    failed = 0
    for name in names:
        passed, message = check(layout.cell(name), kit)
        if passed:
            print(f"PASS {name}: {message}", flush=True)
        else:
            print(f"FAIL {name}: {message}", file=sys.stderr, flush=True)
            failed += 1
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
