import math

import numpy as np
import pytest

from jalquad import kit
from jalquad.analysis import poles, study

FREQUENCIES = np.logspace(5, 10, 201)


def test_bandwidth_of_a_single_pole_is_its_hand_value():
    # 3 dB below |H(1 MHz)| of 1 / (1 + j f / fp) lies at fp sqrt(1 + 2 (1 MHz / fp)^2)
    pole = 20e6
    hand = pole * math.sqrt(1 + 2 * (1e6 / pole) ** 2)
    assert poles.bandwidth(FREQUENCIES, 1 / (1 + 1j * FREQUENCIES / pole)) == pytest.approx(hand, rel=0.02)


def test_bandwidth_of_a_rising_response_exits_upward():
    # 3 dB above |H(1 MHz)| of 1 + j f / fz lies at fz sqrt(1 + 2 (1 MHz / fz)^2)
    zero = 20e6
    hand = zero * math.sqrt(1 + 2 * (1e6 / zero) ** 2)
    assert poles.bandwidth(FREQUENCIES, 1 + 1j * FREQUENCIES / zero) == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("step", [1.42, 1 / 1.42], ids=["up", "down"])
def test_bandwidth_exits_at_a_step_just_past_3_dB(step):
    index = int(np.searchsorted(FREQUENCIES, 1e8))
    found = poles.bandwidth(FREQUENCIES, np.where(FREQUENCIES >= 1e8, step, 1.0))
    assert FREQUENCIES[index - 1] < found <= FREQUENCIES[index]


@pytest.mark.parametrize("step", [1.0, 1.41, 1 / 1.41], ids=["flat", "up", "down"])
def test_bandwidth_of_a_response_that_stays_within_3_dB_is_the_last_frequency(step):
    assert poles.bandwidth(FREQUENCIES, np.where(FREQUENCIES >= 1e8, step, 1.0)) == FREQUENCIES[-1]


@pytest.mark.parametrize("frequencies", [np.logspace(6.1, 10, 50), np.logspace(4, 5.9, 50), np.array([1e6])],
                         ids=["above", "below", "one_point"])
def test_bandwidth_fails_for_a_sweep_without_1_MHz(frequencies):
    with pytest.raises(study.StudyError, match="does not hold 1 MHz"):
        poles.bandwidth(frequencies, np.ones(len(frequencies)))


def test_bandwidth_fails_for_a_gain_that_is_not_a_number():
    gains = np.ones(len(FREQUENCIES))
    gains[int(np.searchsorted(FREQUENCIES, 1e7))] = np.nan
    with pytest.raises(study.StudyError):
        poles.bandwidth(FREQUENCIES, gains)


def extracted(tmp_path, text):
    path = tmp_path / "mul4q.spice"
    path.write_text(".subckt mul4q ix iy iout iref vdd vss\n" + text + ".ends\n")
    return path


def test_wiring_reads_capacitors_in_the_studys_names(tmp_path):
    path = extracted(tmp_path, "X0 gp gp s s sky130_fd_pr__pfet_01v8_lvt w=7.8 l=2.8\nCw0 b iout 1.2e-14\nCw1 feed vdd 3e-16\n")
    found = poles.wiring(path)
    assert found == [("b", "iout", pytest.approx(1.2e-14)), ("pr", "vdd", pytest.approx(3e-16))]
    assert poles.node_wiring(found, ["b", "pr", "x"]) == {"b": pytest.approx(1.2e-14), "pr": pytest.approx(3e-16), "x": 0}


def test_node_wiring_sums_both_ends():
    found = poles.node_wiring([("b", "iout", 2e-15), ("x", "b", 1e-15)], ["b", "iout"])
    assert found == {"b": pytest.approx(3e-15), "iout": pytest.approx(2e-15)}


@pytest.mark.parametrize("text, message", [
    ("Cw0 b iout\n", "line 2"), ("Cw0 b iout ten\n", "line 2"), ("Cw0 b iout -1e-15\n", "line 2"),
    ("Cw0 b iout nan\n", "line 2"), ("X0 gp gp s s sky130_fd_pr__pfet_01v8_lvt w=7.8 l=2.8\n", "no capacitors"),
], ids=["no_value", "word", "negative", "nan", "none"])
def test_wiring_refuses_what_it_cannot_read(tmp_path, text, message):
    with pytest.raises(study.StudyError, match=message):
        poles.wiring(extracted(tmp_path, text))


def test_wiring_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(study.StudyError, match="is missing"):
        poles.wiring(tmp_path / "absent.spice")


def test_poles_refuse_wiring_to_a_net_the_study_lacks(tmp_path):
    with pytest.raises(study.StudyError, match="nowhere"):
        poles.node_poles(kit.load("sky130"), study.table(), tmp_path, capacitors=[("b", "nowhere", 1e-15)])
