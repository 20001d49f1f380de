import math
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from jalquad import kit
from jalquad.analysis import ngspice, sizing

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
KIT = kit.load("sky130")
TT = KIT.corner("tt")
LEVELS = np.round(np.arange(0.0, 1.2001, 0.02), 4)
FREQUENCIES = np.logspace(5, 10, 201)
SWEEP = np.arange(-210, 211) * 0.05e-6


def divider(*control):
    return "\n".join(["divider", "V1 in 0 1", "R1 in out 1k", "R2 out 0 3k", ".control", *control, ".endc", ".end"]) + "\n"


def stand_in(tmp_path, monkeypatch, script):
    tools = tmp_path / "tools"
    tools.mkdir()
    shutil.copy(CASES / script, tools / "ngspice")
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")


def device(name, polarity="nmos", area=1e-12):
    return SimpleNamespace(name=name, unit=SimpleNamespace(polarity=polarity, area=area))


def test_run_reads_plain_and_padded_figures(tmp_path):
    # meas pads its figure as 'half                =  6.666667e-01'
    found = ngspice.run(KIT, divider("op", "let vout = v(out)", 'echo "vout = $&vout"', "dc V1 0 1 0.1",
                                     "meas dc half when v(out)=0.5"), tmp_path / "run")
    assert found == {"vout": [pytest.approx(0.75)], "half": [pytest.approx(2 / 3, rel=1e-6)]}
    assert "Compatibility modes selected: hs a" in (tmp_path / "run" / "run.log").read_text()


def test_run_gathers_a_repeated_name_into_a_list(tmp_path):
    found = ngspice.run(KIT, divider("op", 'echo "vout = $&v(out)"', "alter R2 1k", "op", 'echo "vout = $&v(out)"'),
                        tmp_path / "run")
    assert found["vout"] == pytest.approx([0.75, 0.5])


def test_run_fails_on_a_nonzero_exit(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="exited 3"):
        ngspice.run(KIT, divider("op", 'echo "vout = $&v(out)"', "quit 3"), tmp_path / "run")


def test_run_fails_when_ngspice_crashes(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "ngspice_crash")
    with pytest.raises(ngspice.SimulationError, match="exited -11"):
        ngspice.run(KIT, divider("op"), tmp_path / "run")


def test_run_fails_on_an_error_line(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="reported 'Error: argument out of range for divide'"):
        ngspice.run(KIT, divider("op", "let zero = 0", "let broken = 1/zero"), tmp_path / "run")


@pytest.mark.parametrize("text", ["1.2.3", "volts"])
def test_run_fails_on_a_figure_that_is_no_number(tmp_path, text):
    with pytest.raises(ngspice.SimulationError, match="is no number"):
        ngspice.run(KIT, divider("op", f'echo "vout = {text}"'), tmp_path / "run")


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_run_fails_on_a_figure_that_is_not_finite(tmp_path, text):
    with pytest.raises(ngspice.SimulationError, match=f"vout = {text}"):
        ngspice.run(KIT, divider("op", f'echo "vout = {text}"'), tmp_path / "run")


def test_run_fails_without_ngspice_on_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="ngspice is not on PATH"):
        ngspice.run(KIT, divider("op"), tmp_path / "run")


def test_run_empties_its_folder_first(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stale.txt").write_text("vout = 9\n")
    ngspice.run(KIT, divider("op"), folder)
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "run.log", "run.sp"]


def test_run_all_runs_each_deck_in_its_own_folder(tmp_path):
    decks = {"high": divider("op", 'echo "vout = $&v(out)"'),
             "low": divider("alter R2 1k", "op", 'echo "vout = $&v(out)"')}
    found = ngspice.run_all(KIT, decks, tmp_path, workers=2)
    assert found == {"high": {"vout": [pytest.approx(0.75)]}, "low": {"vout": [pytest.approx(0.5)]}}
    assert (tmp_path / "high" / "run.log").is_file() and (tmp_path / "low" / "run.log").is_file()


