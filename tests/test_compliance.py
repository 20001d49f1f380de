import numpy as np
import pytest

from jalquad.analysis import compliance, study

LEVELS = np.round(np.arange(0.0, 1.2001, 0.02), 4)


def flat_currents():
    return np.full(len(LEVELS), 5e-6)


def at_level(level):
    return int(np.argmin(np.abs(LEVELS - level)))


def test_window_stops_just_past_the_tolerance_on_each_side():
    currents = flat_currents()
    currents[at_level(0.08)] -= 0.2501e-6
    currents[at_level(0.92)] += 0.2501e-6
    assert compliance.window(LEVELS, currents, 0.30, 0.25e-6) == (pytest.approx(0.10), pytest.approx(0.90))


@pytest.mark.parametrize("inside, outside, expected", [(0.08, 0.06, (0.08, 1.2)), (0.92, 0.94, (0.0, 0.92))],
                         ids=["low", "high"])
def test_window_takes_a_level_just_inside_the_tolerance(inside, outside, expected):
    currents = flat_currents()
    currents[at_level(inside)] += 0.2499e-6
    currents[at_level(outside)] += 1e-6
    assert compliance.window(LEVELS, currents, 0.30, 0.25e-6) == (pytest.approx(expected[0]), pytest.approx(expected[1]))


def test_window_of_a_flat_sweep_is_the_whole_sweep():
    assert compliance.window(LEVELS, flat_currents(), 0.30, 0.25e-6) == (0.0, pytest.approx(1.2))


@pytest.mark.parametrize("level", [0.31, 1.5])
def test_window_fails_for_a_level_not_in_the_sweep(level):
    with pytest.raises(study.StudyError, match="does not hold the level"):
        compliance.window(LEVELS, flat_currents(), level, 0.25e-6)


def test_window_fails_for_more_currents_than_levels():
    with pytest.raises(study.StudyError):
        compliance.window(LEVELS, np.append(flat_currents(), 9e-6), 0.30, 0.25e-6)


class Sweeps(Exception):
    pass


@pytest.mark.parametrize("name, top", [("sky130", "1.2"), ("sg13g2", "2.4")])
def test_the_sweep_reaches_four_times_the_kits_level(monkeypatch, tmp_path, name, top):
    from jalquad import kit
    from jalquad.analysis import ngspice

    def run_all(kit, decks, root, workers):
        raise Sweeps([line for line in decks["tt"].splitlines() if line.startswith("dc Vout")])
    monkeypatch.setattr(ngspice, "run_all", run_all)
    with pytest.raises(Sweeps) as found:
        compliance.compliance(kit.load(name), study.table(name), tmp_path)
    assert found.value.args[0] == [f"dc Vout 0 {top} 0.02"] * 2
