import copy
import json
import math
import pickle
import types
from pathlib import Path

import numpy as np
import pytest

from jalquad import kit
from jalquad.analysis import distortion, ngspice, study
from jalquad.blocks import sizes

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


# --- the signed spectrum -------------------------------------------------------------------------------------------

AMPLITUDE = distortion.AMPLITUDE
# the sine's own sample points, at which the transfer's interpolation is exact
EXACT = np.unique(np.concatenate([[-AMPLITUDE, AMPLITUDE], distortion.sine_samples(AMPLITUDE)]))


def test_harmonic_distortion_of_a_third_order_term_is_its_hand_value():
    # x + c x^3 at x = A sin: sin^3 = (3 sin - sin 3) / 4, so the fundamental is A + 3 c A^3 / 4 and the third c A^3 / 4
    cube = 1e8
    found = distortion.harmonic_distortion(EXACT, EXACT + cube * EXACT ** 3, AMPLITUDE)
    hand = cube * AMPLITUDE ** 3 / 4 / (AMPLITUDE + 3 * cube * AMPLITUDE ** 3 / 4)
    assert found == pytest.approx(100 * hand, rel=1e-9)


@pytest.mark.parametrize("gain", [1.0, -1.0])
@pytest.mark.parametrize("term", [1e4, -1e4])
def test_signed_second_harmonic_has_the_sign_of_the_term_over_the_gain(gain, term):
    ratios = distortion.harmonics(EXACT, gain * EXACT + term * EXACT ** 2, AMPLITUDE)
    # g x + h x^2: the second harmonic is h A^2 / 2 against g A
    assert distortion.signed_harmonic(ratios, 2) == pytest.approx(100 * term * AMPLITUDE / (2 * gain), rel=1e-9)


@pytest.mark.parametrize("term", [1e8, -1e8])
def test_signed_third_harmonic_has_the_sign_of_the_term(term):
    ratios = distortion.harmonics(EXACT, EXACT + term * EXACT ** 3, AMPLITUDE)
    hand = term * AMPLITUDE ** 3 / 4 / (AMPLITUDE + 3 * term * AMPLITUDE ** 3 / 4)
    assert distortion.signed_harmonic(ratios, 3) == pytest.approx(100 * hand, rel=1e-9)


def test_rest_of_a_spectrum_is_what_the_model_leaves():
    both = distortion.harmonics(EXACT, EXACT + 1e4 * EXACT ** 2 + 1e8 * EXACT ** 3, AMPLITUDE)
    square = distortion.harmonics(EXACT, EXACT + 1e4 * EXACT ** 2, AMPLITUDE)
    assert distortion.rest_distortion(both, both) == pytest.approx(0, abs=1e-12)
    # what the square term leaves is the third harmonic, a little changed by the cube's share of the fundamental
    assert distortion.rest_distortion(both, square) == pytest.approx(abs(distortion.signed_harmonic(both, 3)), rel=0.05)


def test_harmonic_distortion_fails_for_inputs_that_do_not_rise():
    with pytest.raises(study.StudyError, match="do not rise"):
        distortion.harmonic_distortion(SWEEP[::-1], SWEEP[::-1], 10e-6)


# --- delta from the operating point --------------------------------------------------------------------------------

CASES = Path(__file__).resolve().parent / "cases" / "distortion"
ROOT = Path(__file__).resolve().parents[1]


def zero_input():
    """L1 and the bias pair at zero input, four units a side of 2.5 uA each: gm of 20 uS a NMOS unit and 25 uS a PMOS
    unit give K = (4 gm)^2 / (4 x 10 uA) = 160 uA/V^2 for the NMOS side and 250 uA/V^2 for the PMOS side."""
    return json.loads((CASES / "l1_zero_input.json").read_text())


def corner_point(devices):
    return {"devices": [devices] + [copy.deepcopy(devices) for _ in study.POINTS]}


def swapped(devices):
    """The same point with the NMOS and PMOS units' gm exchanged."""
    found = copy.deepcopy(devices)
    for index in range(1, 5):
        found[f"ml1n{index}"]["gm"], found[f"ml1p{index}"]["gm"] = devices[f"ml1p{index}"]["gm"], devices[f"ml1n{index}"]["gm"]
    return found


