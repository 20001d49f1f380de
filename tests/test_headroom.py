import shutil
from pathlib import Path

import pytest

from jalquad import kit
from jalquad.analysis import headroom, ngspice
from jalquad.blocks import sizes
from jalquad.blocks.squaring import SquaringLoop

SKY130 = kit.load("sky130")
SG13G2 = kit.load("sg13g2")
CASES = Path(__file__).parent / "cases"


def entry(name="sky130", corner="ss_cold", vdd=1.71, vgs_n=0.728, vsg_p=0.837, vdsat_sink=0.088):
    return headroom.Entry(name, corner, vdd, vgs_n, vsg_p, vdsat_sink)


def stand_in(tmp_path, monkeypatch, name):
    tools = tmp_path / "tools"
    tools.mkdir()
    shutil.copy(CASES / name, tools / "ngspice")
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")


def built(kit, folder):
    table = sizes.SQLOOP[kit.name]
    loop = SquaringLoop(kit, **{name: table[name] for name in ("ib", "wn", "ln", "wp", "lp", "nfingers", "pfingers")})
    path = folder / kit.name / "sqloop.spice"
    path.parent.mkdir(parents=True)
    path.write_text(loop.spice())
    return path


def test_sky130_deck_puts_the_nmos_body_on_its_source():
    text = headroom.deck(SKY130, SKY130.corner("tt"))
    assert "Xpairn0 vdd vdd s s sky130_fd_pr__nfet_01v8_lvt w=2.74 l=1.92" in text
    assert "Xpairp0 dp dp vdd vdd " in text
    assert "@m.xsink0.msky130_fd_pr__nfet_01v8_lvt[vdsat]" in text


def test_sg13g2_deck_puts_the_nmos_body_on_the_substrate():
    text = headroom.deck(SG13G2, SG13G2.corner("ss_hot"))
    assert "Xpairn0 vdd vdd s 0 sg13_hv_nmos w=1.5u l=0.9u" in text
    assert [line for line in text.splitlines() if line.startswith("Xpairp")] == [
        "Xpairp0 dp dp vdd vdd sg13_hv_pmos w=4.5u l=0.9u", "Xpairp1 dp dp vdd vdd sg13_hv_pmos w=4.5u l=0.9u"]
    assert "@n.xsink0.nsg13_hv_nmos[vdss]" in text
    assert "Vdd vdd 0 2.97" in text and ".lib " in text and "mos_ss" in text


def test_prediction_is_the_supply_less_the_pair():
    one = entry()
    assert one.v_gp == pytest.approx(0.145)
    assert one.margin == pytest.approx(0.057)


def test_read_takes_each_figure_once():
    found = headroom.read(SKY130, SKY130.corner("ss_cold"), {"vgs_n": [0.728], "vsg_p": [0.837], "vdsat_sink": [0.088]})
    assert found == entry()


@pytest.mark.parametrize("change", [{"vsg_p": []}, {"vgs_n": [0.7, 0.7]}], ids=["missing", "twice"])
def test_run_that_printed_a_figure_twice_or_not_at_all_fails(change):
    found = {"vgs_n": [0.728], "vsg_p": [0.837], "vdsat_sink": [0.088]} | change
    with pytest.raises(ngspice.SimulationError, match="printed"):
        headroom.read(SKY130, SKY130.corner("ss_cold"), found)


def test_garbled_figure_fails(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "headroom/ngspice_garbled")
    with pytest.raises(ngspice.SimulationError, match="vsg_p = '0.8.1' is no number"):
        headroom.table([SKY130], root=tmp_path / "runs", workers=1)


def test_zero_figure_fails(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "headroom/ngspice_zero")
    with pytest.raises(ngspice.SimulationError, match="vdsat_sink = 0, where"):
        headroom.table([SG13G2], root=tmp_path / "runs", workers=1)


def test_missing_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="ngspice is not on PATH"):
        headroom.table([SKY130], root=tmp_path / "runs")


def test_cell_run_that_printed_nothing_fails(tmp_path, monkeypatch):
    path = built(SKY130, tmp_path / "build")
    stand_in(tmp_path, monkeypatch, "ngspice_silent")
    with pytest.raises(ngspice.SimulationError, match="printed 0 values of v_gp"):
        headroom.check(SKY130, entry(), path, root=tmp_path / "runs")


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(ValueError, match="sqloop.spice is missing"):
        headroom.netlist(SG13G2, tmp_path)


