import math

import pytest
import sympy as sp
from scipy.optimize import brentq

from jalquad.analysis import hand

POINT = {hand.IB: 10e-6, hand.K: 100e-6, hand.Iin: 10e-6}


def same(derived, printed):
    return sp.simplify(derived - printed) == 0


def test_squaring_law_is_four():
    law, _ = hand.squaring_law()
    assert same(law, hand.PRINTED["4"])


def test_multiplier_is_nine_with_both_loop_tables():
    assert same(hand.multiplier("paper"), hand.PRINTED["9"])
    assert same(hand.multiplier("design"), hand.PRINTED["9"])


def test_half_scale_loop_carries_half_the_current_of_a_full_loop_at_twice_its_input():
    half = hand.scaled_law(sp.Rational(1, 2)).subs(hand.Iin, -hand.Ix / 2)
    full = hand.scaled_law(1).subs(hand.Iin, -hand.Ix)
    assert same(half, full / 2)


def test_input_limit_is_ten_from_both_routes():
    limit = hand.input_limit()
    _, valid = hand.squaring_law()
    assert limit == valid
    bound = hand.PRINTED["10"]
    assert limit == sp.And(hand.Iin >= -bound, hand.Iin <= bound)


def test_input_resistance_is_thirteen():
    assert same(hand.input_resistance(), hand.PRINTED["13"])
    assert float(hand.input_resistance().subs(POINT)) == pytest.approx(7905.69, rel=1e-5)


def test_printed_twelve_falls_where_the_node_rises():
    printed = float(sp.diff(hand.PRINTED["12"], hand.Iin).subs(POINT))
    derived = float(sp.diff(hand.node_voltage(), hand.Iin).subs(POINT))
    assert derived == pytest.approx(7905.69, rel=1e-5)
    assert printed == pytest.approx(-derived)


def test_k_mismatch_law_drops_the_square_term_of_thirty_two():
    at = {hand.Iin: 10e-6, hand.IB: 10e-6, hand.delta: 0.2}
    derived = float(hand.k_mismatch_law(True).subs(at))
    printed = float(hand.PRINTED["32"].subs(at))
    exact = hand.solve_k_mismatch(10e-6, 10e-6, 0.2)
    assert derived == pytest.approx(15.859375e-6, rel=1e-9)
    assert printed == pytest.approx(15.734375e-6, rel=1e-9)
    assert exact == pytest.approx(derived, rel=1e-4)
    assert abs(exact - printed) > 100 * abs(exact - derived)


def test_thirty_one_as_printed_turns_the_odd_terms_round():
    design = sp.expand(hand.k_mismatch_law(True) - hand.scaled_law(1))
    printed_devices = sp.expand(hand.k_mismatch_law(False) - hand.scaled_law(1))
    assert same(design, -printed_devices)
    assert same(design, hand.delta * (hand.Iin / 8 - hand.Iin**3 / (128 * hand.IB**2)))


@pytest.mark.parametrize("x, y, exact, printed", [
    (10e-6, 10e-6, 1.078, 0.725),
    (10e-6, -10e-6, 0.998, 0.800),
    (-10e-6, -10e-6, 0.928, 0.875),
])
def test_gain_from_thirty_one_against_thirty_three(x, y, exact, printed):
    assert hand.exact_gain(x, y, 10e-6, 0.2) == pytest.approx(exact, abs=5e-4)
    assert hand.printed_gain(x, y, 10e-6, 0.2) == pytest.approx(printed, abs=5e-4)


def test_first_order_gain_of_the_design():
    assert same(hand.gain_first_order("design", True), 1 + 3 * hand.delta * (hand.Ix + hand.Iy) / (16 * hand.IB))
    assert same(hand.gain_first_order("paper", True), 1 - 3 * hand.delta * (hand.Ix + hand.Iy) / (16 * hand.IB))


def test_threshold_sensitivity_is_twice_eighteen_at_zero():
    at = {hand.IB: 10e-6, hand.K: 100e-6, hand.Iin: 0}
    derived = float(hand.threshold_sensitivity().subs(at))
    printed = float(hand.printed_threshold_sensitivity().subs(at))
    assert derived == pytest.approx(math.sqrt(100e-6 * 10e-6))
    assert printed == pytest.approx(derived / 2)


def test_threshold_sensitivity_against_a_numeric_loop():
    k, ib, iin, shift = 100e-6, 10e-6, 10e-6, 1e-4

    def io(sigma):
        # the loop's voltage law solved for the PMOS overdrive, with the NMOS current Io - Iin
        total = 2 * math.sqrt(ib / k) + sigma
        overdrive = brentq(lambda v: v + math.sqrt(max(v * v - iin / k, 0.0)) - total, math.sqrt(iin / k), total)
        return k * overdrive ** 2

    numeric = (io(shift) - io(-shift)) / (2 * shift)
    derived = float(hand.threshold_sensitivity().subs({hand.IB: ib, hand.K: k, hand.Iin: iin}))
    assert numeric == pytest.approx(derived, rel=1e-4)


def test_offset_sensitivity_cancels_a_common_shift():
    gains = hand.design_offset_sensitivity()
    assert sp.simplify(sum(gains.values())) == 0
    for name in ("L1", "L2"):
        assert same(gains[name], sp.sqrt(hand.K * hand.IB))
    for name in ("L3", "L4"):
        assert same(gains[name], -sp.sqrt(hand.K * hand.IB))


def test_twenty_four_mixes_units():
    found = hand.e1_units()
    assert found == {"sqrt(K IB) sigma": "[current]", "1/2 sqrt(K/IB) sigma": "dimensionless"}


def test_figure_of_merit_of_the_paper_entry():
    assert hand.figure_of_merit(**hand.PAPER_ENTRY) == pytest.approx(18.648, abs=1e-3)
    assert hand.figure_of_merit(**(hand.PAPER_ENTRY | {"thd_pct": 1.0})) == pytest.approx(hand.PAPER_FOM, abs=5e-3)


@pytest.mark.parametrize("name, value", [
    ("bw_mhz", 0), ("power_uw", -1.0), ("thd_pct", float("nan")), ("input_range_ua", "20"), ("bias_ua", True),
    ("bias_ua", float("inf")),
])
def test_figure_of_merit_refuses_unusable_values(name, value):
    with pytest.raises(ValueError, match=name):
        hand.figure_of_merit(**(hand.PAPER_ENTRY | {name: value}))
