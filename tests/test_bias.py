import dataclasses
import shutil
from pathlib import Path

import pytest

from jalquad import kit
from jalquad.analysis import bias, ngspice
from jalquad.blocks import sizes

KIT = kit.load("sky130")
TT = KIT.corner("tt")
IHP = kit.load("sg13g2")
CASES = Path(__file__).parent / "cases" / "bias"
LIMITS = {"square_law": (0.8, 1.2), "linear_term": (0.9, 1.1), "quiescent": (0.9, 1.1)}


def printed(**change):
    found = {"io": [2.5e-6, 5.625e-6, 10e-6, 15.625e-6, 22.5e-6], "v_gn": [1.8], "v_gp": [0.45], "vds": [0.45], "vdsat": [0.1],
             "i_pair": [10e-6]}
    return {**found, **change}


def made_up(square=(1.0, 1.0), linear=(1.0, 1.0), quiescent=1.0, pair=1.0, room=0.45):
    return bias.Figures(square, linear, quiescent, 1.8, 0.45, room - 0.1, pair, room)


@pytest.mark.parametrize("direction, source", [(bias.top(KIT), "xsourceb"), (bias.bottom(KIT), "xsinkb")], ids=["top", "bottom"])
def test_deck_feeds_the_pair_from_one_device(direction, source):
    assert bias.feeds(bias.deck(KIT, direction, TT)) == [source]


def test_bottom_deck_has_no_level_device_and_no_source():
    text = bias.deck(KIT, bias.bottom(KIT), TT)
    assert "Xlevel" not in text and "Xsource" not in text
    assert "Xbiasn0 vdd vdd s s " in text


def test_trim_is_its_own_instance_line():
    table = sizes.SQLOOP["sky130"]
    text = bias.deck(KIT, bias.bottom(KIT), TT)
    trim = [line for line in text.splitlines() if line.startswith("Xsinkt")]
    assert trim == [f"Xsinkt0 gp iref 0 0 {KIT.device('nmos').name} w={bias.microns(table['w_trim_sink'])} l={bias.microns(table['l_sink'])}"]
    assert bias.feeds(text) == ["xsinkb"]


@pytest.mark.parametrize("direction", [bias.trimmed(KIT, 0.0), bias.top(KIT)], ids=["bottom_untrimmed", "top"])
def test_no_trim_line_without_a_trim(direction):
    assert "Xsinkt" not in bias.deck(KIT, direction, TT)


def test_trim_narrower_than_the_kit_allows_is_refused():
    with pytest.raises(ValueError, match="w_trim"):
        bias.trimmed(KIT, 0.2e-6)


def test_ideal_source_on_the_pair_is_counted():
    text = bias.deck(KIT, bias.bottom(KIT), TT).replace(".control", "Ibias gp 0 10u\n.control")
    assert bias.feeds(text) == ["xsinkb", "ibias"]


def test_deck_with_a_second_source_is_refused(monkeypatch):
    elements = bias.elements
    monkeypatch.setattr(bias, "elements", lambda kit, direction: elements(kit, direction) + ["Ibias gp 0 10u"])
    with pytest.raises(ValueError, match="xsinkb, ibias"):
        bias.deck(KIT, bias.bottom(KIT), TT)


def test_law_of_four_gives_one():
    # (4) at IB = 10 uA: Io(-20, -10, 0, +10, +20 uA) = 2.5, 5.625, 10, 15.625, 22.5 uA
    found = bias.read(printed())
    assert found.square == pytest.approx((1.0, 1.0), abs=1e-9)
    assert found.linear == pytest.approx((1.0, 1.0), abs=1e-9)
    assert found.quiescent == pytest.approx(1.0, abs=1e-9)
    assert found.margin == pytest.approx(0.35)
    assert found.pair == pytest.approx(1.0)


@pytest.mark.parametrize("change", [{"v_gp": [0.45, 0.45]}, {"v_gp": []}, {"i_pair": []}, {"io": [10e-6] * 4}],
                         ids=["twice", "never", "no_pair_current", "short_sweep"])
def test_run_that_printed_a_value_twice_or_not_at_all_fails(change):
    with pytest.raises(ngspice.SimulationError, match="printed"):
        bias.read(printed(**change))


