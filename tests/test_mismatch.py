import re
from pathlib import Path

from types import SimpleNamespace

import pytest

from jalquad.analysis import mismatch, study


def device(name, polarity="nmos", area=1e-12):
    return SimpleNamespace(name=name, unit=SimpleNamespace(polarity=polarity, area=area))


SLOPES = {"nmos": 5e-9, "pmos": 1e-8}


def sensitivities(first, second):
    # sigma 2.5 mV and 10 mV; offsets 1.0 uA and 0.75 uA; gain slopes 12 and 4 per volt at each point
    base = {first: 4e-4, second: 7.5e-5}
    return [base] + [{first: 4e-4 + 1.5e-5, second: 7.5e-5 + 5e-6}] * 4


def test_shares_of_two_instances_in_one_group_add_as_a_root_sum_of_squares():
    instances = [device("ml1n1", "nmos", 4e-12), device("ml1p1", "pmos", 1e-12)]
    offset, gain = mismatch.shares(sensitivities("ml1n1", "ml1p1"), instances, SLOPES)
    assert offset == {"L1": pytest.approx(1.25e-6)}
    assert gain == {"L1": pytest.approx([0.05] * 4)}


def test_total_of_two_groups_is_their_root_sum_of_squares():
    instances = [device("ml1n1", "nmos", 4e-12), device("ml2p1", "pmos", 1e-12)]
    offset, gain = mismatch.shares(sensitivities("ml1n1", "ml2p1"), instances, SLOPES)
    assert offset == {"L1": pytest.approx(1.0e-6), "L2": pytest.approx(0.75e-6)}
    assert gain == {"L1": pytest.approx([0.03] * 4), "L2": pytest.approx([0.04] * 4)}
    assert mismatch.total(offset) == pytest.approx(1.25e-6)


@pytest.mark.parametrize("name, group", [("mcxn1", "conveyors"), ("mcas1", "path B cascode and replica"),
                                         ("mrsk1", "path B cascode and replica"), ("mref1", "bias sink")])
def test_group_of_follows_the_prefix(name, group):
    assert mismatch.group_of(name) == group


def test_group_of_fails_for_an_unknown_instance():
    with pytest.raises(study.StudyError, match="mzz1 belongs to no group"):
        mismatch.group_of("mzz1")


def logs_of(stray=None):
    """A stand-in for ngspice.run_all: each settling deck reaches Iout of 1 uA with every node at 1 V, and each
    sensitivity deck leaves its log, Iout of 1 uA and 0.1 uA more for each instance's step, the sweep's first point on
    the settled solution except for stray, and its nodesets."""
    def run_all(kit, decks, root, workers):
        found = {}
        for name, deck in decks.items():
            if 'echo "settled' in deck:
                nodes = re.findall(r'echo "node(\d+) =', deck)
                found[name] = {"settled": [1e-6], **{f"node{number}": [1.0] for number in nodes}}
                continue
            assert ".nodeset v(xdut.s2)=1\n" in deck
            folder = Path(root) / name
            folder.mkdir(parents=True)
            names = re.findall(r'echo "held_(\w+) =', deck)
            lines = [f"base = {(3e-6 if stray == 'the op' else 1e-6):g}"]
            for one in names:
                held = 1e-6 + (2e-6 if one == stray else 0.0)
                lines += [f"held_{one} = {held:g}", f"sens_{one} = {held + 1e-7:g}"]
            (folder / "run.log").write_text("\n".join(lines) + "\n")
        return found
    return run_all


def test_sensitivities_take_each_step_against_its_sweeps_first_point(tmp_path, monkeypatch):
    from jalquad import kit
    monkeypatch.setattr(mismatch.ngspice, "run_all", logs_of())
    sg13g2 = kit.load("sg13g2")
    found, instances = mismatch.sensitivities(sg13g2, study.table("sg13g2"), tmp_path, corners=[sg13g2.corner("tt")])
    assert len(found["tt"]) == 5
    assert all(value == pytest.approx(1e-4) for point in found["tt"] for value in point.values())
    assert set(found["tt"][0]) == {one.name for one in instances}
    assert len(list((tmp_path / "sens").iterdir())) == 5 * -(-len(instances) // mismatch.CHUNK)


@pytest.mark.parametrize("stray", ["mcxn1", "the op"])
def test_a_step_that_settles_in_another_solution_is_no_sensitivity(tmp_path, monkeypatch, stray):
    from jalquad import kit
    monkeypatch.setattr(mismatch.ngspice, "run_all", logs_of(stray=stray))
    sg13g2 = kit.load("sg13g2")
    with pytest.raises(study.StudyError, match=f"settled away from the solution that the inputs reach from zero for {stray}"):
        mismatch.sensitivities(sg13g2, study.table("sg13g2"), tmp_path, corners=[sg13g2.corner("tt")])
