import hashlib
import json
import shutil
from pathlib import Path

import pytest

from jalquad.analysis import candidates
from jalquad.analysis.study import StudyError
from jalquad.blocks import sizes

CASES = Path(__file__).parent / "cases" / "candidates"


def copy_of_spec(tmp_path):
    """The case's run folder with its logs under the names that signoff gives them, which the repository ignores."""
    shutil.copytree(CASES / "spec", tmp_path / "spec")
    for text in (tmp_path / "spec").glob("*/*/*.txt"):
        text.rename(text.with_suffix(".log"))
    return tmp_path / "spec"


def test_corner_rows_read_every_bench(tmp_path):
    rows = candidates.corner_rows(copy_of_spec(tmp_path), "tt")
    assert rows["gain"] == [1.05, 0.98, 0.98, 0.81]
    assert rows["thd"] == 2.73
    assert rows["bandwidth"] == 83.4
    assert rows["supply_current"] == 91.2
    assert rows["iout0"] == pytest.approx(0.02e-6)


def test_nominal_limits_are_the_locked_rows():
    assert candidates.nominal_limits() == {"gain": (0.8, 1.2), "thd": (None, 3.0), "bandwidth": (50, None),
                                           "supply_current": (None, 100)}


def test_a_configuration_without_a_nominal_row_fails(tmp_path):
    config = tmp_path / "partial.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "dc.gain_ratio"\nmin = 0.8\nmax = 1.2\n')
    with pytest.raises(StudyError, match="thd, bandwidth, supply_current"):
        candidates.nominal_limits(str(config))


@pytest.mark.parametrize("bench, text", [("thd", "thd_pct = 2.7e\n"), ("thd", "thd_pct = nan\n"), ("ac", "bw_x_neg_mhz = 83.4\n")])
def test_garbled_or_short_log_fails(tmp_path, bench, text):
    spec = copy_of_spec(tmp_path)
    (spec / bench / "tt" / "post.log").write_text(text)
    with pytest.raises(StudyError):
        candidates.corner_rows(spec, "tt")


def test_missing_run_fails(tmp_path):
    spec = copy_of_spec(tmp_path)
    (spec / "dc" / "tt" / "run.log").unlink()
    with pytest.raises(StudyError, match="missing"):
        candidates.corner_rows(spec, "tt")


def test_a_gain_ratio_too_few_fails(tmp_path):
    spec = copy_of_spec(tmp_path)
    log = spec / "dc" / "tt" / "run.log"
    log.write_text(log.read_text().replace("gain_ratio = 0.81\n", ""))
    with pytest.raises(StudyError, match="3 values of gain_ratio"):
        candidates.corner_rows(spec, "tt")


@pytest.mark.parametrize("name, value, expected", [
    ("bandwidth", 55.0, "met with margin"), ("bandwidth", 54.9, "met"), ("bandwidth", 49.9, "missed"),
    ("thd", 2.7, "met with margin"), ("thd", 2.71, "met"), ("thd", 3.01, "missed"),
    ("supply_current", 90.0, "met with margin"), ("supply_current", 100.1, "missed"),
    ("gain", 0.84, "met with margin"), ("gain", 0.839, "met"), ("gain", 1.161, "met"), ("gain", 1.201, "missed"),
    ("gain", 0.799, "missed"),
])
def test_status_at_each_limit_and_margin(name, value, expected):
    assert candidates.status(name, value) == expected


def test_worst_takes_the_figure_nearest_each_limit_in_either_order():
    low = {"gain": [0.85, 1.0, 1.0, 0.9], "thd": 1.0, "bandwidth": 80.0, "supply_current": 70.0}
    high = {"gain": [1.19, 1.0, 1.0, 1.0], "thd": 2.9, "bandwidth": 60.0, "supply_current": 95.0}
    for order in ((("tt", low), ("sf", high)), (("sf", high), ("tt", low))):
        found = candidates.worst(dict(order))
        assert found["gain"] == (1.19, "sf")
        assert found["thd"] == (2.9, "sf")
        assert found["bandwidth"] == (60.0, "sf")
        assert found["supply_current"] == (95.0, "sf")


