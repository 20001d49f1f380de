import numpy as np
import pytest

from jalquad.analysis import distortion, study

SWEEP = np.arange(-210, 211) * 0.05e-6


def test_harmonic_distortion_of_a_linear_transfer_is_near_zero():
    assert distortion.harmonic_distortion(SWEEP, 0.5 * SWEEP + 1e-6, 10e-6) < 1e-9


def test_harmonic_distortion_of_a_second_order_term_is_its_hand_value():
    # y = x + a x^2 at x = A sin gives a A^2 / 2 at twice the frequency against A, so THD = 100 a A / 2 %
    square = 1e4
    found = distortion.harmonic_distortion(SWEEP, SWEEP + square * SWEEP ** 2, 10e-6)
    assert found == pytest.approx(100 * square * 10e-6 / 2, rel=1e-4)


def test_harmonic_distortion_fails_for_a_curve_short_of_the_amplitude():
    with pytest.raises(study.StudyError, match="does not span the amplitude"):
        distortion.harmonic_distortion(SWEEP, SWEEP, 10.6e-6)


@pytest.mark.parametrize("inputs", [SWEEP[SWEEP > -5.01e-6], SWEEP[SWEEP < 5.01e-6]],
                         ids=["low_end_short", "high_end_short"])
def test_harmonic_distortion_fails_for_a_curve_short_of_the_amplitude_on_one_side(inputs):
    with pytest.raises(study.StudyError):
        distortion.harmonic_distortion(inputs, inputs + 1e4 * inputs ** 2, 10e-6)


def test_harmonic_distortion_fails_for_a_flat_transfer():
    with pytest.raises(study.StudyError, match="no fundamental"):
        distortion.harmonic_distortion(SWEEP, np.full(len(SWEEP), 2e-6), 10e-6)


def test_harmonic_distortion_fails_for_an_even_transfer():
    with pytest.raises(study.StudyError, match="no fundamental"):
        distortion.harmonic_distortion(SWEEP, SWEEP ** 2, 10e-6)