def test_garbled_value_fails(tmp_path, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    shutil.copy(CASES / "ngspice_garbled", tools / "ngspice")
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    with pytest.raises(ngspice.SimulationError, match="i_pair = '9.9e-06.2' is no number"):
        bias.trim_study(KIT, [0.0], root=tmp_path / "runs", workers=1)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="ngspice is not on PATH"):
        bias.study(KIT, [bias.bottom(KIT)], root=tmp_path / "runs")


def test_table_has_a_row_per_corner():
    figures = bias.read(printed())
    lines = bias.table({corner.name: figures for corner in KIT.corners}).splitlines()
    assert lines[0] == "| corner | square 10 | square 20 | linear 10 | linear 20 | quiescent | V(gn) | V(gp) | margin |"
    assert lines[2] == "| tt | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.800 V | 0.450 V | 350 mV |"
    assert len(lines) == 2 + len(KIT.corners)


def test_bottom_at_tt_meets_the_law(tmp_path):
    figures = bias.read(ngspice.run(KIT, bias.deck(KIT, bias.bottom(KIT), TT), tmp_path / "bottom_tt"))
    assert 0.9 <= figures.quiescent <= 1.1
    assert all(0.8 <= value <= 1.2 for value in figures.square)
    assert figures.v_gn == pytest.approx(TT.vdd) and figures.margin > 0
    assert 0.9 <= figures.pair <= 1.1


@pytest.mark.parametrize("order", [("tt", "fs"), ("fs", "tt")])
def test_least_margin_is_the_smaller_in_either_order(order):
    # fs sits 0.011 inside the linear row's lower limit, tt 0.02 inside the square row's upper one
    found = {"tt": made_up(square=(1.05, 1.18)), "fs": made_up(linear=(0.911, 0.93))}
    margin, row, corner = bias.least_margin({name: found[name] for name in order}, LIMITS)
    assert (row, corner) == ("linear_term", "fs") and margin == pytest.approx(0.011)


@pytest.mark.parametrize("square", [(1.19, 1.05), (1.05, 1.19)])
def test_least_margin_takes_either_value_of_a_row(square):
    margin, row, corner = bias.least_margin({"ss_cold": made_up(square=square)}, LIMITS, ["square_law"])
    assert (row, corner) == ("square_law", "ss_cold") and margin == pytest.approx(0.01)


def test_value_outside_its_limits_gives_a_negative_margin():
    margin, row, _ = bias.least_margin({"ss_cold": made_up(square=(1.211, 1.197))}, LIMITS)
    assert row == "square_law" and margin == pytest.approx(-0.011)


def test_trim_table_has_a_row_per_width():
    results = {"tt": made_up(pair=1.04), "ss_cold": made_up(square=(1.162, 1.151), quiescent=0.983, pair=0.988),
               "ff_hot_low": made_up(quiescent=1.061, pair=1.052), "fs": made_up(linear=(0.911, 0.93))}
    rows = {0.0: bias.summary(results, LIMITS), 1.45e-6: bias.summary(results, LIMITS)}
    lines = bias.trim_table(rows).splitlines()
    assert lines[0].startswith("| trim finger | square 10 at ss_cold | square 20 at ss_cold | quiescent at ss_cold |")
    assert lines[2].startswith("| none | ")
    assert lines[3] == "| W 1.45 um | 1.162 | 1.151 | 0.983 | 1.061 at ff_hot_low | 0.988 to 1.052 | 0.011, linear_term at fs |"
    assert rows[0.0].balance == pytest.approx(0.038)


def test_limits_come_from_signoff():
    limits = bias.law_limits(KIT)
    assert list(limits) == list(bias.ROWS) and all(low < high for low, high in limits.values())


def test_configuration_without_a_law_row_is_refused():
    with pytest.raises(ValueError, match="no limits for quiescent"):
        bias.law_limits(KIT, root=CASES)


def test_sky130_probes_name_the_bsim4_figures():
    assert bias.probe(KIT, "xsinkb0", "nmos", "vdsat") == "@m.xsinkb0.msky130_fd_pr__nfet_01v8_lvt[vdsat]"
    assert "let i_pair = @m.xbiasn0.msky130_fd_pr__nfet_01v8_lvt[id]" in bias.deck(KIT, bias.bottom(KIT), TT)