def test_pick_prefers_more_rows_met_in_either_order():
    good = {"gain": (0.81, "sf"), "thd": (2.9, "tt"), "bandwidth": (51.0, "tt"), "supply_current": (95.0, "tt")}
    wide = {"gain": (0.5, "sf"), "thd": (1.0, "tt"), "bandwidth": (500.0, "tt"), "supply_current": (50.0, "tt")}
    assert candidates.pick({"good": good, "wide": wide})[0] == "good"
    assert candidates.pick({"wide": wide, "good": good})[0] == "good"


def test_pick_breaks_a_tie_by_margin_then_room():
    plain = {"gain": (0.81, "sf"), "thd": (2.9, "tt"), "bandwidth": (51.0, "tt"), "supply_current": (95.0, "tt")}
    roomy = dict(plain, bandwidth=(60.0, "tt"))
    assert candidates.pick({"plain": plain, "roomy": roomy})[0] == "roomy"
    assert candidates.pick({"roomy": roomy, "plain": plain})[0] == "roomy"
    nearer = dict(plain, gain=(0.805, "sf"))
    assert candidates.pick({"nearer": nearer, "plain": plain})[0] == "plain"
    assert candidates.pick({"plain": plain, "nearer": nearer})[0] == "plain"


def test_nothing_to_pick_fails():
    with pytest.raises(StudyError):
        candidates.pick({})


def test_row_worst_of_a_run():
    limits = {"gain": (0.8, 1.2, False), "thd": (None, 3.0, False), "offset": (-1.0, 1.0, False)}
    found = candidates.row_worst(candidates.read_values(CASES / "spec"), limits)
    assert found["gain"] == (0.49, "sf")
    assert found["offset"] == (5.38, "ff_cold, 3sigma of 30 samples")


def test_row_worst_refuses_a_row_the_configuration_lacks():
    with pytest.raises(StudyError, match="thd"):
        candidates.row_worst(candidates.read_values(CASES / "spec"), {"gain": (0.8, 1.2, False), "offset": (-1, 1, False)})


def test_garbled_or_missing_values_fail(tmp_path):
    with pytest.raises(StudyError, match="missing"):
        candidates.read_values(tmp_path)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ngain,tt,high,1,schematic\n")
    with pytest.raises(StudyError, match="line 2"):
        candidates.read_values(tmp_path)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(StudyError, match="no values"):
        candidates.read_values(tmp_path)


def test_the_chosen_attempts_are_the_redesign():
    offset = next(one for one in candidates.OFFSET_CANDIDATES if one.name == "path B at 1.3 times the area")
    thd = next(one for one in candidates.THD_CANDIDATES if one.name == "loop PMOS at 3.07 um")
    assert candidates.design("sky130", thd, "stronger inversion", offset) == sizes.MUL4Q["sky130"]


def test_offset_pick_takes_the_least_offset_that_keeps_the_rows_in_either_order():
    reference = {"gain": (0.5, "sf"), "thd": (2.0, "tt"), "bandwidth": (80.0, "tt"), "supply_current": (95.0, "tt")}
    slow = dict(reference, bandwidth=(40.0, "tt"))
    kept = dict(reference, bandwidth=(60.0, "tt"))
    for order in (("slow", "kept"), ("kept", "slow")):
        results = {name: {"slow": slow, "kept": kept}[name] for name in order}
        assert candidates.pick_offset(results, {"slow": 1e-6, "kept": 3e-6}, reference) == "kept"
    both = {"a": kept, "b": dict(kept)}
    assert candidates.pick_offset(both, {"a": 3e-6, "b": 2e-6}, reference) == "b"
    assert candidates.pick_offset(dict(reversed(both.items())), {"a": 3e-6, "b": 2e-6}, reference) == "b"


def test_an_attempt_losing_the_margin_is_not_kept():
    reference = {"gain": (0.5, "sf"), "thd": (2.0, "tt"), "bandwidth": (80.0, "tt"), "supply_current": (95.0, "tt")}
    assert not candidates.keeps(dict(reference, thd=(2.8, "tt")), reference)
    assert candidates.keeps(dict(reference, thd=(2.7, "tt")), reference)
    with pytest.raises(StudyError):
        candidates.pick_offset({"a": dict(reference, thd=(3.1, "tt"))}, {"a": 1e-6}, reference)