@pytest.mark.parametrize("kn, kp, sign", [(160e-6, 250e-6, 1), (250e-6, 160e-6, -1)], ids=["pmos_stronger", "nmos_stronger"])
def test_delta_follows_thirty(kn, kp, sign):
    k, delta = distortion.k_delta(kn, kp)
    # (30): KPMOS = K (1 + delta / 2), KNMOS = K (1 - delta / 2), so K is their mean and delta their difference over K
    assert k == pytest.approx(205e-6)
    assert delta == pytest.approx(sign * 90 / 205)
    assert k * (1 - delta / 2) == pytest.approx(kn) and k * (1 + delta / 2) == pytest.approx(kp)


@pytest.mark.parametrize("order, kn, kp", [("as_is", 160e-6, 250e-6), ("swapped", 250e-6, 160e-6)])
def test_loop_mismatch_reads_l1_at_zero_input(order, kn, kp):
    devices = zero_input() if order == "as_is" else swapped(zero_input())
    found = distortion.loop_mismatch(corner_point(devices), 4)
    assert found["kn"] == pytest.approx(kn) and found["kp"] == pytest.approx(kp)
    assert found["delta"] == pytest.approx(2 * (kp - kn) / (kp + kn))
    # gm/ID over the side: 80 uS or 100 uS over 10 uA
    assert (found["gm_id_n"], found["gm_id_p"]) == pytest.approx((8.0, 10.0) if order == "as_is" else (10.0, 8.0))


def test_loop_mismatch_takes_the_size_of_a_pmos_current_whatever_its_sign():
    devices = zero_input()
    for index in range(1, 5):
        devices[f"ml1p{index}"]["id"] = -2.5e-6
    assert distortion.loop_mismatch(corner_point(devices), 4)["kp"] == pytest.approx(250e-6)


def drop(name):
    def change(devices):
        del devices[name]
    return change


def set_figure(name, parameter, value):
    def change(devices):
        devices[name][parameter] = value
    return change


def add_unit(devices):
    devices["ml1n5"] = dict(devices["ml1n1"])


@pytest.mark.parametrize("change, message", [
    (drop("ml1p3"), "no ml1p3"),
    (drop("ml1n1"), "no ml1n1"),
    (set_figure("ml1n2", "id", 0.0), "gives ml1n2 no current"),
    (set_figure("ml1p4", "id", 0), "gives ml1p4 no current"),
    (set_figure("ml1p1", "gm", 0.0), "gm of ml1p1"),
    (set_figure("ml1n3", "gm", -2e-5), "gm of ml1n3"),
    (set_figure("ml1n3", "gm", math.nan), "gm of ml1n3"),
    (set_figure("ml1p2", "id", math.inf), "id of ml1p2"),
    (set_figure("ml1p2", "id", "2.5e-6"), "id of ml1p2"),
    (lambda devices: devices["ml1n4"].pop("gm"), "gm of ml1n4 as None"),
    (add_unit, "ml1n5, beyond the design's 4 units"),
], ids=["missing_pmos", "missing_nmos", "zero_nmos_current", "zero_pmos_current", "zero_gm", "negative_gm", "nan_gm",
        "infinite_current", "text_current", "no_gm", "extra_unit"])
def test_garbled_operating_point_raises(change, message):
    devices = zero_input()
    change(devices)
    with pytest.raises(study.StudyError, match=message):
        distortion.loop_mismatch(corner_point(devices), 4)


@pytest.mark.parametrize("point", [{}, {"devices": []}, {"devices": None}, {"devices": [["ml1n1"]]}],
                         ids=["no_devices", "no_points", "none", "not_a_table"])
def test_operating_point_without_devices_raises(point):
    with pytest.raises(study.StudyError):
        distortion.loop_mismatch(point, 4)


@pytest.mark.parametrize("kn, kp", [(0.0, 1e-4), (1e-4, -1e-4), (math.nan, 1e-4), (1e-4, math.inf)])
def test_k_delta_refuses_a_k_that_is_no_positive_number(kn, kp):
    with pytest.raises(study.StudyError):
        distortion.k_delta(kn, kp)


# --- (31) in the design's structure --------------------------------------------------------------------------------

IB = study.IB


def test_cut_off_without_mismatch_is_the_limit_of_ten():
    assert distortion.cut_off(IB, 0.0, 1) == pytest.approx((-4 * IB, 4 * IB))
    assert distortion.cut_off(IB, 0.0, 0.5) == pytest.approx((-2 * IB, 2 * IB))
    assert distortion.loop_current(-4 * IB, IB, 0.0, 1) == (0.0, True)
    assert distortion.loop_current(4 * IB, IB, 0.0, 1) == (4 * IB, True)
    assert distortion.loop_current(0.0, IB, 0.0, 1) == (pytest.approx(IB), False)


