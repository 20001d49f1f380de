import pytest

from jalquad.analysis import saturation


@pytest.mark.parametrize("first, second", [(0.30, 0.10), (0.10, 0.30)], ids=["less_second", "less_first"])
def test_margins_pick_the_least_in_both_orders(first, second):
    point = {"msink1": {"vds": first + 0.1, "vdsat": 0.1}, "msink2": {"vds": second + 0.1, "vdsat": 0.1},
             "mbout1": {"vds": -0.3, "vdsat": 0.35}}
    found = saturation.margins([point])
    assert found["bias sink at gp"] == pytest.approx(min(first, second))
    assert found["path B output leg"] == pytest.approx(-0.05)