def test_first_attempt_is_the_first_design():
    assert candidates.design("sky130", candidates.CANDIDATES[0]) == sizes.FIRST["sky130"]


def test_comparison_sets_three_columns_with_their_marks():
    lines = candidates.comparison_section(CASES, CASES / "layout", CASES / "record.toml")
    assert lines[0] == "## Redesign on the schematic and after extraction"
    assert "The record holds a first layout's figures for the comparison's test." in lines
    table = lines[lines.index("| row | limits | redesign, schematic |  | redesign, extracted |  | first design, extracted |  |"):-1]
    assert table[2:] == [
        "| gain | at least 0.8 and at most 1.2 | 0.49 | missed at sf | 1.21 | missed at ss_hot | 1.197 | met at ss_cold |",
        "| thd | at most 3 | 2.7 | met at ff_cold | 2.91 | met at ss_cold | 3.873 | missed at ff_cold |",
        "| bandwidth | at least 50 | not run |  | not run |  | 6.96 | missed at sf |",
        "| offset | at least -1 and at most 1 | 5.38 | missed at ff_cold, 3sigma of 30 samples | -0.93 | met at ss_cold, "
        "3sigma of 30 samples | -1.106 | missed at ss_cold, 3sigma of 30 samples |",
        "| area | at most 2500 | not run |  | 2431 | met at the bounding box of mul4q | 9104 | missed at the bounding box "
        "of mul4q |",
    ]


def test_comparison_refuses_runs_on_the_wrong_netlist():
    with pytest.raises(StudyError, match="taken on the schematic netlist, not the layout"):
        candidates.comparison_section(CASES, CASES, CASES / "record.toml")
    with pytest.raises(StudyError, match="taken on the layout netlist, not the schematic"):
        candidates.comparison_section(CASES / "layout", CASES / "layout", CASES / "record.toml")


def test_comparison_names_the_layouts_run():
    lines = candidates.comparison_section(CASES, CASES / "layout", CASES / "record.toml")
    assert (f"({CASES / 'layout'}), which is one whole run of signoff 1.6c with the verdict SIGNOFF OPEN, on the layout "
            "build/sky130/mul4q.gds (sha256 abababababab).") in lines[2]


@pytest.mark.parametrize("report, match", [
    (None, "report.json is missing"),
    ('{"version": "1.6c", "verdict": "OPEN", "not_run": [],', "report.json is unreadable"),
    ('{"version": "1.6c", "not_run": [], "inputs": {"build/sky130/mul4q.gds": "ab"}}', "gives no verdict of a whole run"),
    ('{"version": "1.6c", "verdict": "OPEN", "not_run": ["mc"], "inputs": {"build/sky130/mul4q.gds": "ab"}}',
     "the run left out mc, so it is no whole run"),
    ('{"version": "1.6c", "verdict": "OPEN", "not_run": [], "inputs": {"benches/dc.sp": "ab"}}', "names no layout"),
], ids=["missing", "unreadable", "without_verdict", "partial", "without_layout"])
def test_a_layout_run_that_is_no_whole_run_fails(tmp_path, report, match):
    shutil.copytree(CASES / "layout", tmp_path / "layout")
    if report is None:
        (tmp_path / "layout" / "report.json").unlink()
    else:
        (tmp_path / "layout" / "report.json").write_text(report)
    with pytest.raises(StudyError, match=match):
        candidates.comparison_section(CASES, tmp_path / "layout", CASES / "record.toml")


def test_the_record_gives_each_row_as_printed():
    source, rows = candidates.read_record(CASES / "record.toml", candidates.row_limits())
    assert source == "The record holds a first layout's figures for the comparison's test."
    assert rows["area"] == (9104.0, "the bounding box of mul4q")
    assert rows["offset"] == (-1.106, "ss_cold, 3sigma of 30 samples")


@pytest.mark.parametrize("name, match", [("missing.toml", "missing"), ("record_without_rows.toml", "has no rows"),
                                         ("record_extra_row.toml", "row slew_rate that the configuration does not have")],
                         ids=["missing", "without_rows", "extra_row"])