def test_run_all_fails_when_one_run_fails(tmp_path):
    decks = {"good": divider("op"), "bad": divider("op", "quit 3")}
    with pytest.raises(ngspice.SimulationError, match="exited 3"):
        ngspice.run_all(KIT, decks, tmp_path, workers=2)


def test_expect_gives_one_value_or_a_list():
    found = {"iout": [1e-6], "idd": [2e-5, 3e-5]}
    assert ngspice.expect(found, "iout") == 1e-6
    assert ngspice.expect(found, "idd", 2) == [2e-5, 3e-5]


@pytest.mark.parametrize("name, count", [("idd", 3), ("idd", 1), ("vgp", 1)], ids=["too_few", "too_many", "missing"])
def test_expect_fails_on_another_count(name, count):
    with pytest.raises(ngspice.SimulationError, match=f"values of {name}, not {count}"):
        ngspice.expect({"idd": [2e-5, 3e-5]}, name, count)


@pytest.mark.parametrize("corner", KIT.corners, ids=lambda corner: corner.name)
def test_header_names_the_corners_process(corner):
    assert ngspice.header(KIT, corner) == [f".lib {KIT.models} {corner.process}", f".temp {corner.temp:g}"]
    assert f".lib {corner.process}\n" in KIT.models.read_text()


@pytest.mark.parametrize("corner", KIT.corners, ids=lambda corner: corner.name)
def test_mismatch_header_names_the_mm_section_and_the_seed(corner):
    lines = ngspice.header(KIT, corner, mismatch=True, seed=7)
    assert lines == [f".lib {KIT.models} {corner.process}_mm", f".temp {corner.temp:g}", ".option seed=7"]
    assert f".lib {corner.process}_mm\n" in KIT.models.read_text()


def test_mismatch_header_without_a_seed_fails():
    with pytest.raises(ValueError, match="needs a seed"):
        ngspice.header(KIT, TT, mismatch=True)


def flat_currents():
    return np.full(len(LEVELS), 5e-6)


def at_level(level):
    return int(np.argmin(np.abs(LEVELS - level)))


def test_window_stops_just_past_the_tolerance_on_each_side():
    currents = flat_currents()
    currents[at_level(0.08)] -= 0.2501e-6
    currents[at_level(0.92)] += 0.2501e-6
    assert sizing.window(LEVELS, currents, 0.30, 0.25e-6) == (pytest.approx(0.10), pytest.approx(0.90))


@pytest.mark.parametrize("inside, outside, expected", [(0.08, 0.06, (0.08, 1.2)), (0.92, 0.94, (0.0, 0.92))],
                         ids=["low", "high"])
def test_window_takes_a_level_just_inside_the_tolerance(inside, outside, expected):
    currents = flat_currents()
    currents[at_level(inside)] += 0.2499e-6
    currents[at_level(outside)] += 1e-6
    assert sizing.window(LEVELS, currents, 0.30, 0.25e-6) == (pytest.approx(expected[0]), pytest.approx(expected[1]))


def test_window_of_a_flat_sweep_is_the_whole_sweep():
    assert sizing.window(LEVELS, flat_currents(), 0.30, 0.25e-6) == (0.0, pytest.approx(1.2))


@pytest.mark.parametrize("level", [0.31, 1.5])
def test_window_fails_for_a_level_not_in_the_sweep(level):
    with pytest.raises(sizing.StudyError, match="does not hold the level"):
        sizing.window(LEVELS, flat_currents(), level, 0.25e-6)


def test_window_fails_for_more_currents_than_levels():
    with pytest.raises(sizing.StudyError):
        sizing.window(LEVELS, np.append(flat_currents(), 9e-6), 0.30, 0.25e-6)


