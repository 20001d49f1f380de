from types import SimpleNamespace

import pytest

from jalquad import kit
from jalquad.analysis import area, schematic, study


def instances(kit_name):
    return schematic.multiplier(kit.load(kit_name), study.table(kit_name))[1]


def unit(name, polarity, w, l):
    return SimpleNamespace(name=name, unit=schematic.Unit(polarity, w, l))


@pytest.mark.parametrize("kit_name, extension", [("sky130", 0.84e-6), ("sg13g2", 0.68e-6)])
def test_diffusion_takes_each_kits_source_and_drain_beyond_the_gate(kit_name, extension):
    found = area.area_estimate(kit.load(kit_name), [unit("mbin1", "nmos", 2e-6, 1e-6)])
    assert found["gate"] == pytest.approx(2e-12)
    assert found["diffusion"] == pytest.approx(2e-6 * (1e-6 + extension))
    assert found["count"] == 0


def test_sg13g2_wells_take_its_enclosure_on_every_side():
    found = area.area_estimate(kit.load("sg13g2"), [unit("ml1p1", "pmos", 2.25e-6, 0.9e-6)])
    assert found["wells"] == pytest.approx((2.25e-6 + 1.24e-6) * (0.9e-6 + 0.68e-6 + 1.24e-6))
    assert found["count"] == 1


def test_a_kit_without_diffusion_rules_is_refused():
    stranger = SimpleNamespace(name="nokit", rules={})
    with pytest.raises(study.StudyError, match="no diffusion rules for the area of nokit"):
        area.area_estimate(stranger, [unit("mbin1", "nmos", 2e-6, 1e-6)])


@pytest.mark.parametrize("kit_name, pocket", [("sky130", True), ("sg13g2", False)])
def test_area_section_names_the_isolated_p_well_only_where_the_loops_have_one(kit_name, pocket):
    lines = area.area_section(kit.load(kit_name), instances(kit_name), study.table(kit_name))
    assert ("the isolated p-well" in lines[2]) == pocket
    assert lines[2].startswith("An estimate from the devices alone")
