import collections
import dataclasses
import re

import klayout.db as db
import pytest

from jalquad.blocks import BiasTree, SquaringLoop
from jalquad.build import multiplier
from jalquad.kit import Kit, load
from jalquad.layout import Box, Drawing
from jalquad.prim.multimirror import MultiMirror
from jalquad.prim import CentroidArray, GuardRing, Mirror, Mos, Pocket, Primitive, TLPair

KIT = load("sky130")
SG13G2 = load("sg13g2")

CELLS = {
    "nmos": lambda: Mos(KIT, "nmos", w=0.42e-6, l=1e-6),
    "pmos": lambda: Mos(KIT, "pmos", w=0.42e-6, l=1e-6),
    "nmos_own_body": lambda: Mos(KIT, "nmos", w=16e-6, l=0.5e-6, fingers=4, tied=False),
    "tlpair": lambda: TLPair(KIT, wn=0.5e-6, ln=0.35e-6, wp=3.2e-6, lp=0.35e-6),
    "tlpair_isolated": lambda: TLPair(KIT, wn=0.5e-6, ln=0.35e-6, wp=3.2e-6, lp=0.35e-6, isolated=True),
    "mirror_nmos": lambda: Mirror(KIT, "nmos", w=4e-6, l=2e-6, units=1),
    "mirror_pmos": lambda: Mirror(KIT, "pmos", w=32e-6, l=2e-6, units=2),
    "mirror_nmos_trim": lambda: Mirror(KIT, "nmos", w=24e-6, l=4e-6, units=1, trim=1, w_trim=1.45e-6),
    "mirror_pmos_trim": lambda: Mirror(KIT, "pmos", w=32e-6, l=2e-6, units=2, trim=2, w_trim=0.8e-6),
    "guardring": lambda: GuardRing(KIT, width=5e-6, height=4e-6),
    "centroid_nmos": lambda: CentroidArray(KIT, "nmos", w=3e-6, l=4e-6, counts=(2, 2)),
    "centroid_pmos": lambda: CentroidArray(KIT, "pmos", w=2e-6, l=1e-6, counts=(4, 1, 2)),
    "centroid_two_rows": lambda: CentroidArray(KIT, "pmos", w=2e-6, l=1e-6, counts=(2, 2), rows=2),
    "biastree": lambda: BiasTree(KIT, outputs=5),
    "multimirror_pmos": lambda: MultiMirror(KIT, "pmos", w=2.785e-6, l=4e-6, diode=2, legs=(2, 1), l_trim=4.575e-6),
    "multimirror_nmos": lambda: MultiMirror(KIT, "nmos", w=1e-6, l=1e-6, diode=1, legs=(1, 2)),
    "mul4q": lambda: multiplier(KIT),
    "pocket": lambda: Pocket(KIT, width=3e-6, height=2e-6),
    "sqloop": lambda: SquaringLoop(KIT, ib=10e-6, wn=2.74e-6, ln=1.92e-6, wp=17.5e-6, lp=1.92e-6, pfingers=4),
    "sg13g2_nmos": lambda: Mos(SG13G2, "nmos", w=3e-6, l=0.9e-6, fingers=2),
    "sg13g2_pmos": lambda: Mos(SG13G2, "pmos", w=0.6e-6, l=0.45e-6),
    "sg13g2_tlpair": lambda: TLPair(SG13G2, wn=1.5e-6, ln=0.9e-6, wp=9e-6, lp=0.9e-6),
    "sg13g2_mirror_nmos": lambda: Mirror(SG13G2, "nmos", w=4e-6, l=2e-6, units=1),
    "sg13g2_mirror_pmos_trim": lambda: Mirror(SG13G2, "pmos", w=8e-6, l=2e-6, units=2, trim=1, w_trim=0.5e-6),
    "sg13g2_guardring": lambda: GuardRing(SG13G2, width=5e-6, height=4e-6),
    "sg13g2_centroid": lambda: CentroidArray(SG13G2, "nmos", w=2e-6, l=1e-6, counts=(2, 2)),
    "sg13g2_centroid_two_rows": lambda: CentroidArray(SG13G2, "pmos", w=2e-6, l=1e-6, counts=(2, 2), rows=2),
    "sg13g2_sqloop": lambda: SquaringLoop(SG13G2, ib=10e-6, wn=1.5e-6, ln=0.9e-6, wp=9e-6, lp=0.9e-6, pfingers=2),
}