def test_a_record_that_cannot_be_read_fails(name, match):
    with pytest.raises(StudyError, match=match):
        candidates.comparison_section(CASES, CASES / "layout", CASES / name)


@pytest.mark.parametrize("entry", ['[1.197]', '[1.197, "ss_cold", "tt"]', '["high", "ss_cold"]', '[nan, "ss_cold"]',
                                   '[inf, "ss_cold"]', '[true, "ss_cold"]', '[1.197, ""]', '[1.197, 3]', '1.197',
                                   '{ value = 1.197, where = "ss_cold" }'])
def test_a_garbled_entry_fails(tmp_path, entry):
    record = tmp_path / "record.toml"
    record.write_text(f'source = "The record of a garbled entry."\n\n[rows]\nthd = [3.873, "ff_cold"]\ngain = {entry}\n')
    with pytest.raises(StudyError, match="gives gain as .*, not \\[value, \"where\"\\]"):
        candidates.read_record(record, candidates.row_limits())


@pytest.mark.parametrize("text, match", [('[rows]\ngain = [1.197, "ss_cold"]\n', "gives no source"),
                                         ('source = "A record."\n[rows]\n', "has no rows"),
                                         ('source = "A record."\n[rows\ngain = 1\n', "is not TOML")],
                         ids=["without_source", "empty_rows", "not_toml"])
def test_a_record_without_source_or_rows_or_toml_fails(tmp_path, text, match):
    record = tmp_path / "record.toml"
    record.write_text(text)
    with pytest.raises(StudyError, match=match):
        candidates.read_record(record, candidates.row_limits())


def test_the_first_layouts_record_holds_rows_of_the_configuration():
    source, rows = candidates.read_record(Path(__file__).parents[1] / "doc" / "first_layout_sky130.toml",
                                           candidates.row_limits())
    assert "c78e64cd10a1" in source
    assert rows["gain"] == (1.197, "ss_cold")
    assert rows["area"] == (9104.0, "the bounding box of mul4q")
    # these rows came after the first layout was gone, so its record cannot hold them
    assert set(candidates.row_limits()) - set(rows) == {"thd_fs_cold", "bandwidth_crossings", "gain_ss_cold"}


def test_the_sg13g2_attempts_start_at_its_first_sizes_and_reach_its_sizes():
    from jalquad import kit
    nominal, steps = candidates.attempts("sg13g2")
    assert candidates.design("sg13g2", nominal[0]) == sizes.FIRST["sg13g2"]
    assert candidates.same_schematic(kit.load("sg13g2"), candidates.design("sg13g2", nominal[-1]), sizes.MUL4Q["sg13g2"])
    assert [step.figure for step in steps] == ["offset", "gain"]
    assert all(step.attempts[0].changes == {} for step in steps)


def test_the_sky130_attempts_size_the_offset_and_then_the_thd():
    nominal, steps = candidates.attempts("sky130")
    assert nominal == candidates.CANDIDATES
    assert [step.attempts for step in steps] == [candidates.OFFSET_CANDIDATES, candidates.THD_CANDIDATES]
    assert [step.figure for step in steps] == ["offset", "thd"]


def test_the_crossing_row_is_a_row_of_the_configuration():
    assert candidates.CROSSING in candidates.row_limits(candidates.CONFIG)


SHIFT = {"thd_fs_cold": (0.1, 0.1), "gain_ss_cold": (0.01, 0.005)}


def test_the_held_row_is_a_row_of_the_configuration_at_one_corner():
    assert candidates.HELD in candidates.row_limits(candidates.CONFIG)
    assert candidates.held_corner() == "ss_cold"


def test_a_held_row_missing_or_at_two_corners_fails(tmp_path):
    config = tmp_path / "held.toml"
    config.write_text('[[spec]]\nname = "gain"\nfigure = "dc.gain_ratio"\nmin = 0.8\n')
    with pytest.raises(StudyError, match="has no row gain_ss_cold"):
        candidates.held_corner(str(config))
    config.write_text('[[spec]]\nname = "gain_ss_cold"\nfigure = "dc.gain_ratio"\nmin = 0.8\ncorners = ["ss_cold", "tt"]\n')
    with pytest.raises(StudyError, match="holds 2 corners"):
        candidates.held_corner(str(config))


