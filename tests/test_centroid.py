import pytest

from jalquad.blocks import BiasTree
from jalquad.kit import load
from jalquad.prim import CentroidArray
from jalquad.prim.centroid import order, split

KIT = load("sky130")


def centroids(sequence):
    found = {}
    for position, index in enumerate(sequence):
        found.setdefault(index, []).append(position)
    return {index: sum(places) / len(places) for index, places in found.items()}


def test_two_devices_give_abba():
    assert order((2, 2)) == [0, 1, 1, 0]
    assert order((4, 4)) == [0, 1, 0, 1, 1, 0, 1, 0]


@pytest.mark.parametrize("counts", [(2, 2), (4, 4), (4, 2), (2, 4), (6, 2, 4), (4, 4, 1, 1, 1, 1, 1)])
def test_even_counts_share_the_centre(counts):
    sequence = order(counts)
    assert sorted(sequence) == sorted(index for index, count in enumerate(counts) for _ in range(count))
    if all(count % 2 == 0 for count in counts):
        assert sequence == sequence[::-1]
    centre = (len(sequence) - 1) / 2
    for index, place in centroids(sequence).items():
        if counts[index] % 2 == 0:
            assert place == centre


def test_second_row_swaps_the_halves():
    assert order((2, 2), row=1) == [1, 0, 0, 1]


@pytest.mark.parametrize("counts", [(2, 2), (4, 2), (2, 6, 4)])
def test_two_rows_share_the_centre_both_ways(counts):
    rows = [order(counts, row) for row in (0, 1)]
    centre = (len(rows[0]) - 1) / 2
    for index in range(len(counts)):
        places = [(x, y) for y, row in enumerate(rows) for x, unit in enumerate(row) if unit == index]
        assert sum(x for x, _ in places) / len(places) == centre
        assert sum(y for _, y in places) / len(places) == 0.5


def test_two_row_array_splits_the_units_between_its_rows():
    array = CentroidArray(KIT, "nmos", w=3e-6, l=4e-6, counts=(2, 2), rows=2)
    assert array.columns(0)[0] == array.columns(1)[0] == "edge"
    drains = [element.nodes[0] for element in array.elements()]
    assert (drains.count("d1"), drains.count("d2"), drains.count("rail")) == (4, 4, 4)
    sides = {(terminal.role, terminal.side) for terminal in array.drawing.terminals}
    assert sides == {(role, side) for role in ("g", "rail", "d1", "d2") for side in (-1, 1)}


@pytest.mark.parametrize("counts, rows", [((4, 4, 1, 1), ([2, 2, 1, 0], [2, 2, 0, 1])), ((1, 3), ([1, 1], [0, 2]))],
                         ids=["odd_outputs", "odd_first"])
def test_split_gives_each_odd_unit_to_alternate_rows(counts, rows):
    assert [split(counts, row) for row in (0, 1)] == list(rows)
    assert [a + b for a, b in zip(*rows)] == list(counts)


def test_two_row_array_leaves_its_rail_only_from_the_outer_columns():
    array = CentroidArray(KIT, "nmos", w=3e-6, l=4e-6, counts=(4, 4, 1, 1), rows=2)
    rails = [terminal for terminal in array.drawing.terminals if terminal.role == "rail"]
    assert len(rails) == 2 and {terminal.side for terminal in rails} == {-1, 1}


@pytest.mark.parametrize("rows", [0, 3, True, 2.0])
def test_bad_row_count_is_refused(rows):
    with pytest.raises(ValueError, match="CentroidArray.rows"):
        CentroidArray(KIT, "nmos", w=3e-6, l=4e-6, rows=rows)


def test_one_odd_count_sits_in_the_middle():
    sequence = order((2, 1, 2))
    assert sequence[len(sequence) // 2] == 1


def test_columns_put_a_dummy_at_each_end():
    array = CentroidArray(KIT, "nmos", w=3e-6, l=4e-6, counts=(2, 2))
    assert array.columns() == ("rail", "rail", "d1", "rail", "d2", "rail", "d2", "rail", "d1", "rail", "rail")
    drains = [element.nodes[0] for element in array.elements()]
    assert drains.count("d1") == drains.count("d2") == 4
    assert drains.count("rail") == 2
    assert array.pins == ("g", "rail", "d1", "d2")


@pytest.mark.parametrize("counts, message", [
    ((), "not a tuple of 1 to 16"),
    ([2, 2], "not a tuple of 1 to 16"),
    ((2, 0), r"counts\[1\] = 0"),
    ((2, 33), r"counts\[1\] = 33"),
    ((2, 1.0), r"counts\[1\] = 1.0"),
    ((True, 2), r"counts\[0\] = True"),
])
def test_bad_counts_are_refused(counts, message):
    with pytest.raises(ValueError, match=message):
        CentroidArray(KIT, "nmos", w=3e-6, l=4e-6, counts=counts)


def test_bad_polarity_is_refused():
    with pytest.raises(ValueError, match="polarity = 'nokit'"):
        CentroidArray(KIT, "nokit", w=3e-6, l=4e-6)


def test_bias_tree_array_and_netlist_agree():
    tree = BiasTree(KIT, outputs=5)
    assert tree.array().counts == (4, 4, 1, 1, 1, 1, 1)
    widths = {}
    for name, cell, nets in tree.cells():
        for element in cell.elements():
            drain, gate, source, _ = (nets[node] for node in element.nodes)
            assert gate == "iref" and source == "vss"
            widths[drain] = widths.get(drain, 0) + float(dict(element.params)["w"])
    # the row of six units ends in two dummy fingers more than the row of seven
    assert widths == {"vss": 18.0, "iref": 24.0, "gp": 25.45, "out1": 6.0, "out2": 6.0, "out3": 6.0, "out4": 6.0, "out5": 6.0}


def test_the_shorter_row_of_a_two_row_array_ends_in_dummies():
    array = CentroidArray(KIT, "nmos", w=0.5e-6, l=2e-6, counts=(2, 2, 1), rows=2)
    assert len(array.columns(0)) == len(array.columns(1))
    assert array.columns(1)[-3:] == ("rail", "rail", "rail")


def test_the_rails_of_a_two_row_array_end_on_the_shared_tap():
    # no two metal1 shapes above one another stand closer than the kit's metal1 spacing without touching
    kit = load("sg13g2")
    drawing = CentroidArray(kit, "nmos", w=0.5e-6, l=2e-6, counts=(2, 2, 1), rows=2).drawing
    metal = [box for layer, box in drawing.flat() if layer == "met1"]
    gaps = [max(b.y0 - a.y1, a.y0 - b.y1) for index, a in enumerate(metal) for b in metal[index + 1:]
            if a.x0 < b.x1 and b.x0 < a.x1]
    assert not [gap for gap in gaps if 0 < gap < kit.rules["met1_space"]]