@pytest.fixture(scope="module", params=CELLS)
def views(request, tmp_path_factory):
    cell = CELLS[request.param]()
    return cell, cell.write(tmp_path_factory.mktemp(request.param))


def metals(kit):
    """Each LEF metal name of the kit with its GDS layer number, drawn datatype and label datatype."""
    return {name: (kit.layers[layer][0], kit.layers[layer][1], kit.labels[layer][1]) for layer, name in kit.metals.items()}


def nanometres(box, layout):
    return tuple(round(value * layout.dbu * 1000) for value in (box.left, box.bottom, box.right, box.top))


def read_gds(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


def read_lef(path):
    options = db.LoadLayoutOptions()
    config = options.lefdef_config
    config.pin_property_name = "pin"
    options.lefdef_config = config
    layout = db.Layout()
    layout.read(str(path), options)
    return layout


def lef_pins(layout, kit):
    found = collections.defaultdict(set)
    top = layout.top_cell()
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        metal, _, purpose = info.name.partition(".")
        if purpose != "PIN":
            continue
        for shape in top.shapes(index).each():
            found[shape.property("pin")].add((metals(kit)[metal][0], nanometres(shape.bbox(), layout)))
    return found


def gds_pins(layout, kit):
    """The drawn shapes under each label of the top cell, on the label's metal."""
    found = collections.defaultdict(set)
    top = layout.top_cell()
    for number, drawn, label in metals(kit).values():
        labels = layout.find_layer(number, label)
        drawn = layout.find_layer(number, drawn)
        if labels is None:
            continue
        shapes = list(db.Region(top.begin_shapes_rec(drawn)).each()) if drawn is not None else []
        for text in top.shapes(labels).each():
            point = text.text_pos
            under = [shape.bbox() for shape in shapes if shape.bbox().contains(point)]

            # A PCell's own metal under a wider strip is part of the same pin, so keep the outermost boxes.
            for box in under:
                if not any(other != box and other.contains(box.p1) and other.contains(box.p2) for other in under):
                    found[text.text_string].add((number, nanometres(box, layout)))
    return found


def test_lef_has_one_pin_per_name(views):
    cell, paths = views

    # Count the PIN statements in the text, because klayout's reader merges pins of the same name.
    names = re.findall(r"^\s*PIN (\S+)\s*$", paths["lef"].read_text(), re.MULTILINE)
    assert sorted(names) == sorted(cell.pins)


def assert_pins_agree(cell, paths, names):
    lef, gds = lef_pins(read_lef(paths["lef"]), cell.kit), gds_pins(read_gds(paths["gds"]), cell.kit)
    assert set(lef) == set(cell.pins)
    for name in names:
        assert gds[name], f"{cell.name}: the GDS top cell labels no drawn metal {name}"
        assert lef[name] == gds[name], name


def test_lef_pins_are_labelled_gds_shapes(views):
    cell, paths = views
    assert_pins_agree(cell, paths, list(cell.pins))


def test_lef_size_and_origin_give_gds_bbox(views):
    cell, paths = views
    lef, gds = read_lef(paths["lef"]), read_gds(paths["gds"])
    outline = lef.top_cell().shapes(lef.find_layer(db.LayerInfo("OUTLINE"))).each()
    assert [nanometres(shape.bbox(), lef) for shape in outline] == [nanometres(gds.top_cell().bbox(), gds)]


def test_subckt_lists_pins_in_order(views):
    cell, paths = views
    lines = [line.split() for line in paths["spice"].read_text().splitlines() if line.split()[:2] == [".subckt", cell.name]]
    assert lines == [[".subckt", cell.name, *cell.pins]]


def test_gds_shapes_lie_on_grid(views):
    cell, paths = views
    layout = read_gds(paths["gds"])
    grid = round(cell.kit.grid / (layout.dbu * 1000))
    off = [(cell.name, str(layout.get_info(index)))
           for cell in layout.each_cell() for index in layout.layer_indexes()
           if not db.Region(cell.begin_shapes_rec(index)).grid_check(grid, grid).is_empty()]
    assert off == []


@dataclasses.dataclass(frozen=True)
class Unlabelled(Primitive):
    pins = ("a", "b")
    kit: Kit
    name = "unlabelled"

    def draw(self):
        drawing = Drawing(self.name)
        drawing.label("a", "met1", drawing.add("met1", Box(0, 0, 290, 290)))
        drawing.add("met1", Box(1000, 0, 1290, 290))
        return drawing


def test_unlabelled_pin_is_refused():
    with pytest.raises(ValueError, match="labels no b"):
        Unlabelled(KIT).drawing