def test_bandwidth_of_a_single_pole_is_its_hand_value():
    # 3 dB below |H(1 MHz)| of 1 / (1 + j f / fp) lies at fp sqrt(1 + 2 (1 MHz / fp)^2)
    pole = 20e6
    hand = pole * math.sqrt(1 + 2 * (1e6 / pole) ** 2)
    assert sizing.bandwidth(FREQUENCIES, 1 / (1 + 1j * FREQUENCIES / pole)) == pytest.approx(hand, rel=0.02)


def test_bandwidth_of_a_rising_response_exits_upward():
    # 3 dB above |H(1 MHz)| of 1 + j f / fz lies at fz sqrt(1 + 2 (1 MHz / fz)^2)
    zero = 20e6
    hand = zero * math.sqrt(1 + 2 * (1e6 / zero) ** 2)
    assert sizing.bandwidth(FREQUENCIES, 1 + 1j * FREQUENCIES / zero) == pytest.approx(hand, rel=0.02)


@pytest.mark.parametrize("step", [1.42, 1 / 1.42], ids=["up", "down"])
def test_bandwidth_exits_at_a_step_just_past_3_dB(step):
    index = int(np.searchsorted(FREQUENCIES, 1e8))
    found = sizing.bandwidth(FREQUENCIES, np.where(FREQUENCIES >= 1e8, step, 1.0))
    assert FREQUENCIES[index - 1] < found <= FREQUENCIES[index]


@pytest.mark.parametrize("step", [1.0, 1.41, 1 / 1.41], ids=["flat", "up", "down"])
def test_bandwidth_of_a_response_that_stays_within_3_dB_is_the_last_frequency(step):
    assert sizing.bandwidth(FREQUENCIES, np.where(FREQUENCIES >= 1e8, step, 1.0)) == FREQUENCIES[-1]


@pytest.mark.parametrize("frequencies", [np.logspace(6.1, 10, 50), np.logspace(4, 5.9, 50), np.array([1e6])],
                         ids=["above", "below", "one_point"])
def test_bandwidth_fails_for_a_sweep_without_1_MHz(frequencies):
    with pytest.raises(sizing.StudyError, match="does not hold 1 MHz"):
        sizing.bandwidth(frequencies, np.ones(len(frequencies)))


def test_bandwidth_fails_for_a_gain_that_is_not_a_number():
    gains = np.ones(len(FREQUENCIES))
    gains[int(np.searchsorted(FREQUENCIES, 1e7))] = np.nan
    with pytest.raises(sizing.StudyError):
        sizing.bandwidth(FREQUENCIES, gains)


@pytest.mark.parametrize("values, where, expected", [
    ([1.0, 2.0], ["a", "b"], (2.0, "b")), ([2.0, 1.0], ["a", "b"], (2.0, "a")),
    ([-3.0, -1.0], ["a", "b"], (-1.0, "b")), ([-1.0, -3.0], ["a", "b"], (-1.0, "a"))],
    ids=["rising", "falling", "negative_rising", "negative_falling"])
def test_worst_picks_the_greatest_in_either_order(values, where, expected):
    assert sizing.worst(values, where) == expected


@pytest.mark.parametrize("values, where", [([], []), ([1.0, 2.0], ["a"]), ([1.0], ["a", "b"])],
                         ids=["empty", "more_values", "more_places"])
def test_worst_fails_for_empty_or_mismatched_inputs(values, where):
    with pytest.raises(sizing.StudyError):
        sizing.worst(values, where)


def outputs(gain, offset=0.2e-6):
    return [offset] + [offset + gain * x * y / (8 * sizing.IB) for x, y in sizing.POINTS]


def test_gain_ratios_of_the_ideal_product_are_one():
    assert sizing.gain_ratios(outputs(1.0)) == pytest.approx([1.0] * 4, rel=1e-12)


def test_gain_ratios_of_a_doubled_product_are_two():
    assert sizing.gain_ratios(outputs(2.0)) == pytest.approx([2.0] * 4, rel=1e-12)


@pytest.mark.parametrize("count", [4, 6])
def test_gain_ratios_fail_for_a_wrong_count(count):
    with pytest.raises(sizing.StudyError, match=f"{count} currents, not 5"):
        sizing.gain_ratios((outputs(1.0) * 2)[:count])