def test_thd_room_takes_the_worse_row_after_the_shift():
    # 2.8 % moves to 2.9 %, a room of 0.1 / 3; 0.795 moves to 0.805, a room of 0.005 / 0.4
    assert candidates.thd_room(2.8, [1.1, 1.16, 0.795], SHIFT) == pytest.approx(0.005 / 0.4)
    assert candidates.thd_room(2.89, [1.1, 1.16, 0.799], SHIFT) == pytest.approx(0.01 / 3)
    assert candidates.thd_room(2.91, [1.1, 1.16, 0.85], SHIFT) == pytest.approx(-0.01 / 3)
    assert candidates.thd_room(2.5, [1.196, 0.9], SHIFT) == pytest.approx(-0.001 / 0.4)
    assert candidates.thd_room(2.5, [0.789, 1.0], SHIFT) == pytest.approx(-0.001 / 0.4)


def test_thd_room_without_a_row_fails():
    with pytest.raises(StudyError, match="has no row gain_ss_cold"):
        candidates.thd_room(2.5, [1.0], {"thd_fs_cold": (0.1, 0.1)})


def test_thd_pick_takes_the_most_room_on_the_worse_row_within_the_offset_in_either_order():
    reference = {"gain": (0.4, "sf"), "thd": (2.4, "ss_hot"), "bandwidth": (74.0, "ss_hot"), "supply_current": (95.0, "tt")}
    results = {"picked": reference, "balanced": reference, "wide": reference, "slow": dict(reference, bandwidth=(40.0, "ss_hot")),
               "worse offset": reference}
    crossing = {"picked": 3.0, "balanced": 2.86, "wide": 2.6, "slow": 2.8, "worse offset": 2.8}
    held = {"picked": [1.1, 0.8], "balanced": [1.1, 0.795], "wide": [1.1, 0.78], "slow": [1.1, 0.81],
            "worse offset": [1.1, 0.81]}
    figures = {"picked": shares_of(3.0e-6, 0.7), "balanced": shares_of(3.29e-6, 0.7), "wide": shares_of(3e-6, 0.7),
               "slow": shares_of(3e-6, 0.7), "worse offset": shares_of(3.31e-6, 0.7)}
    for order in (list(results), list(reversed(results))):
        assert candidates.pick_thd({name: results[name] for name in order}, figures, crossing, held, SHIFT, reference,
                                   3e-6) == "balanced"
    narrower = dict(held, wide=[1.1, 0.797])
    for order in (list(results), list(reversed(results))):
        assert candidates.pick_thd({name: results[name] for name in order}, figures, crossing, narrower, SHIFT,
                                   reference, 3e-6) == "wide"
    with pytest.raises(StudyError, match="no attempt keeps the nominal rows and the offset"):
        candidates.pick_thd({"slow": results["slow"], "worse offset": results["worse offset"]}, figures, crossing, held,
                            SHIFT, reference, 3e-6)


def write_values(folder, netlist, rows):
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(
        f"{name},{where},{value},1,{netlist}\n" for name, where, value in rows))


def test_layout_shift_takes_each_rows_least_and_greatest_in_either_order(tmp_path):
    crossing = ("thd_fs_cold", "fs temp=-40 vdd=1.71")
    schematic = [crossing + (2.9,), ("gain_ss_cold", "ss_cold", 1.16), ("gain_ss_cold", "ss_cold", 0.79)]
    layout = [crossing + (3.0,), ("gain_ss_cold", "ss_cold", 0.8), ("gain_ss_cold", "ss_cold", 1.17), ("gain", "sf", 0.4)]
    for order in (1, -1):
        write_values(tmp_path / "schematic", "schematic", schematic[::order])
        write_values(tmp_path / "layout", "layout", layout[::order])
        shift = candidates.layout_shift(tmp_path / "schematic", tmp_path / "layout")
        assert shift["thd_fs_cold"] == pytest.approx((0.1, 0.1))
        assert shift["gain_ss_cold"] == pytest.approx((0.01, 0.01))


