import numpy as np
import pytest

from jalquad import kit
from jalquad.analysis import saturation, study


@pytest.mark.parametrize("first, second", [(0.30, 0.10), (0.10, 0.30)], ids=["less_second", "less_first"])
def test_margins_pick_the_least_in_both_orders(first, second):
    point = {"msink1": {"vds": first + 0.1, "vdsat": 0.1}, "msink2": {"vds": second + 0.1, "vdsat": 0.1},
             "mbout1": {"vds": -0.3, "vdsat": 0.35}}
    found = saturation.margins([point])
    assert found["bias sink at gp"] == pytest.approx(min(first, second))
    assert found["path B output leg"] == pytest.approx(-0.05)


SG13G2 = kit.load("sg13g2")
CORNERS = [corner.name for corner in SG13G2.corners]


def point(triode):
    devices = {"msink1": {"vds": 0.5, "vdsat": 0.2}, "mcxn1": {"vds": 0.3, "vdsat": 0.1}, "mbin1": {"vds": 0.4, "vdsat": 0.3}}
    if triode:
        devices["mcxn1"] = {"vds": 0.1, "vdsat": 0.15}
    return {"devices": [devices] * 5, "vgp": [0.4] * 5, "vs": [1.70] * 5}


def tables():
    vgs = np.linspace(0.0, 3.3, 331)
    ids = 1e-9 * np.exp(vgs / 0.1)
    table = np.column_stack([vgs, ids, np.gradient(ids, vgs)])
    return {f"{role}_{corner}": table for role in ("nmos", "pmos") for corner in CORNERS}


def test_headroom_names_the_least_entry_at_the_low_supply_and_the_body_effect():
    op = {corner: point(corner == "ss_cold") for corner in CORNERS}
    lines = saturation.headroom_section(SG13G2, op, tables(), study.table("sg13g2"), CORNERS)
    text = "\n".join(lines)
    assert ("At the low supply, VDD = 2.97 V at ss_hot, ss_cold and ff_hot_low, the least entry is conveyor NMOS at "
            "ss_cold, -50 mV. Conveyor NMOS is in triode at one of those corners.") in text
    assert "The pair's NMOS has its body on the substrate, and its source s sits at 1.700 V" in text


def test_headroom_without_triode_at_the_low_supply_says_so():
    op = {corner: point(False) for corner in CORNERS}
    text = "\n".join(saturation.headroom_section(SG13G2, op, tables(), study.table("sg13g2"), CORNERS))
    assert "the least entry is path B input at ss_hot, +100 mV. No group is in triode at those corners." in text


def test_a_pocket_body_takes_no_body_effect_sentence():
    sky130 = kit.load("sky130")
    op = {corner.name: point(False) for corner in sky130.corners}
    text = "\n".join(saturation.headroom_section(sky130, op, tables(), study.table("sky130"), [c.name for c in sky130.corners]))
    assert "body effect" not in text and "At the low supply, VDD = 1.71 V" in text
