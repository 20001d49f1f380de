import argparse
import sys
from itertools import pairwise
from pathlib import Path

import klayout.db as db

from ..kit import load

GDS_HEADER = b"\x00\x06\x00\x02"
LAYERS = ("poly", "diff", "tap", "psdm", "nwell", "licon", "met1")

# Local interconnect and its contact lie between licon and metal1 on kits that have them.
STACK = ("ptap", "licon", "li", "mcon", "met1")


def conductors(kit):
    return tuple(name for name in STACK if name == "ptap" or name in kit.layers)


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
        for lower, upper in pairwise(conductors):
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
    stack = conductors(kit)
    shapes = {name: polygons(cell, layers[name]) for name in LAYERS + stack[1:]}

    gates = (shapes["poly"] & shapes["diff"]).merged()
    if gates.is_empty():
        return False, "no devices (poly over diff) to check"

    # closed p-tap rings
    # A p-type diffusion inside an n-well is a device or an n-well's own, never a tie to the substrate.
    shapes["ptap"] = ((shapes["tap"] & shapes["psdm"]) - shapes["nwell"]).merged()
    rings = shapes["ptap"].with_holes(1, None, False)
    if rings.is_empty():
        if shapes["ptap"].is_empty():
            return False, "missing ring, the cell has no p-tap"

        # Body taps beside the devices are p-tap too, so call the ring open only when a piece reaches around a device.
        if any(not gates.inside(db.Region(piece.bbox())).is_empty() for piece in shapes["ptap"].each()):
            return False, "open ring, a p-tap piece reaches around a device but none closes around a hole"
        return False, f"missing ring, none of the {shapes['ptap'].count()} p-tap pieces reaches around a device"

    # rings joined to a vss label
    metal = {name: shapes[name].merged() for name in stack}
    net = {name: db.Region() for name in stack}
    for name in stack:
        if name in labels:
            net[name] = metal[name].interacting(vss_texts(cell, labels[name]) + vss_texts(cell, layers[name]))
    trace(metal, net)
    on_vss = rings.interacting(net["ptap"])
    if on_vss.is_empty():
        return False, f"ring not on vss, none of its {rings.count()} closed p-tap rings is joined to a vss label on {' or '.join(name for name in stack if name in labels)}"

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
    try:
        with path.open("rb") as stream:
            header = stream.read(len(GDS_HEADER))
    except OSError as error:
        raise ValueError(f"{path}: unreadable ({error.strerror or error})") from None
    if header != GDS_HEADER:
        raise ValueError(f"{path}: not a GDS stream")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise ValueError(f"{path}: unreadable GDS ({str(error).strip()})") from None
    if not layout.top_cells():
        raise ValueError(f"{path}: holds no cells")
    return layout


def chosen(layout, names, path):
    """The cells named, or every top cell by name, each of which must be in the layout."""
    names = names or sorted(cell.name for cell in layout.top_cells())
    if missing := [name for name in names if layout.cell(name) is None]:
        raise ValueError(f"{path}: no cell {', '.join(missing)}")
    return names


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jalquad.rules.guardring",
                                     description="Check that a closed p-tap ring on vss encloses every device of each cell.")
    parser.add_argument("gds", help="the GDS file")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="cells to check (default every top cell)")
    parser.add_argument("--kit", default="sky130")
    args = parser.parse_args(argv)

    try:
        kit = load(args.kit)
        if missing := [name for name in LAYERS if name not in kit.layers] + [name for name in ("met1",) if name not in kit.labels]:
            raise ValueError(f"kit {kit.name} names no layer {', '.join(missing)}")
        layout = read(args.gds)
        names = chosen(layout, args.cells, args.gds)
    except ValueError as error:
        print(f"guardring: {error}", file=sys.stderr)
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