def test_kit_without_probe_names_is_refused():
    other = dataclasses.replace(IHP, name="gf180")
    with pytest.raises(ValueError, match="no probe names for the devices of gf180"):
        bias.probe(other, "xsinkb0", "nmos", "id")


def test_sg13g2_bottom_deck_is_the_built_sqloop():
    text = bias.deck(IHP, bias.bottom(IHP), IHP.corner("ss_cold"))
    assert "Xbiasn0 vdd vdd s 0 sg13_hv_nmos w=1.5u l=0.9u" in text
    assert "Xloopn0 vdd vdd iin 0 sg13_hv_nmos w=1.5u l=0.9u" in text
    assert "Xbiasp1 gp gp s s sg13_hv_pmos w=4.5u l=0.9u" in text
    assert "Xsinkb1 gp iref 0 0 sg13_hv_nmos w=2u l=2u" in text
    assert "Vio io 0 0.6" in text and "Xsinkt" not in text
    assert "let vdsat = @n.xsinkb0.nsg13_hv_nmos[vdss]" in text
    assert "let i_pair = @n.xbiasn0.nsg13_hv_nmos[ids]" in text
    assert bias.feeds(text) == ["xsinkb"]


@pytest.mark.parametrize("direction", bias.variants(IHP), ids=lambda one: one.name)
def test_sg13g2_top_variants_feed_the_pair_from_their_source(direction):
    text = bias.deck(IHP, direction, IHP.corner("tt"))
    assert bias.feeds(text) == ["xsourceb"]
    assert f"Xlevel0 gp {direction.level_gate} 0 0 sg13_hv_nmos" in text
    assert "let vds = @n.xsourceb0.nsg13_hv_pmos[vds]" in text


def test_sky130_has_no_variants():
    with pytest.raises(ValueError, match="no top-fed variants to study on sky130"):
        bias.variants(KIT)


def test_sg13g2_bottom_at_ss_cold_meets_the_law(tmp_path):
    figures = bias.read(ngspice.run(IHP, bias.deck(IHP, bias.bottom(IHP), IHP.corner("ss_cold")), tmp_path / "bottom"))
    assert bias.least_margin({"ss_cold": figures}, bias.law_limits(IHP))[0] >= 0
    assert figures.v_gn == pytest.approx(2.97) and figures.room == pytest.approx(figures.v_gp)


@pytest.mark.parametrize("change, inside", [
    ({"quiescent": 1.101}, False), ({"quiescent": 1.099}, True), ({"linear": (0.899, 1.0)}, False),
    ({"linear": (0.901, 1.0)}, True), ({"square": (1.0, 1.201)}, False), ({"square": (1.0, 0.799)}, False),
], ids=["quiescent_past", "quiescent_inside", "linear_past", "linear_inside", "square_past_above", "square_past_below"])
def test_least_margin_turns_negative_just_past_a_limit(change, inside):
    margin = bias.least_margin({"ss_cold": made_up(**change)}, LIMITS)[0]
    assert (margin >= 0) is inside and abs(margin) == pytest.approx(0.001)


def test_room_table_gives_room_and_pair_current():
    lines = bias.table({"tt": made_up(pair=1.046, room=1.269)}, room=True).splitlines()
    assert lines[0] == ("| corner | square 10 | square 20 | linear 10 | linear 20 | quiescent | V(gn) | V(gp) | room | margin "
                        "| IB / iref |")
    assert lines[1] == "|---|---|---|---|---|---|---|---|---|---|---|"
    assert lines[2] == "| tt | 1.000 | 1.000 | 1.000 | 1.000 | 1.000 | 1.800 V | 0.450 V | 1.269 V | 1169 mV | 1.046 |"


@pytest.mark.parametrize("order", [("top_1", "top_2"), ("top_2", "top_1")])
def test_best_variant_is_the_larger_least_margin_in_either_order(order):
    tops = {one.name: one for one in bias.variants(IHP)}
    least = {"top_1": (-0.042, "quiescent", "ff_cold"), "top_2": (-0.036, "quiescent", "ff_cold")}
    assert bias.best_variant([tops[name] for name in order], least).name == "top_2"