def test_harmonic_distortion_of_a_linear_transfer_is_near_zero():
    assert sizing.harmonic_distortion(SWEEP, 0.5 * SWEEP + 1e-6, 10e-6) < 1e-9


def test_harmonic_distortion_of_a_second_order_term_is_its_hand_value():
    # y = x + a x^2 at x = A sin gives a A^2 / 2 at twice the frequency against A, so THD = 100 a A / 2 %
    square = 1e4
    found = sizing.harmonic_distortion(SWEEP, SWEEP + square * SWEEP ** 2, 10e-6)
    assert found == pytest.approx(100 * square * 10e-6 / 2, rel=1e-4)


def test_harmonic_distortion_fails_for_a_curve_short_of_the_amplitude():
    with pytest.raises(sizing.StudyError, match="does not span the amplitude"):
        sizing.harmonic_distortion(SWEEP, SWEEP, 10.6e-6)


@pytest.mark.parametrize("inputs", [SWEEP[SWEEP > -5.01e-6], SWEEP[SWEEP < 5.01e-6]],
                         ids=["low_end_short", "high_end_short"])
def test_harmonic_distortion_fails_for_a_curve_short_of_the_amplitude_on_one_side(inputs):
    with pytest.raises(sizing.StudyError):
        sizing.harmonic_distortion(inputs, inputs + 1e4 * inputs ** 2, 10e-6)


def test_harmonic_distortion_fails_for_a_flat_transfer():
    with pytest.raises(sizing.StudyError, match="no fundamental"):
        sizing.harmonic_distortion(SWEEP, np.full(len(SWEEP), 2e-6), 10e-6)


def test_harmonic_distortion_fails_for_an_even_transfer():
    with pytest.raises(sizing.StudyError, match="no fundamental"):
        sizing.harmonic_distortion(SWEEP, SWEEP ** 2, 10e-6)


def test_read_columns_reads_a_table_and_skips_blank_lines():
    found = sizing.read_columns(CASES / "columns" / "table.txt", 3)
    assert found.tolist() == [[0.4, 1e-6, 1e-5], [0.5, 3e-6, 3e-5], [0.6, 5e-6, 5e-5]]


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "is missing"), ("garbled.txt", "line 2 is not 3 numbers"), ("short.txt", "line 2 holds 2 numbers, not 3"),
    ("long.txt", "line 2 holds 4 numbers, not 3"), ("empty.txt", "holds no rows"), ("blank.txt", "holds no rows")],
    ids=["missing", "garbled", "short", "long", "empty", "blank"])
def test_read_columns_fails(name, message):
    with pytest.raises(sizing.StudyError, match=message):
        sizing.read_columns(CASES / "columns" / name, 3)


@pytest.mark.parametrize("name", ["nan.txt", "inf.txt"], ids=["nan", "inf"])
def test_read_columns_fails_for_a_value_that_is_not_finite(name):
    with pytest.raises(sizing.StudyError):
        sizing.read_columns(CASES / "columns" / name, 3)


TABLE = np.array([[0.4, 1e-6, 10e-6], [0.5, 3e-6, 30e-6], [0.6, 5e-6, 50e-6]])


def test_at_current_interpolates_between_rows():
    gate, efficiency = sizing.at_current(TABLE, 2e-6)
    assert gate == pytest.approx(0.45) and efficiency == pytest.approx(20e-6 / 2e-6)


def test_at_current_takes_a_pmos_gate_by_its_magnitude():
    gate, efficiency = sizing.at_current(TABLE * [-1, 1, 1], 4e-6)
    assert gate == pytest.approx(0.55) and efficiency == pytest.approx(40e-6 / 4e-6)


@pytest.mark.parametrize("current, expected", [(1.001e-6, 0.4), (4.999e-6, 0.6)], ids=["low", "high"])
def test_at_current_just_inside_the_table(current, expected):
    assert sizing.at_current(TABLE, current)[0] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("current", [0.999e-6, 5.001e-6], ids=["below", "above"])
