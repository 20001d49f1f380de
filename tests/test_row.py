import pytest

from jalquad.kit import load
from jalquad.prim.row import FingerRow

KIT = load("sky130")


def row(**changes):
    arguments = dict(polarity="nmos", w=0.42e-6, l=1.8e-6, columns=("vdd", "s1", "vdd", "s2", "vdd"), drains=("vdd",), gate="vdd",
                     body="s", title="loops") | changes
    return FingerRow(KIT, **arguments)


def test_each_finger_takes_its_drain_from_either_side():
    assert row().fingers() == [("vdd", "s1"), ("vdd", "s1"), ("vdd", "s2"), ("vdd", "s2")]
    nodes = [element.nodes for element in row().elements()]
    assert nodes[1] == ("vdd", "vdd", "s1", "s") and len(nodes) == 4


def test_a_finger_between_two_drains_is_a_dummy():
    assert row(columns=("vdd", "vdd", "s1", "vdd")).fingers()[0] == ("vdd", "vdd")


def test_pins_are_the_nets_once_each():
    assert row().pins == ("vdd", "s1", "s2", "s")


def test_every_pin_is_labelled_and_the_body_leaves_on_its_own_strip():
    drawing = row().drawing
    assert set(drawing.pins) == {"vdd", "s1", "s2", "s"}
    assert {terminal.role for terminal in drawing.terminals} == {"vdd", "s1", "s2", "s"}
    assert "pocket" in drawing.regions


def test_a_body_among_the_sources_is_tied_by_the_tap():
    pmos = row(polarity="pmos", w=3.02e-6, columns=("iout", "s1", "iout"), drains=("iout",), gate="gp", body="s1")
    assert sorted(terminal.role for terminal in pmos.drawing.terminals) == ["gp", "iout", "iout", "s1"]
    assert any(layer == "nwell" for layer, _ in pmos.drawing.flat())


@pytest.mark.parametrize("changes, message", [
    ({"columns": ("vdd", "s1", "s2", "vdd")}, "between s1 and s2 has no drain"),
    ({"columns": ("vdd",)}, "2 to 65 nets"),
    ({"drains": ()}, "names no drain"),
    ({"body": "vdd"}, "body vdd is a drain net"),
    ({"gate": "s1"}, "gate s1 is a source net"),
    ({"columns": ("b", "vdd", "b"), "body": "s"}, "net b would join the body's own strip"),
    ({"polarity": "nokit"}, "polarity"),
    ({"w": 0.3e-6}, "w"),
], ids=["no_drain", "one_column", "no_drains", "body_drain", "gate_source", "net_b", "polarity", "narrow"])
def test_bad_rows_are_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        row(**changes)


def test_a_long_substrate_tie_on_sg13g2_has_a_contact_within_6_um_of_every_point():
    row = FingerRow(load("sg13g2"), "nmos", w=0.375e-6, l=0.9e-6, columns=("vdd", "s1", "vdd", "s2") * 5 + ("vdd",),
                    drains=("vdd",), gate="vdd", body="vss", title="loops")
    shapes = list(row.drawing.flat())
    (tap,) = [box for layer, box in shapes if layer == "tap" and not any(other.overlaps(box) for name, other in shapes if name == "poly")]
    contacts = sorted(box.cx for layer, box in shapes if layer == "licon" and tap.contains(box))
    assert contacts and contacts[0] - tap.x0 <= 6000 and tap.x1 - contacts[-1] <= 6000
    assert all(b - a <= 12000 for a, b in zip(contacts, contacts[1:]))