@pytest.mark.parametrize("order", [("ss_hot", "ss_cold"), ("ss_cold", "ss_hot")])
def test_least_room_is_the_smaller_in_either_order(order):
    found = {"ss_hot": made_up(room=0.738), "ss_cold": made_up(room=0.687)}
    assert bias.least_room({name: found[name] for name in order}) == (pytest.approx(0.687), "ss_cold")


@pytest.mark.parametrize("order", [("tt", "ff_cold"), ("ff_cold", "tt")])
def test_nearest_takes_the_value_past_either_limit_in_either_order(order):
    # ff_cold lies 0.036 past the upper limit, tt 0.05 inside the lower one
    found = {"tt": made_up(quiescent=0.95), "ff_cold": made_up(quiescent=1.136)}
    assert bias.nearest({name: found[name] for name in order}, LIMITS, "quiescent") == (pytest.approx(1.136), "ff_cold")


def test_spread_takes_both_values_of_a_row():
    found = {"tt": made_up(square=(1.086, 1.075)), "ss_hot": made_up(square=(1.110, 1.098))}
    assert bias.spread(found, "square_law") == (pytest.approx(1.075), pytest.approx(1.110))


def variant_results(top_square):
    tops = bias.variants(IHP)
    corners = [corner.name for corner in IHP.corners]
    results = {one.name: {name: made_up(quiescent=1.09, room=0.9) for name in corners} for one in tops}
    results[tops[0].name] = {name: made_up(room=0.9) for name in corners}
    results[tops[0].name]["ss_cold"] = made_up(square=top_square, room=0.023)
    results["bottom"] = {name: made_up(linear=(0.958, 0.97), room=0.687) for name in corners}
    return tops, bias.bottom(IHP), results


@pytest.mark.parametrize("top_square, decided", [((1.141, 1.1), False), ((1.1, 1.143), True)], ids=["past", "inside"])
def test_decision_needs_the_bottom_to_keep_the_larger_margin(top_square, decided):
    # the bottom's least margin is 0.058, the linear row at every corner, and top_1's 1.2 less its square ratio at ss_cold
    tops, low, results = variant_results(top_square)
    if not decided:
        with pytest.raises(ValueError, match="which sqloop is built with"):
            bias.variant_lines(IHP, tops, low, results, LIMITS)
        return
    lines = bias.variant_lines(IHP, tops, low, results, LIMITS)
    assert lines[0] == "## Decision 1: bias direction"
    decision = lines[lines.index("### Decision") + 2]
    assert decision.startswith("sqloop is fed from the bottom. Its least margin to a limit is 0.058 (linear_term at tt), "
                               "against 0.057 (square_law at ss_cold) for top_1")
    assert "the PMOS mirror is left as little as 0.023 V, by top_1 at ss_cold." in decision
    assert "None of the top-fed variants" not in decision


def test_decision_says_when_no_top_variant_meets_the_limits():
    tops, low, results = variant_results((1.0, 1.0))
    for one in tops:
        results[one.name]["ff_cold"] = made_up(quiescent=1.101, room=0.9)
    decision = bias.variant_lines(IHP, tops, low, results, LIMITS)[-2]
    assert "top_1 takes the quiescent row to 1.101 at ff_cold" in decision
    assert decision.endswith("None of the top-fed variants keeps every law value inside its limits at every corner. "
                             "With a diode on gp as the level device, the PMOS mirror is left as little as 0.023 V, by "
                             "top_1 at ss_cold.")


def test_generator_writes_nothing_without_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    out = tmp_path / "bias.md"
    assert bias.main(["--kit", "sg13g2", "--root", str(tmp_path / "runs"), "--out", str(out)]) == 1
    assert not out.exists() and "ngspice is not on PATH" in capsys.readouterr().err


def test_document_is_the_bias_direction_study_and_names_its_command():
    text = bias.document(kit.load("sg13g2"), ["## Decision 1: bias direction", ""], "make bias KIT=sg13g2", "2026-01-01",
                         "ngspice-45", "build/sizing/bias/sg13g2")
    lines = text.splitlines()
    assert lines[0] == "<!-- Generated by make bias KIT=sg13g2; do not edit. -->"
    assert lines[2] == "# Bias direction study of sqloop on SG13G2"
