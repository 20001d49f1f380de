import pytest

from jalquad.blocks.floor import Floor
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