def test_layout_shift_without_a_row_or_from_the_wrong_netlist_fails(tmp_path):
    write_values(tmp_path / "schematic", "schematic", [("thd_fs_cold", "fs", 2.9)])
    write_values(tmp_path / "layout", "layout", [("thd_fs_cold", "fs", 3.0), ("gain_ss_cold", "ss_cold", 0.8)])
    with pytest.raises(StudyError, match="holds no value of the row gain_ss_cold"):
        candidates.layout_shift(tmp_path / "schematic", tmp_path / "layout")
    with pytest.raises(StudyError, match="not the schematic"):
        candidates.layout_shift(tmp_path / "layout", tmp_path / "schematic")
    with pytest.raises(StudyError, match="missing"):
        candidates.layout_shift(tmp_path / "nothing", tmp_path / "layout")


def test_the_thd_step_needs_the_layouts_shift(tmp_path):
    from jalquad import kit
    with pytest.raises(StudyError, match="needs the layout's shift"):
        candidates.candidates_data(kit.load("sky130"), tmp_path)


def test_crossing_thd_takes_the_greatest_value_of_its_row_in_either_order(tmp_path):
    for values in (("2.5", "2.7"), ("2.7", "2.5")):
        (tmp_path / "values.csv").write_text(
            "row,where,value,unit,netlist\nthd,fs,9.0,%,schematic\n"
            + "".join(f"thd_fs_cold,fs temp=-40 vdd=1.71,{value},%,schematic\n" for value in values))
        assert candidates.crossing_thd(tmp_path) == 2.7


def test_a_run_without_the_crossing_row_fails(tmp_path):
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nthd,fs,1.8,%,schematic\n")
    with pytest.raises(StudyError, match="no value of the row thd_fs_cold"):
        candidates.crossing_thd(tmp_path)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nthd_fs_cold,fs,high,%,schematic\n")
    with pytest.raises(StudyError, match="line 2"):
        candidates.crossing_thd(tmp_path)


@pytest.mark.parametrize("call", [lambda: candidates.attempts("nokit"), lambda: candidates.config_of("nokit"),
                                  lambda: candidates.design("nokit", candidates.CANDIDATES[0])],
                         ids=["attempts", "config", "design"])
def test_a_kit_without_attempts_is_refused(call):
    with pytest.raises(StudyError, match="nokit"):
        call()


def test_design_applies_its_bases_in_order_and_refuses_an_unknown_name():
    offset = next(one for one in candidates.SG13G2_OFFSET if one.name == "PMOS copies at 4 times the area")
    gain = candidates.Candidate("wider", "", {"copy_p": 4})
    found = candidates.design("sg13g2", gain, "cascode at 16 units", offset)
    assert found["copy_p"] == ("pmos", pytest.approx(10e-6), pytest.approx(2e-6))
    assert found["cascode_units"] == 16 and found["copy_n"] == ("nmos", 1.5e-6, 2e-6)
    with pytest.raises(StudyError, match="sg13g2 has no attempt named 'nowhere'"):
        candidates.design("sg13g2", gain, "nowhere")


def test_an_area_multiple_scales_width_and_length_by_its_root():
    table = {"copy_p": ("pmos", 2e-6, 0.5e-6), "copy_n": ("nmos", 1e-6, 2e-6), "path_b": ("nmos", 2e-6, 1e-6)}
    found = candidates.scaled_changes(table, {"copies": 4, "path_b": 2, "cascode_units": 16})
    assert found["copy_p"] == ("pmos", pytest.approx(4e-6), pytest.approx(1e-6))
    assert found["copy_n"] == ("nmos", pytest.approx(2e-6), pytest.approx(4e-6))
    assert found["path_b"][1] * found["path_b"][2] == pytest.approx(4e-12)
    assert found["cascode_units"] == 16


def test_a_row_the_attempts_do_not_move_passes_the_pick_to_the_next_worst_row():
    low = {"gain": (0.87, "sf"), "thd": (1.7, "tt"), "bandwidth": (104.0, "tt"), "supply_current": (96.30669, "ff_cold")}
    high = dict(low, gain=(0.90, "ff_cold"), bandwidth=(94.0, "tt"), supply_current=(96.30672, "ff_cold"))
    for order in (("low", "high"), ("high", "low")):
        assert candidates.pick({name: {"low": low, "high": high}[name] for name in order})[0] == "high"


