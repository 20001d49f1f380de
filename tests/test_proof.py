import json
import shutil
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from jalquad import kit
from jalquad.analysis import proof, proof_simulation

CASES = Path(__file__).resolve().parent / "cases"


def run(tmp_path, netlist, capsys):
    record = tmp_path / "record.json"
    code = proof.main(["sqloop", "--netlist", str(netlist), "--work", str(tmp_path / "work"), "--record", str(record)])
    out, err = capsys.readouterr()
    return code, out, err, record


def test_square_law_loop_meets_the_model_and_thirteen(tmp_path, capsys):
    code, out, err, record = run(tmp_path, CASES / "sqloop_square_law.spice", capsys)
    assert code == 0, err
    found = json.loads(record.read_text())
    assert len(found["points"]) == 31
    assert max(abs(point["residual_pct"]) for point in found["points"]) < 1e-3
    # 1 / (4 sqrt(100 uA/V^2 x 10 uA)) = 7905.7 ohm
    assert found["rin"]["predicted"] == pytest.approx(7905.7, rel=1e-4)
    assert found["rin"]["ratio"] == pytest.approx(1.0, abs=1e-3)
    assert "| -37.5 |" in out and "| +37.5 |" in out and out.rstrip().endswith("proof sqloop: PASS")
    # the loop devices fitted for K are named as the netlist names them, not by the nets they sit on
    assert found["rin"]["devices"] == {"n": ["m3"], "p": ["m4"]}


def test_shunted_input_fails_the_rin_comparison(tmp_path, capsys):
    code, out, _, record = run(tmp_path, CASES / "sqloop_shunted.spice", capsys)
    assert code == 1
    assert json.loads(record.read_text())["rin"]["ratio"] == pytest.approx(0.202, abs=0.005)
    assert out.rstrip().endswith("proof sqloop: FAIL")


def test_missing_netlist_fails(tmp_path, capsys):
    code, _, err, record = run(tmp_path, tmp_path / "absent.spice", capsys)
    assert code == 1 and "absent.spice is missing" in err and not record.exists()


def test_missing_ngspice_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    code, _, err, _ = run(tmp_path, CASES / "sqloop_square_law.spice", capsys)
    assert code == 1 and "ngspice is not on PATH" in err


def test_silent_ngspice_fails(tmp_path, capsys, monkeypatch):
    tools = tmp_path / "tools"
    tools.mkdir()
    shutil.copy(CASES / "ngspice_silent", tools / "ngspice")
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")
    code, _, err, _ = run(tmp_path, CASES / "sqloop_square_law.spice", capsys)
    assert code == 1 and "printed no @m.xdut.m3[gm]" in err


def test_netlist_without_loop_pmos_fails(tmp_path, capsys):
    text = (CASES / "sqloop_square_law.spice").read_text().replace("M4 io gp iin iin", "M4 io gn iin iin")
    (tmp_path / "nopmos.spice").write_text(text)
    code, _, err, _ = run(tmp_path, tmp_path / "nopmos.spice", capsys)
    assert code == 1 and "no PMOS of the loop" in err


def test_netlist_with_other_port_order_fails(tmp_path, capsys):
    text = (CASES / "sqloop_square_law.spice").read_text().replace(".subckt sqloop iin io", ".subckt sqloop io iin")
    (tmp_path / "ports.spice").write_text(text)
    code, _, err, _ = run(tmp_path, tmp_path / "ports.spice", capsys)
    assert code == 1 and "ports are io iin" in err


def test_unknown_kit_fails(tmp_path, capsys):
    code = proof.main(["sqloop", "--kit", "nokit", "--netlist", str(CASES / "sqloop_square_law.spice"),
                       "--work", str(tmp_path / "work")])
    assert code == 1 and "nokit" in capsys.readouterr().err


def sweep(tmp_path, rows):
    path = tmp_path / "sweep.txt"
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))
    return path


def test_sweep_one_point_short_fails(tmp_path):
    rows = [(point, 1e-6, 0.6) for point in proof.POINTS[:-1]]
    with pytest.raises(proof.ProofError, match="holds 30 points"):
        proof.read_sweep(sweep(tmp_path, rows))


def test_whole_sweep_reads(tmp_path):
    rows = [(point, 1e-6, 0.6) for point in proof.POINTS]
    assert proof.read_sweep(sweep(tmp_path, rows)).shape == (31, 3)


@pytest.mark.parametrize("line", ["-3.75e-05 4.0e-07", "-3.75e-05 4.0e-07 nan", "-3.75e-05 four 0.4"])
def test_garbled_sweep_line_fails(tmp_path, line):
    path = tmp_path / "sweep.txt"
    path.write_text(line + "\n")
    with pytest.raises(proof.ProofError, match="line 1"):
        proof.read_sweep(path)


@pytest.mark.parametrize("text", [None, "four", "nan"])
def test_unusable_printed_value_fails(tmp_path, text):
    with pytest.raises(proof.ProofError):
        proof_simulation.number(text, "@m.xdut.x1[gm]", tmp_path)


@pytest.mark.parametrize("ratio, inside", [(0.74, False), (0.76, True), (1.32, True), (1.34, False)])
def test_rin_band_edges(ratio, inside):
    assert proof.rin_verdict(ratio * 1000.0, 1000.0) == (pytest.approx(ratio), inside)


def test_rin_without_a_prediction_fails():
    with pytest.raises(proof.ProofError):
        proof.rin_verdict(1000.0, float("nan"))


@pytest.mark.parametrize("residuals, expected", [
    ([0.5, -0.9], (-0.9, 2.0)),
    ([-0.9, 0.5], (-0.9, 1.0)),
    ([0.9, -0.5], (0.9, 1.0)),
    ([-0.5, 0.9], (0.9, 2.0)),
])
def test_largest_residual_in_both_orders(residuals, expected):
    assert proof_simulation.largest(residuals, np.array([1.0, 2.0])) == expected


def test_largest_of_nothing_fails():
    with pytest.raises(proof_simulation.ProofError):
        proof_simulation.largest([], np.array([]))


def test_deck_holds_the_specified_load_and_sweep():
    text = proof.deck(kit.load("sky130"), CASES / "sqloop_square_law.spice", ["@m.xdut.m3"])
    assert "Vio io 0 0.3\n" in text
    assert "dc Iin -3.75e-05 3.75e-05 2.5e-06\n" in text
    assert "Iin 0 iin dc 0\n" in text


def test_loop_on_sg13g2_runs(tmp_path, capsys):
    record = tmp_path / "record.json"
    code = proof.main(["sqloop", "--kit", "sg13g2", "--netlist", str(CASES / "sqloop_sg13g2_devices.spice"),
                       "--work", str(tmp_path / "work"), "--record", str(record)])
    out, err = capsys.readouterr()
    assert "no such device" not in err
    assert code == 0 and out.rstrip().endswith("proof sqloop: PASS"), err


def test_the_probes_follow_the_kit():
    assert proof_simulation.probe_names(kit.load("sg13g2")) == ("n", "ids")
    assert proof_simulation.printed_names("@n.xdut.x1.nsg13_hv_nmos") == ("gm", "ids")
    assert proof_simulation.printed_names("@m.xdut.x1.msky130_fd_pr__nfet_01v8_lvt") == ("gm", "id")


def test_a_kit_without_probes_fails():
    with pytest.raises(proof_simulation.ProofError, match="knows no transistor of kit nokit"):
        proof_simulation.probe_names(SimpleNamespace(name="nokit"))
