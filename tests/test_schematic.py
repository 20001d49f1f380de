import re

import pytest

from jalquad import kit
from jalquad.analysis import schematic
from jalquad.blocks import sizes


@pytest.fixture(scope="module")
def sky130():
    return kit.load("sky130")


def design(**changes):
    return dict(sizes.MUL4Q["sky130"], **changes)


def lines_of(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def test_every_instance_is_its_own_line_without_m(sky130):
    text, instances = schematic.multiplier(sky130, design())
    assert text.splitlines()[0] == ".subckt mul4q ix iy iout iref vdd vss"
    assert not re.search(r"\bm\s*=", text)
    assert len(lines_of(text)) == len(instances) == len({one.name for one in instances})


def test_one_current_source_sets_the_pair(sky130):
    _, instances = schematic.multiplier(sky130, design())
    into_gp = [one for one in instances if one.drain == "gp" or one.source == "gp"]
    assert {one.name.rstrip("0123456789") for one in into_gp} == {"mpairp", "msink", "msinktrim"}
    assert all(one.gate == "iref" for one in into_gp if one.name.startswith("msink"))
    assert not any("gn" in (one.drain, one.gate, one.source, one.body) for one in instances)
    pair = [one for one in instances if one.name.startswith("mpairn")]
    assert all(one.drain == one.gate == "vdd" for one in pair)


def test_unit_counts_follow_the_loop_table(sky130):
    _, instances = schematic.multiplier(sky130, design(pair_units=4, loop_units=2, conveyor_units=2))
    count = lambda prefix: sum(one.name.startswith(prefix) for one in instances)
    assert (count("mpairn"), count("ml1n"), count("ml2p"), count("ml3n"), count("ml4p"), count("mcxn")) == (4, 2, 2, 1, 1, 2)
    assert count("mbout") == 2 * count("mbin")


def test_a_full_loop_needs_an_even_unit_count(sky130):
    with pytest.raises(ValueError, match="no half"):
        schematic.multiplier(sky130, design(loop_units=3))


def test_copy_legs_carry_the_input_scale_and_trim(sky130):
    _, instances = schematic.multiplier(sky130, design(input_scale=0.5, trim=0.9))
    _, unit, length = sizes.MUL4Q["sky130"]["copy_p"]

    # W / L of each drain against the study's diode of two unit fingers: 0.45 in the leg to L2, 0.225 to L3
    total = lambda prefixes: sum(one.unit.w / one.unit.l for one in instances if one.name.startswith(prefixes))
    diode = 2 * unit / length
    assert total(("mdxp", "mtxp")) == pytest.approx(diode)
    assert total("mkxp") == pytest.approx(0.45 * diode) and total("mhxp") == pytest.approx(0.225 * diode)
    widths = [one.unit.w for one in instances if one.name.startswith(("mdxp", "mtxp", "mkxp", "mhxp"))]
    assert widths == pytest.approx([2 * unit * 0.45 / 4] * len(widths))


def test_probes_put_one_source_in_each_gate(sky130):
    text, instances = schematic.multiplier(sky130, design(), probes=True)
    sources = [line for line in text.splitlines() if line.startswith("Vg_")]
    assert len(sources) == len(instances)
    first = instances[0]
    assert f"Vg_{first.name} {first.gate} g_{first.name} 0" in sources


def test_path_b_inputs(sky130):
    diode, _ = schematic.multiplier(sky130, design(path_b_input="diode"))
    tracking, _ = schematic.multiplier(sky130, design(path_b_input="tracking"))
    assert " vc " not in diode and "Xmbin1 b b vss vss" in diode
    assert "Xmbin1 x b vss vss" in tracking and "Xmrep1 vc vc iout vss" in tracking