def test_at_current_fails_outside_the_table(current):
    with pytest.raises(sizing.StudyError, match="does not reach"):
        sizing.at_current(TABLE, current)


def test_at_current_fails_for_a_falling_table():
    falling = np.array([[0.9, 40e-6, 300e-6], [0.7, 10e-6, 120e-6], [0.5, 1e-6, 20e-6], [0.3, 0.01e-6, 0.3e-6]])
    with pytest.raises(sizing.StudyError):
        sizing.at_current(falling, 5e-6)


def marked(*marks):
    return "Circuit: mul4q\n" + "".join(f"point = {mark}\niout = {mark}.5e-06\n" for mark in marks)


def test_split_points_gives_the_text_after_each_mark():
    parts = sizing.split_points(marked(0, 1), 2)
    assert [part.strip() for part in parts] == ["iout = 0.5e-06", "iout = 1.5e-06"]


@pytest.mark.parametrize("log, count", [(marked(1, 0), 2), (marked(1), 2), (marked(0, 1), 3), (marked(0, 1), 1),
                                        (marked(0, 0), 2), ("Circuit: mul4q\n", 1)],
                         ids=["out_of_order", "missing", "too_few", "too_many", "repeated", "none"])
def test_split_points_fails_for_marks_out_of_order_or_missing(log, count):
    with pytest.raises(sizing.StudyError, match="the run marked points"):
        sizing.split_points(log, count)


PROBES = ("@m.xdut.xml1n1.msky130_fd_pr__nfet_01v8_lvt[id] = 5.0e-06\n"
          "@m.xdut.xml1n1.msky130_fd_pr__nfet_01v8_lvt[vds] = 4.5e-01\n"
          "@m.xdut.xml1p1.msky130_fd_pr__pfet_01v8_lvt[id] = -5.0e-06\n"
          "@m.xdut.xml1p1.msky130_fd_pr__pfet_01v8_lvt[vds] = -6.0e-01\n")


def test_probes_of_reads_each_devices_parameters():
    found = sizing.probes_of(PROBES, [device("ml1n1"), device("ml1p1", "pmos")], ("id", "vds"))
    assert found == {"ml1n1": {"id": 5e-6, "vds": 0.45}, "ml1p1": {"id": -5e-6, "vds": -0.6}}


@pytest.mark.parametrize("text, message", [
    (PROBES.replace("pfet_01v8_lvt[vds]", "pfet_01v8_lvt[gm]"), "no vds of ml1p1"),
    ("".join(PROBES.splitlines(keepends=True)[2:]), "no id, vds of ml1n1")],
    ids=["parameter", "device"])
def test_probes_of_fails_for_a_device_without_a_parameter(text, message):
    with pytest.raises(sizing.StudyError, match=message):
        sizing.probes_of(text, [device("ml1n1"), device("ml1p1", "pmos")], ("id", "vds"))


def test_probes_of_fails_for_a_value_that_is_no_number():
    with pytest.raises((sizing.StudyError, ValueError)):
        sizing.probes_of(PROBES.replace("4.5e-01", "4.5e-O1"), [device("ml1n1"), device("ml1p1", "pmos")], ("id", "vds"))


SLOPES = {"nmos": 5e-9, "pmos": 1e-8}


def sensitivities(first, second):
    # sigma 2.5 mV and 10 mV; offsets 1.0 uA and 0.75 uA; gain slopes 12 and 4 per volt at each point
    base = {first: 4e-4, second: 7.5e-5}
    return [base] + [{first: 4e-4 + 1.5e-5, second: 7.5e-5 + 5e-6}] * 4


def test_shares_of_two_instances_in_one_group_add_as_a_root_sum_of_squares():
    instances = [device("ml1n1", "nmos", 4e-12), device("ml1p1", "pmos", 1e-12)]
    offset, gain = sizing.shares(sensitivities("ml1n1", "ml1p1"), instances, SLOPES)
    assert offset == {"L1": pytest.approx(1.25e-6)}
    assert gain == {"L1": pytest.approx([0.05] * 4)}


