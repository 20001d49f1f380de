import re

import pytest

from jalquad import build, kit
from jalquad.analysis import schematic
from jalquad.blocks import sizes
from jalquad.prim import Mos
from jalquad.prim.multimirror import MultiMirror
from test_multiplier import flat

SG13G2 = kit.load("sg13g2")


@pytest.fixture(scope="module")
def block():
    return build.multiplier(SG13G2)


def test_the_loops_nmos_bodies_are_the_substrate(block):
    _, nmos = block.loop_rows()
    assert {row.body for row in nmos} == {"vss"}
    assert all(line.split()[4] == "vss" for line in block.spice().splitlines() if " sg13_hv_nmos " in line and line.startswith("XM")
               and line.split()[2] == "vdd" and line.split()[1] == "vdd")


def test_the_block_holds_the_study_s_devices(block):
    found = flat(block.spice())
    study, _ = schematic.multiplier(SG13G2, sizes.MUL4Q["sg13g2"])
    expected = flat(re.sub(r"\bpr\b", "feed", study))

    # The block's copies are fingers on the kit's grid, where the study's carry the exact ratio in their widths.
    assert set(found) == set(expected)
    for key, ratio in expected.items():
        assert found[key] == pytest.approx(ratio, rel=5e-3), key


def test_the_study_s_schematic_gives_lengths_in_microns_on_sg13g2():
    text, _ = schematic.multiplier(SG13G2, sizes.MUL4Q["sg13g2"])
    assert re.search(r" sg13_hv_nmos w=[\d.]+u l=[\d.]+u$", text, re.M)


@pytest.mark.parametrize("fingers, count", [(1, 1), (2, 2)])
def test_a_copy_takes_its_trim_in_one_or_two_fingers(fingers, count):
    mirror = MultiMirror(SG13G2, "nmos", w=0.475e-6, l=2e-6, diode=2, legs=(2, 1), l_trim=9.5e-6,
                         trim_fingers=fingers)
    assert sum(element.name.startswith("XT") for element in mirror.elements()) == count


@pytest.mark.parametrize("fingers", [0, 3, True])
def test_a_trim_of_other_finger_counts_is_refused(fingers):
    with pytest.raises(ValueError, match="trim_fingers"):
        MultiMirror(SG13G2, "nmos", w=0.475e-6, l=2e-6, diode=2, legs=(2, 1), l_trim=9.5e-6, trim_fingers=fingers)


def test_a_device_may_be_as_wide_as_its_fingers_allow():
    assert Mos(SG13G2, "nmos", w=32e-6, l=0.5e-6, fingers=4).finger_width() == 8000
    with pytest.raises(ValueError, match="Mos.w = 32 µm is above its limit 30 µm"):
        Mos(SG13G2, "nmos", w=32e-6, l=0.5e-6, fingers=3)


@pytest.mark.parametrize("change, words", [
    (lambda plan: plan[:-1], "leaves out copyxn, copyyn"),
    (lambda plan: plan + [("copyyn",)], "or names one twice"),
    (lambda plan: plan + [("nokit",)], "names nokit beyond"),
], ids=["missing", "twice", "stranger"])
def test_a_floor_plan_must_name_every_instance_once(monkeypatch, change, words):
    monkeypatch.setitem(sizes.FLOOR, "sg13g2", tuple(change(list(sizes.FLOOR["sg13g2"]))))
    with pytest.raises(ValueError, match=words):
        build.multiplier(SG13G2)


def test_the_copies_at_ratio_1_take_no_trim_fingers(block):
    assert all(not copy.l_trim for copy in block.copies().values())


def test_the_nmos_copies_lie_in_two_rows(block):
    copy = block.copies()["copy_n"]
    assert copy.rows == 2 and copy.name.endswith("_r2") and copy.array().rows == 2
    assert block.copies()["copy_p"].rows == 1
