import numpy as np
import pytest

from jalquad.analysis import input_resistance, study


def test_resistance_ratios_of_a_hand_curve():
    currents = np.linspace(-20e-6, 20e-6, 41)
    # a slope of 1 kohm at zero current, 1.2 kohm at +20 uA and 0.8 kohm at -20 uA
    voltages = 1000 * currents + 1e7 * currents ** 2 / 2
    low, high = input_resistance.resistance_ratios(currents, voltages)
    assert (low, high) == (pytest.approx(0.8, abs=0.01), pytest.approx(1.2, abs=0.01))


@pytest.mark.parametrize("currents", [np.linspace(0, 20e-6, 21), np.linspace(-20e-6, -1e-6, 20), np.array([-1e-6, 1e-6])],
                         ids=["no_negative", "no_positive", "two_points"])
def test_resistance_ratios_need_a_sweep_through_zero(currents):
    with pytest.raises(study.StudyError):
        input_resistance.resistance_ratios(currents, currents * 1000)


def test_resistance_ratios_need_a_positive_resistance():
    currents = np.linspace(-20e-6, 20e-6, 41)
    with pytest.raises(study.StudyError):
        input_resistance.resistance_ratios(currents, -1000 * currents)
