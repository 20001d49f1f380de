import argparse
import sys

import klayout.db as db

from ..kit import load
from ..rules.guardring import read


def region(cell, layer):
    index = cell.layout().find_layer(*layer)
    return db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))


def measure(cell, kit):
    """The device diffusion and the bounding box of a cell in um^2, and the one over the other."""
    dbu = cell.layout().dbu
    box = cell.bbox()
    if box.empty() or box.area() == 0:
        raise ValueError(f"cell {cell.name} is empty")

    # Diffusion is merged before it is tested against poly, so that a source or drain drawn as its own box counts
    # with the gate it belongs to, and overlapping boxes count once.
    diffusion = region(cell, kit.layers["diff"]).merged().interacting(region(cell, kit.layers["poly"]))
    if diffusion.is_empty():
        raise ValueError(f"cell {cell.name} has no device diffusion (diffusion touching poly) on kit {kit.name}")

    diffusion_um2 = diffusion.area() * dbu * dbu
    area_um2 = box.area() * dbu * dbu
    return diffusion_um2, area_um2, diffusion_um2 / area_um2


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jalquad.measure.utilisation",
                                     description="Print the device diffusion of a cell, its bounding box and the "
                                                 "utilisation, the one over the other.")
    parser.add_argument("gds", help="the GDS file")
    parser.add_argument("cell", help="the cell to measure")
    parser.add_argument("--kit", required=True, help="the kit whose layers the GDS is drawn on")
    args = parser.parse_args(argv)

    try:
        kit = load(args.kit)
        layout = read(args.gds)
        cell = layout.cell(args.cell)
        if cell is None:
            raise ValueError(f"{args.gds}: no cell {args.cell}")
        diffusion_um2, area_um2, utilisation = measure(cell, kit)
    except ValueError as error:
        print(f"utilisation: {error}", file=sys.stderr)
        return 1
    print(f"diffusion_um2 = {diffusion_um2:.6g}")
    print(f"area_um2 = {area_um2:.6g}")
    print(f"utilisation = {utilisation:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
