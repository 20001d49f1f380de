import pytest

from jalquad.blocks import floor as floor_module
from jalquad.blocks.floor import SHIFT, SHIFTS, Crossing, Floor
from jalquad.layout import Box, Drawing
from jalquad.kit import load

KIT = load("sky130")


def floor():
    return Floor(KIT, "test", [], ())


def test_order_keeps_the_key_where_nothing_binds():
    assert floor().order(["b", "a", "c"], {}, lambda net: net, 1) == ["a", "b", "c"]


@pytest.mark.parametrize("nets", [["a", "b"], ["b", "a"]], ids=["key_first", "key_second"])
def test_a_net_that_must_lie_below_comes_first_in_either_order(nets):
    # b's wire from below shares a column with a's wire from above, so b takes the lower track
    assert floor().order(nets, {"a": {"b"}}, lambda net: net, 1) == ["b", "a"]


def test_wires_that_cross_in_every_order_fail():
    with pytest.raises(ValueError, match="cross in channel 2 whatever their order"):
        floor().order(["a", "b"], {"a": {"b"}, "b": {"a"}}, lambda net: net, 2)


def test_nets_side_by_side_share_a_lane():
    lanes = floor().pack(["a", "b", "c"], {}, {"a": (0, 1000), "b": (2000, 3000), "c": (500, 2500)})
    assert lanes == {"a": 0, "b": 0, "c": 1}


def test_tracks_closer_than_the_metal2_spacing_take_two_lanes():
    space = KIT.rules["met2_space"]
    assert floor().pack(["a", "b"], {}, {"a": (0, 1000), "b": (1000 + space, 2000)}) == {"a": 0, "b": 0}
    assert floor().pack(["a", "b"], {}, {"a": (0, 1000), "b": (1000 + space - 5, 2000)}) == {"a": 0, "b": 1}


@pytest.mark.parametrize("nets", [["a", "b"], ["b", "a"]], ids=["key_first", "key_second"])
def test_a_net_that_must_lie_below_takes_a_lower_lane_even_when_apart(nets):
    # a must lie above b, so it leaves lane 0 to b although their tracks do not overlap
    ordered = floor().order(nets, {"a": {"b"}}, lambda net: net, 1)
    assert floor().pack(ordered, {"a": {"b"}}, {"a": (0, 1000), "b": (5000, 6000)}) == {"b": 0, "a": 1}


class Row:
    def __init__(self, *layers):
        self.cell = type("Cell", (), {"drawing": Drawing("row")})()
        for layer in layers:
            self.cell.drawing.add(layer, Box(0, 0, 1000, 1000))


@pytest.mark.parametrize("low, high, expected", [
    (("dnwell", "nwell"), ("nwell",), 4100), (("nwell",), ("dnwell", "nwell"), 4100), (("nwell",), ("nwell",), 1270),
    (("diff",), ("nwell",), 700), (("diff",), ("diff",), 700),
], ids=["pocket_below", "pocket_above", "wells", "one_well", "no_well"])
def test_rows_keep_the_spacing_of_their_wells(low, high, expected):
    assert floor().spacing([Row(*low)], [Row(*high)]) == expected


def bridged(wires):
    found = floor()
    found.wires, found.spines, found.tracks, found.left = wires, [], {}, 0
    found.draw_tracks()
    return [box for layer, box in found.drawing.shapes if layer == "met1"]


def test_wires_of_one_net_side_by_side_are_bridged():
    assert bridged([("a", 1, Box(0, 0, 290, 1000)), ("a", 1, Box(390, 500, 680, 1500))]) == [Box(290, 500, 390, 1000)]
    assert bridged([("a", 1, Box(0, 0, 290, 1000)), ("a", 1, Box(430, 500, 720, 1500))]) == []


def test_wires_of_two_nets_side_by_side_fail():
    with pytest.raises(ValueError, match="the wires of a and b cross in channel 1"):
        bridged([("a", 1, Box(0, 0, 290, 1000)), ("b", 1, Box(390, 500, 680, 1500))])


def test_wires_of_one_net_corner_to_corner_fail():
    with pytest.raises(ValueError, match="two wires of a meet corner to corner"):
        bridged([("a", 1, Box(0, 0, 290, 1000)), ("a", 1, Box(390, 1100, 680, 1500))])


def named(name, *layers):
    one = Row(*layers)
    one.name = name
    return one