def test_total_of_two_groups_is_their_root_sum_of_squares():
    instances = [device("ml1n1", "nmos", 4e-12), device("ml2p1", "pmos", 1e-12)]
    offset, gain = sizing.shares(sensitivities("ml1n1", "ml2p1"), instances, SLOPES)
    assert offset == {"L1": pytest.approx(1.0e-6), "L2": pytest.approx(0.75e-6)}
    assert gain == {"L1": pytest.approx([0.03] * 4), "L2": pytest.approx([0.04] * 4)}
    assert sizing.total(offset) == pytest.approx(1.25e-6)


@pytest.mark.parametrize("name, group", [("mcxn1", "conveyors"), ("mcas1", "path B cascode and replica"),
                                         ("mrsk1", "path B cascode and replica"), ("mref1", "bias sink")])
def test_group_of_follows_the_prefix(name, group):
    assert sizing.group_of(name) == group


def test_group_of_fails_for_an_unknown_instance():
    with pytest.raises(sizing.StudyError, match="mzz1 belongs to no group"):
        sizing.group_of("mzz1")


def models_kit(root):
    return SimpleNamespace(pdk_root=root, devices=KIT.devices)


def test_mismatch_slopes_read_the_kits_parameters_in_volt_metres():
    found = sizing.mismatch_slopes(models_kit(CASES / "pdk"))
    assert found == {"nmos": pytest.approx(5.456e-9), "pmos": pytest.approx(1.089e-8)}


MODELS = "libs.tech/combined/continuous/models_global.spice"


@pytest.mark.parametrize("old, new, message", [
    ("pfet_01v8_lvt =", "pfet_01v8 =", "gives no sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"),
    ("5.456e-03", "5.456e-O3", "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = '5.456e-O3' is no number")],
    ids=["missing", "garbled"])
def test_mismatch_slopes_fail_for_a_missing_or_garbled_parameter(tmp_path, old, new, message):
    (tmp_path / MODELS).parent.mkdir(parents=True)
    (tmp_path / MODELS).write_text((CASES / "pdk" / MODELS).read_text().replace(old, new))
    with pytest.raises(sizing.StudyError, match=message):
        sizing.mismatch_slopes(models_kit(tmp_path))


def test_mismatch_slopes_fail_without_the_models(tmp_path):
    with pytest.raises(sizing.StudyError, match="are missing"):
        sizing.mismatch_slopes(models_kit(tmp_path))


def test_resistance_ratios_of_a_hand_curve():
    currents = np.linspace(-20e-6, 20e-6, 41)
    # a slope of 1 kohm at zero current, 1.2 kohm at +20 uA and 0.8 kohm at -20 uA
    voltages = 1000 * currents + 1e7 * currents ** 2 / 2
    low, high = sizing.resistance_ratios(currents, voltages)
    assert (low, high) == (pytest.approx(0.8, abs=0.01), pytest.approx(1.2, abs=0.01))


@pytest.mark.parametrize("currents", [np.linspace(0, 20e-6, 21), np.linspace(-20e-6, -1e-6, 20), np.array([-1e-6, 1e-6])],
                         ids=["no_negative", "no_positive", "two_points"])
def test_resistance_ratios_need_a_sweep_through_zero(currents):
    with pytest.raises(sizing.StudyError):
        sizing.resistance_ratios(currents, currents * 1000)


def test_resistance_ratios_need_a_positive_resistance():
    currents = np.linspace(-20e-6, 20e-6, 41)
    with pytest.raises(sizing.StudyError):
        sizing.resistance_ratios(currents, -1000 * currents)