def test_cut_off_with_mismatch_is_where_the_pmos_current_of_thirty_one_ends():
    low, high = distortion.cut_off(IB, 0.2, 1)
    assert -4 * IB < low and high > 4 * IB
    current, cut = distortion.loop_current(low * (1 - 1e-6), IB, 0.2, 1)
    assert not cut and current == pytest.approx(0, abs=1e-6 * IB)
    assert distortion.loop_current(low * (1 + 1e-3), IB, 0.2, 1) == (0.0, True)


@pytest.mark.parametrize("a, s", [(1.0, 0.95), (0.5, 0.7071 * 0.984)])
def test_transfer_without_mismatch_is_the_product(a, s):
    inputs, outputs, clipped = distortion.mismatch_transfer(0.0, a, s)
    # Iout = s^2 Ix Iy / (8 a IB), exactly linear in Ix at a DC Iy
    assert clipped == 0
    assert outputs - outputs[np.argmin(abs(inputs))] == pytest.approx(s ** 2 * inputs * 10e-6 / (8 * a * IB), abs=1e-15)


@pytest.mark.parametrize("delta, a, s", [(0.01, 1.0, 0.95), (-0.01, 0.5, 0.7071 * 0.984)])
def test_second_harmonic_of_thirty_one_is_the_hand_value_of_thirty_two(delta, a, s):
    # (32), with Io on the PMOS as hand.py derives it: each loop at scale a carries -delta Iin^3 / (128 a^2 IB^2). L2 at a
    # with -s (X + Y), and L3 and L4 at a / 2 with -s X / 2 and -s Y / 2 taken twice out of iout, leave
    # 3 delta s^3 X Y (X + Y) / (128 a^2 IB^2). At X = A sin and Y DC its X^2 Y part gives a second harmonic of
    # 3 delta s^3 Y A^2 / (256 a^2 IB^2), against the fundamental s^2 Y A / (8 a IB): HD2 = 3 delta s A / (32 a IB).
    # (32)'s square term -delta Iin^2 / (16 IB) leaves only X Y, linear in X here.
    hand = 100 * 3 * delta * s * AMPLITUDE / (32 * a * IB)
    inputs, outputs, _ = distortion.mismatch_transfer(delta, a, s)
    ratios = distortion.harmonics(inputs, outputs, AMPLITUDE)
    assert distortion.signed_harmonic(ratios, 2) == pytest.approx(hand, rel=0.01)
    assert distortion.hd2_first_order(delta, a, s) == pytest.approx(hand)


def test_thd_limits_are_the_rows_of_the_signoff_configuration():
    assert distortion.thd_limits(kit.load("sky130"), ROOT / "signoff") == (3.0, 1.0)


def test_thd_limits_fail_without_a_configuration(tmp_path):
    with pytest.raises(study.StudyError, match="no signoff configuration"):
        distortion.thd_limits(kit.load("sky130"), tmp_path)


# --- the study's entry points --------------------------------------------------------------------------------------

CORNERS = ("tt", "ff_cold")
TWO_CORNERS = types.SimpleNamespace(name="sky130", corners=[types.SimpleNamespace(name=name) for name in CORNERS])
DESIGN = sizes.MUL4Q["sky130"]


def fake_transfers(calls, failing=()):
    """A stand-in for the cell's DC transfer: Iout = g Ix + h Ix^2 at every corner, g = 1/8 and h = 0.01 / A, so the
    static HD2 is h A / (2 g) = 4 %, and 2 % with the loop NMOS bodies on their sources, where h = 0.005 / A."""
    def transfer(kit, design, root, workers=2, folder="thd"):
        calls.append(folder)
        if folder in failing:
            raise ngspice.SimulationError(f"ngspice exited 1 in {root}/{folder}/tt")
        square = (0.005 if design.get("loop_body") == "source" else 0.01) / AMPLITUDE
        return {corner.name: (SWEEP, SWEEP / 8 + square * SWEEP ** 2) for corner in kit.corners}
    return transfer


@pytest.fixture
def signoff_here(monkeypatch):
    monkeypatch.setattr(distortion, "SIGNOFF", ROOT / "signoff")
    monkeypatch.setattr(distortion, "SCALES", (0.25, 1.0))