@pytest.mark.parametrize("left, right, pockets, expected", [
    (("a", "diff"), ("b", "nwell"), {"a": 0}, 4100), (("a", "nwell"), ("b", "diff"), {"b": 0}, 4100),
    (("a", "diff"), ("b", "diff"), {"a": 0, "b": 0}, 700), (("a", "nwell"), ("b", "nwell"), {}, 1300),
    (("a", "diff"), ("b", "nwell"), {}, 700),
], ids=["pocket_left", "pocket_right", "one_pocket", "wells", "one_well"])
def test_neighbours_in_a_row_keep_the_spacing_of_their_wells(left, right, pockets, expected):
    assert floor().beside(named(*left), named(*right), pockets) == expected


def test_a_channel_leaves_the_metal2_spacing_to_a_row_s_own_metal2():
    row = Row("diff")
    row.cell.drawing.add("met2", Box(0, 0, 1000, 950))
    row.x = row.y = 0
    row.my = 1
    assert floor().clearance([row], 1) == KIT.rules["met2_space"] - 50
    assert floor().clearance([row], -1) == KIT.rules["met2_space"]


def test_the_ring_keeps_the_kit_s_tap_spacing_to_an_n_well():
    assert floor().ring_clearance() == 600
    assert Floor(load("sg13g2"), "test", [], ()).ring_clearance() == 620


@pytest.mark.parametrize("apart, count", [(260, 1), (320, 2)], ids=["closer_than_the_via_pitch", "at_the_via_pitch"])
def test_one_via_serves_wires_of_one_net_closer_than_the_via_pitch(apart, count):
    found = floor()
    found.wires, found.spines, found.tracks, found.left = [], [], {}, 0
    found.vias = [(1, "a", 500, 1000), (1, "a", 500, 1000 + apart), (1, "b", 980, 1000)]
    found.draw_tracks()
    assert len([box for layer, box in found.drawing.shapes if layer == "via" and box.cy == 500]) == count


def test_a_row_moves_aside_until_its_channels_have_an_order(monkeypatch):
    found = floor()
    upper, lower = Row("diff"), Row("diff")
    for one in (upper, lower):
        one.x = one.y = 0
        one.my = 1
        one.name = "one"
    found.rows = [[lower], [upper]]
    crossings = iter([Crossing("test", 0), Crossing("test", 2), None])

    def plan():
        crossing = next(crossings)
        if crossing:
            raise crossing

    monkeypatch.setattr(found, "plan_channels", plan)
    monkeypatch.setattr(found, "place_rows", lambda: None)
    monkeypatch.setattr(found, "draw_tracks", lambda: None)
    monkeypatch.setattr(found, "draw_spines", lambda: None)
    monkeypatch.setattr(found, "draw_ring", lambda: None)
    monkeypatch.setattr(found, "draw_labels", lambda: None)
    found.lay_out()
    assert (lower.x, upper.x) == (SHIFT, SHIFT)


def test_wires_that_cross_after_every_step_fail(monkeypatch):
    found = floor()
    one = Row("diff")
    one.x = one.y = 0
    one.my = 1
    one.name = "one"
    found.rows = [[one]]

    def plan():
        raise Crossing("the wires of a, b cross in channel 1 whatever their order", 1)

    monkeypatch.setattr(found, "plan_channels", plan)
    with pytest.raises(Crossing, match="cross in channel 1"):
        found.lay_out()
    assert one.x == SHIFTS * SHIFT


def test_spines_keep_the_kit_s_spacing_beside_wide_metal():
    assert floor().spine_space() == KIT.rules["met3_space"]
    assert Floor(load("sg13g2"), "test", [], ()).spine_space() == 240


def test_a_spine_without_room_near_its_terminals_fails(monkeypatch):
    monkeypatch.setattr(floor_module, "SPINE_STEPS", 1)
    found = floor()
    one = Row("diff")
    one.x = one.y = 0
    one.my = 1
    found.rows = [[one]]
    found.pads = [("p", Box(855, 0, 1145, 290), 0), ("p", Box(5855, 0, 6145, 290), 0)]
    wires = [[("a", 1, Box(855, 0, 1145, 100))], [("a", -1, Box(855, 0, 1145, 100))]]
    with pytest.raises(ValueError, match="no spine of a finds room within 50 nm of x 1000 nm"):
        found.plan_spines([{"a": {1}}, {"a": {-1}}], wires)