def shares_of(offset, spread):
    return {"offset": offset, "spread": spread, "point": 3, "offset_groups": {}, "gain_groups": {}}


def test_gain_pick_takes_the_least_spread_within_the_offset_in_either_order():
    reference = {"gain": (0.9, "sf"), "thd": (2.0, "tt"), "bandwidth": (80.0, "tt"), "supply_current": (95.0, "tt")}
    slow = dict(reference, bandwidth=(40.0, "tt"))
    results = {"picked": reference, "slow": slow, "worse offset": reference, "kept": reference}
    figures = {"picked": shares_of(3e-6, 0.7), "slow": shares_of(2e-6, 0.3), "worse offset": shares_of(3.1e-6, 0.4),
               "kept": shares_of(2.9e-6, 0.6)}
    for order in (list(results), list(reversed(results))):
        assert candidates.pick_gain({name: results[name] for name in order}, figures, reference, 3e-6,
                                    candidates.CONFIGS["sg13g2"]) == "kept"
    with pytest.raises(StudyError, match="no attempt keeps the nominal rows and the offset"):
        candidates.pick_gain({"slow": slow}, figures, reference, 3e-6)


def fake_signoff(folder, status=1):
    """A signoff that records its arguments and exits with status."""
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(f'#!/bin/sh\necho "$@" > "{folder}/arguments"\nexit {status}\n')
    script.chmod(0o755)
    return folder


@pytest.mark.parametrize("status", [1, 2])
def test_judge_schematic_runs_the_kits_configuration_with_its_samples(tmp_path, monkeypatch, status):
    tools = fake_signoff(tmp_path / "tools", status)
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    run = lambda: candidates.judge_schematic(tmp_path / "mul4q.spice", tmp_path / "run", 6, candidates.config_of("sg13g2"),
                                             ("mc",), 300)
    if status == 2:
        with pytest.raises(StudyError, match="exited 2"):
            run()
    else:
        assert run() == tmp_path / "run" / "spec"
    assert (tools / "arguments").read_text().split() == [
        "sim", "signoff/mul4q_sg13g2.toml", "mc", "--schematic", "-D", f"schematic={tmp_path / 'mul4q.spice'}", "-j", "6",
        "--samples", "300", "--out", str(tmp_path / "run")]


def step_data(picked, offset_picked="as picked"):
    judged = {"gain": (0.9, "sf"), "thd": (1.7, "tt"), "bandwidth": (90.0, "tt"), "supply_current": (96.0, "ff_cold")}
    nominal, steps = candidates.attempts("sg13g2")
    found = {}
    for step, choice in zip(steps, (offset_picked, picked)):
        found[step.figure] = {"results": {one.name: judged for one in step.attempts},
                              "figures": {}, "picked": choice,
                              "shares": {one.name: dict(shares_of(3e-6, 0.7), offset_groups={"path B mirror": 0.7e-6},
                                                        gain_groups={"path B mirror": 0.17}) for one in step.attempts}}
    return {"kit": "sg13g2", "results": {one.name: judged for one in nominal}, "chosen": "narrow NMOS copies",
            "figures": {one.name: {"tt": {"gain": [1.0] * 4}} for one in nominal}, "steps": found}


def test_the_steps_say_whether_sizes_py_carries_their_pick():
    carried = "\n".join(candidates.candidates_section(step_data("as picked"), "sg13g2"))
    assert "## Sizing attempts" in carried and "### Gain over mismatch within the nominal rows and the offset" in carried
    assert "The study picks as picked, the least gain spread of the attempts that keep the nominal rows and the offset. " \
           "jalquad/blocks/sizes.py carries it as mul4q's sizes on SG13G2." in carried
    moved = "\n".join(candidates.candidates_section(step_data("as picked", "path B at 1.5 times the area"), "sg13g2"))
    assert ("The study picks path B at 1.5 times the area, the least offset of the attempts that keep the nominal rows. "
            "jalquad/blocks/sizes.py does not carry it as mul4q's sizes on SG13G2, which must be set again.") in moved
    assert "| as picked | path B at W 2 um, L 1 um, the PMOS copies at W 2.5 um, L 0.5 um, the NMOS copies at W 1 um, " \
           "L 2 um, the loop unit at W 0.375 um and 2.25 um, L 0.9 um |" in moved