def test_trim_factor_centres_the_extremes_on_the_rows_middle():
    factor = sizing.trim_factor({"tt": [0.81, 1.0], "ss": [1.21, 1.1]})
    assert factor == pytest.approx((0.96 / (0.81 * 1.21)) ** 0.25)

    # equal room to each limit in proportion: 0.81 f^2 / 0.8 = 1.2 / (1.21 f^2)
    assert 0.81 * factor ** 2 / 0.8 == pytest.approx(1.2 / (1.21 * factor ** 2))


@pytest.mark.parametrize("gains", [{}, {"tt": []}, {"tt": [1.0, -0.1]}], ids=["empty", "no_values", "negative"])
def test_trim_factor_refuses_gains_it_cannot_centre(gains):
    with pytest.raises(sizing.StudyError):
        sizing.trim_factor(gains)


@pytest.mark.parametrize("first, second", [(0.30, 0.10), (0.10, 0.30)], ids=["less_second", "less_first"])
def test_margins_pick_the_least_in_both_orders(first, second):
    point = {"msink1": {"vds": first + 0.1, "vdsat": 0.1}, "msink2": {"vds": second + 0.1, "vdsat": 0.1},
             "mbout1": {"vds": -0.3, "vdsat": 0.35}}
    found = sizing.margins([point])
    assert found["bias sink at gp"] == pytest.approx(min(first, second))
    assert found["path B output leg"] == pytest.approx(-0.05)


def test_scaled_keeps_the_ratio_and_grows_the_area():
    design = sizing.table()
    bigger = sizing.scaled(design, path=4, copies=16)
    for key, factor in (("path_b", 4), ("copy_p", 16), ("copy_n", 16)):
        _, width, length = design[key]
        _, new_width, new_length = bigger[key]
        assert new_width / new_length == pytest.approx(width / length)
        assert new_width * new_length == pytest.approx(factor * width * length)
    assert bigger["loop_p"] == design["loop_p"]


def extracted(tmp_path, text):
    path = tmp_path / "mul4q.spice"
    path.write_text(".subckt mul4q ix iy iout iref vdd vss\n" + text + ".ends\n")
    return path


def test_wiring_reads_capacitors_in_the_studys_names(tmp_path):
    path = extracted(tmp_path, "X0 gp gp s s sky130_fd_pr__pfet_01v8_lvt w=7.8 l=2.8\nCw0 b iout 1.2e-14\nCw1 feed vdd 3e-16\n")
    found = sizing.wiring(path)
    assert found == [("b", "iout", pytest.approx(1.2e-14)), ("pr", "vdd", pytest.approx(3e-16))]
    assert sizing.node_wiring(found, ["b", "pr", "x"]) == {"b": pytest.approx(1.2e-14), "pr": pytest.approx(3e-16), "x": 0}


def test_node_wiring_sums_both_ends():
    found = sizing.node_wiring([("b", "iout", 2e-15), ("x", "b", 1e-15)], ["b", "iout"])
    assert found == {"b": pytest.approx(3e-15), "iout": pytest.approx(2e-15)}


@pytest.mark.parametrize("text, message", [
    ("Cw0 b iout\n", "line 2"), ("Cw0 b iout ten\n", "line 2"), ("Cw0 b iout -1e-15\n", "line 2"),
    ("Cw0 b iout nan\n", "line 2"), ("X0 gp gp s s sky130_fd_pr__pfet_01v8_lvt w=7.8 l=2.8\n", "no capacitors"),
], ids=["no_value", "word", "negative", "nan", "none"])
def test_wiring_refuses_what_it_cannot_read(tmp_path, text, message):
    with pytest.raises(sizing.StudyError, match=message):
        sizing.wiring(extracted(tmp_path, text))


def test_wiring_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(sizing.StudyError, match="is missing"):
        sizing.wiring(tmp_path / "absent.spice")


def test_poles_refuse_wiring_to_a_net_the_study_lacks(tmp_path):
    with pytest.raises(sizing.StudyError, match="nowhere"):
        sizing.node_poles(kit.load("sky130"), sizing.table(), tmp_path, capacitors=[("b", "nowhere", 1e-15)])
