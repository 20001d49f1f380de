import pytest

from jalquad import kit
from jalquad.analysis import bias, ngspice

KIT = kit.load("sky130")
TT = KIT.corner("tt")


def printed(**change):
    found = {"io": [2.5e-6, 5.625e-6, 10e-6, 15.625e-6, 22.5e-6], "v_gn": [1.8], "v_gp": [0.45], "vds": [0.45], "vdsat": [0.1]}
    return {**found, **change}


@pytest.mark.parametrize("direction, source", [(bias.top(KIT), "xsourceb"), (bias.bottom(KIT), "xsinkb")], ids=["top", "bottom"])
def test_deck_feeds_the_pair_from_one_device(direction, source):
    assert bias.feeds(bias.deck(KIT, direction, TT)) == [source]


def test_bottom_deck_has_no_level_device_and_no_source():
    text = bias.deck(KIT, bias.bottom(KIT), TT)
    assert "Xlevel" not in text and "Xsource" not in text
    assert "Xbiasn0 vdd vdd s s " in text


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


@pytest.mark.parametrize("change", [{"v_gp": [0.45, 0.45]}, {"v_gp": []}, {"io": [10e-6] * 4}], ids=["twice", "never", "short_sweep"])
def test_run_that_printed_a_value_twice_or_not_at_all_fails(change):
    with pytest.raises(ngspice.SimulationError, match="printed"):
        bias.read(printed(**change))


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
