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
