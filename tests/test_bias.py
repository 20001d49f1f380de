import shutil
from pathlib import Path

import pytest

from jalquad import kit
from jalquad.analysis import bias, ngspice
from jalquad.blocks import sizes

KIT = kit.load("sky130")
TT = KIT.corner("tt")
CASES = Path(__file__).parent / "cases" / "bias"
LIMITS = {"square_law": (0.8, 1.2), "linear_term": (0.9, 1.1), "quiescent": (0.9, 1.1)}


def printed(**change):
    found = {"io": [2.5e-6, 5.625e-6, 10e-6, 15.625e-6, 22.5e-6], "v_gn": [1.8], "v_gp": [0.45], "vds": [0.45], "vdsat": [0.1],
             "i_pair": [10e-6]}
    return {**found, **change}


def made_up(square=(1.0, 1.0), linear=(1.0, 1.0), quiescent=1.0, pair=1.0):
    return bias.Figures(square, linear, quiescent, 1.8, 0.45, 0.35, pair)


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