def test_generator_writes_nothing_without_ngspice(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("PATH", str(tmp_path))
    out = tmp_path / "headroom.md"
    assert headroom.main(["--root", str(tmp_path / "runs"), "--out", str(out)]) == 1
    assert not out.exists() and "ngspice is not on PATH" in capsys.readouterr().err


@pytest.mark.parametrize("order", [("ss_cold", "ss_hot"), ("ss_hot", "ss_cold")])
def test_least_margin_is_the_smaller_in_either_order(order):
    # ss_cold leaves 57 mV, ss_hot 221 mV
    found = {"ss_cold": entry(), "ss_hot": entry(corner="ss_hot", vgs_n=0.704, vsg_p=0.657, vdsat_sink=0.128)}
    assert headroom.least([found[name] for name in order], "sky130").corner == "ss_cold"


def test_least_keeps_to_its_kit():
    entries = [entry(), entry(name="sg13g2", corner="ss_hot", vdd=2.97, vgs_n=1.338, vsg_p=0.897, vdsat_sink=0.306)]
    assert headroom.least(entries, "sg13g2").corner == "ss_hot"
    with pytest.raises(ValueError, match="no entry of ihp"):
        headroom.least(entries, "ihp")


@pytest.mark.parametrize("cell, agrees", [
    (0.145 + headroom.TOLERANCE - 0.001, True),
    (0.145 - headroom.TOLERANCE + 0.001, True),
    (0.145 + headroom.TOLERANCE + 0.001, False),
    (0.145 - headroom.TOLERANCE - 0.001, False),
    (2 * 0.145, False),
    (0.145 / 2, False),
    (-0.145, False),
], ids=["inside_above", "inside_below", "past_above", "past_below", "twice", "half", "swapped_sign"])
def test_cell_agrees_within_the_tolerance(cell, agrees):
    assert headroom.Check(entry(), cell).agrees is agrees


@pytest.mark.parametrize("v_gp, refused", [(2 * headroom.TOLERANCE - 0.001, True), (2 * headroom.TOLERANCE + 0.001, False)],
                         ids=["just_below", "just_above"])
def test_prediction_too_small_to_tell_a_factor_of_two_is_refused(tmp_path, monkeypatch, v_gp, refused):
    monkeypatch.setattr(ngspice, "run", lambda kit, deck, folder: {"v_gp": [v_gp]})
    small = entry(vdd=0.728 + 0.837 + v_gp)
    if refused:
        with pytest.raises(ValueError, match="too small"):
            headroom.check(SKY130, small, tmp_path / "sqloop.spice", root=tmp_path / "runs")
    else:
        assert headroom.check(SKY130, small, tmp_path / "sqloop.spice", root=tmp_path / "runs").agrees


def test_disagreeing_cell_is_refused(tmp_path, monkeypatch):
    monkeypatch.setattr(headroom, "check", lambda kit, one, path, root: headroom.Check(one, one.v_gp + headroom.TOLERANCE + 0.001))
    built(SKY130, tmp_path / "build")
    with pytest.raises(ValueError, match="sky130 at ss_cold: V\\(GP\\) is 0.176 V in the cell against 0.145 V predicted"):
        headroom.checks([SKY130], [entry()], build=tmp_path / "build", root=tmp_path / "runs")


def test_table_gives_each_kit_and_corner_against_its_full_cell(tmp_path):
    chosen = [SKY130, SG13G2]
    entries = headroom.table(chosen, root=tmp_path / "runs")
    assert [(one.kit, one.corner) for one in entries] == [(k.name, c.name) for k in chosen for c in k.corners]
    for one in entries:
        corner = kit.load(one.kit).corner(one.corner)
        assert one.vdd == corner.vdd
    for k in chosen:
        built(k, tmp_path / "build")
    found = headroom.checks(chosen, entries, build=tmp_path / "build", root=tmp_path / "runs")
    assert [one.entry.kit for one in found] == ["sky130", "sg13g2"]
    assert all(one.agrees for one in found)
    lines = headroom.headroom_table(entries)
    assert lines[0] == "| kit | corner | VDD (V) | VGS(N) (V) | VSG(P) (V) | V(GP) predicted (V) | VDSAT(sink) (V) | margin (mV) |"
    assert len(lines) == 2 + sum(len(k.corners) for k in chosen)
