import numpy as np
import pytest

from jalquad.analysis import hand, model


def test_loop_against_a_hand_value():
    # (4) at Iin = IB = 10 uA: 100/160 + 10 + 5 uA
    assert model.loop_io(10e-6, 10e-6) == pytest.approx(15.625e-6, rel=1e-12)


def test_loop_off_beyond_its_limits():
    found = model.loop_io([-50e-6, -40e-6, 40e-6, 50e-6], 10e-6)
    assert found == pytest.approx([0.0, 0.0, 40e-6, 50e-6], abs=1e-15)


def test_half_scale_loop():
    assert model.loop_io(-5e-6, 10e-6, scale=0.5) == pytest.approx(model.loop_io(-10e-6, 10e-6) / 2, rel=1e-12)


def test_model_against_sympy_at_one_point():
    assert model.loop_io(10e-6, 10e-6, mismatch=0.2) == pytest.approx(hand.solve_k_mismatch(10e-6, 10e-6, 0.2), rel=1e-9)
    assert model.gain_ratio(10e-6, 10e-6, 10e-6, 0.2) == pytest.approx(hand.exact_gain(10e-6, 10e-6, 10e-6, 0.2), rel=1e-9)


def test_product_without_mismatch():
    assert model.multiplier_iout(10e-6, 10e-6, 10e-6) == pytest.approx(1.25e-6, rel=1e-9)
    for x, y in ((10e-6, 10e-6), (10e-6, -10e-6), (-10e-6, 10e-6), (-10e-6, -10e-6)):
        assert model.gain_ratio(x, y, 10e-6) == pytest.approx(1.0, abs=1e-9)


def test_mismatch_sign_turns_the_gain_round():
    assert model.gain_ratio(10e-6, 10e-6, 10e-6, 0.2) == pytest.approx(model.gain_ratio(-10e-6, -10e-6, 10e-6, -0.2), rel=1e-9)
    assert model.gain_ratio(10e-6, 10e-6, 10e-6, 0.2) > 1 > model.gain_ratio(-10e-6, -10e-6, 10e-6, 0.2)


def test_residual_sign_and_scale():
    assert model.residual_percent([41e-6, 39e-6], [40e-6, 40e-6]) == pytest.approx([2.5, -2.5])


@pytest.mark.parametrize("arguments", [
    {"iin": 0.0, "ib": 0.0}, {"iin": 0.0, "ib": -1e-6}, {"iin": 0.0, "ib": float("nan")},
    {"iin": 0.0, "ib": 1e-5, "mismatch": 1.0}, {"iin": 0.0, "ib": 1e-5, "scale": 0.0},
])
def test_loop_refuses_unusable_values(arguments):
    with pytest.raises(ValueError):
        model.loop_io(**arguments)


def test_gain_needs_both_inputs():
    with pytest.raises(ValueError):
        model.gain_ratio(0.0, 10e-6, 10e-6)