def sky130_step_data(thd_picked):
    judged = {"gain": (0.42, "sf"), "thd": (2.4, "ss_hot"), "bandwidth": (74.0, "ss_hot"), "supply_current": (95.0, "tt")}
    nominal, steps = candidates.attempts("sky130")
    found = {}
    for step, choice in zip(steps, ("path B at 1.3 times the area", thd_picked)):
        found[step.figure] = {"results": {one.name: judged for one in step.attempts}, "figures": {}, "picked": choice,
                              "crossing": {one.name: 2.8 for one in step.attempts},
                              "held": {one.name: [1.1, 1.16, 0.82] for one in step.attempts}, "shift": SHIFT,
                              "shares": {one.name: dict(shares_of(3e-6, 0.7), offset_groups={"path B mirror": 0.9e-6})
                                         for one in step.attempts}}
    return {"kit": "sky130", "results": {one.name: judged for one in nominal}, "chosen": "stronger inversion",
            "figures": {one.name: {"tt": {"gain": [1.0] * 4}} for one in nominal}, "steps": found}


def test_the_thd_step_gives_the_crossing_and_says_whether_sizes_py_carries_the_chain():
    carried = "\n".join(candidates.candidates_section(sky130_step_data("loop PMOS at 3.07 um"), "sky130"))
    assert "### THD at the crossing within the nominal rows and the offset" in carried
    assert "| loop PMOS at 3.15 um | the loop and conveyor PMOS at W 3.15 um | 74.0 at ss_hot | 2.40 at ss_hot | 2.80 | " \
           "0.820 to 1.160 | +0.0333 | yes |" in carried
    assert "(thd_fs_cold +0.100 at its least and +0.100 at its greatest; gain_ss_cold +0.010 at its least and +0.005 at " \
           "its greatest)" in carried
    assert "The study picks path B at 1.3 times the area, the least offset of the attempts that keep the nominal rows.\n" \
        in carried
    assert carried.count("jalquad/blocks/sizes.py") == 1
    assert "The study picks loop PMOS at 3.07 um, the most room on the worse of thd_fs_cold and gain_ss_cold after the " \
           "layout's shift, of the attempts that keep the nominal rows and the offset. jalquad/blocks/sizes.py carries it " \
           "as the redesign." in carried
    moved = "\n".join(candidates.candidates_section(sky130_step_data("as picked"), "sky130"))
    assert moved.count("does not carry it as the redesign, which must be set again") == 2


def layout_run(tmp_path, text):
    """A whole run's report on build/sky130/mul4q.gds as it held text, under tmp_path as the project's root."""
    (tmp_path / "build" / "sky130").mkdir(parents=True)
    (tmp_path / "run").mkdir()
    report = {"version": "1.6c", "name": "mul4q_sky130", "verdict": "OPEN", "not_run": [],
              "inputs": {"benches/dc.sp": "00", "build/sky130/mul4q.gds": hashlib.sha256(text).hexdigest()}}
    (tmp_path / "run" / "report.json").write_text(json.dumps(report))
    return tmp_path / "run"


def test_same_layout_takes_a_run_of_the_layout_there_now(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    run = layout_run(tmp_path, b"layout")
    (tmp_path / "build" / "sky130" / "mul4q.gds").write_bytes(b"layout")
    candidates.same_layout(run)


def test_same_layout_refuses_a_run_of_another_or_a_missing_layout(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    run = layout_run(tmp_path, b"layout")
    with pytest.raises(StudyError, match="build/sky130/mul4q.gds, which cannot be read now"):
        candidates.same_layout(run)
    (tmp_path / "build" / "sky130" / "mul4q.gds").write_bytes(b"layout, one polygon more")
    with pytest.raises(StudyError, match=r"took another build/sky130/mul4q.gds \(sha256 [0-9a-f]{12}\) than the one there now"):
        candidates.same_layout(run)
    (run / "report.json").unlink()
    with pytest.raises(StudyError, match="report.json is missing"):
        candidates.same_layout(run)