def test_distortion_data_and_section(monkeypatch, tmp_path, signoff_here):
    calls = []
    monkeypatch.setattr(distortion, "static_transfer", fake_transfers(calls, failing=("a0.5",)))
    op = {"tt": corner_point(zero_input()), "ff_cold": corner_point(swapped(zero_input()))}
    data = distortion.distortion_data(TWO_CORNERS, DESIGN, tmp_path, 2, op)
    assert pickle.loads(pickle.dumps(data)) == data
    assert sorted(calls) == ["a0.5", "body", "static"]

    assert data["mismatch"]["tt"]["delta"] == pytest.approx(90 / 205)
    assert data["mismatch"]["ff_cold"]["delta"] == pytest.approx(-90 / 205)
    assert distortion.signed_harmonic(data["static"]["tt"], 2) == pytest.approx(4.0, rel=1e-3)
    assert distortion.signed_harmonic(data["body"]["tt"], 2) == pytest.approx(2.0, rel=1e-3)
    # (31)'s HD2 has delta's sign, and about 3 delta s A / (32 a IB) of it
    assert distortion.signed_harmonic(data["model"]["tt"]["ratios"], 2) > 0
    assert distortion.signed_harmonic(data["model"]["ff_cold"]["ratios"], 2) < 0
    # at a = 0.25, L2 reaches 4 times its bias, past the PMOS's cut-off at delta = +0.44
    found = [(one["a"], round(one["l2_peak"], 6), one["clipped"] > 0) for one in data["scales"]]
    assert found == [(0.25, 4.0, True), (1.0, 2.0, False)]
    assert data["variants"][1.0]["is_design"] and data["variants"][1.0]["thd"]["tt"] == pytest.approx(4.0, rel=1e-3)
    # the copies' trim fingers: 2 L / (4 / r - 4) at L 0.5 um and r = 0.7071 x 0.984
    assert data["variants"][0.5]["error"].endswith("at a copy ratio of 0.695786 its copies' trim fingers are 0.572 um long")
    assert "thd" not in data["variants"][0.5]

    lines = distortion.distortion_section(data, list(CORNERS))
    text = "\n".join(lines)
    assert lines[0] == "## Distortion"
    assert "| tt | 160 | 250 | +0.439 | 8.00 | 10.00 |" in text
    assert "| ff_cold | 250 | 160 | -0.439 | 10.00 | 8.00 |" in text
    assert "At ff_cold the HD2 of (31) has the opposite sign to the static HD2" in text
    assert "| a = 1 (loop_units 4, input_scale 1, trim 0.95, the design) | 4.00 | tt | misses | misses |" in text
    assert "| a = 0.5 (loop_units 2, input_scale 0.7071, trim 0.984) | none | none | not simulated | not simulated |" in text
    assert "At a = 0.25 a loop device is past its cut-off" in text
    assert "the static HD2 moves by -2.00 to -2.00 %, so the body effect of the shared p-well gives +2.00 to +2.00 %" in text


def test_distortion_data_refuses_a_missing_corner_before_simulating(monkeypatch, tmp_path, signoff_here):
    calls = []
    monkeypatch.setattr(distortion, "static_transfer", fake_transfers(calls))
    with pytest.raises(study.StudyError, match="no ff_cold"):
        distortion.distortion_data(TWO_CORNERS, DESIGN, tmp_path, 2, {"tt": corner_point(zero_input())})
    assert calls == []


def test_distortion_data_refuses_a_garbled_corner_before_simulating(monkeypatch, tmp_path, signoff_here):
    calls = []
    monkeypatch.setattr(distortion, "static_transfer", fake_transfers(calls))
    garbled = zero_input()
    garbled["ml1p2"]["id"] = 0.0
    op = {"tt": corner_point(zero_input()), "ff_cold": corner_point(garbled)}
    with pytest.raises(study.StudyError, match="ml1p2 no current"):
        distortion.distortion_data(TWO_CORNERS, DESIGN, tmp_path, 2, op)
    assert calls == []


def test_a_substrate_body_is_named_in_place_of_the_shared_p_well(monkeypatch, tmp_path, signoff_here):
    monkeypatch.setattr(distortion, "static_transfer", fake_transfers([], failing=("a0.5",)))
    op = {"tt": corner_point(zero_input()), "ff_cold": corner_point(swapped(zero_input()))}
    on_sg13g2 = types.SimpleNamespace(name="sg13g2", corners=TWO_CORNERS.corners)
    data = distortion.distortion_data(on_sg13g2, dict(DESIGN, loop_body="substrate"), tmp_path, 2, op)
    text = "\n".join(distortion.distortion_section(data, list(CORNERS)))
    assert "the body effect of the substrate gives +2.00 to +2.00 %" in text
    assert "on its own source instead of the substrate" in text and "p-well" not in text
