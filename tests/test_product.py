import json
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from jalquad import kit
from jalquad.analysis import product, proof, proof_simulation

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SKY130 = kit.load("sky130")


def run(tmp_path, netlist, capsys):
    record = tmp_path / "record.json"
    code = proof.main(["mul4q", "--netlist", str(netlist), "--work", str(tmp_path / "work"), "--record", str(record)])
    out, err = capsys.readouterr()
    return code, out, err, record


def changed(tmp_path, old, new):
    text = (CASES / "mul4q_square_law.spice").read_text()
    assert old in text
    path = tmp_path / "changed.spice"
    path.write_text(text.replace(old, new))
    return path


def test_square_law_multiplier_meets_the_model(tmp_path, capsys):
    code, out, err, record = run(tmp_path, CASES / "mul4q_square_law.spice", capsys)
    assert code == 0, err
    found = json.loads(record.read_text())
    assert len(found["points"]) == 81
    assert max(abs(point["residual_pct"]) for point in found["points"]) < 1e-3
    assert found["fit"]["k_n"] == pytest.approx(400e-6, rel=1e-4) and found["fit"]["mismatch"] == pytest.approx(0, abs=1e-6)

    # Iout = s^2 Ix Iy / (8 IB) for the copies' ratio s, so the gain ratio is s^2 = 0.9025
    assert found["gain"]["measured"] == pytest.approx([0.9025] * 4, abs=1e-4)
    assert out.rstrip().endswith("proof mul4q: PASS, every ratio inside 0.75 to 1.33")
    # the bias pair fitted for K and the mismatch is named as the netlist names it, not by the nets it sits on
    assert found["fit"]["devices"] == {"n": ["m1"], "p": ["m2"]}


def test_path_b_at_its_input_fails(tmp_path, capsys):
    code, out, _, record = run(tmp_path, changed(tmp_path, "Fb iout vss Vb 2", "Fb iout vss Vb 1"), capsys)
    assert code == 1 and out.rstrip().endswith("not inside 0.75 to 1.33")
    # By hand, with s = 0.95 and L3 and L4 at weight -1: at (+10, -10) uA the product is s^2 (-100 pA^2) / (16 IB),
    # half the model's, and at (+10, +10) uA the linear terms no longer cancel, which leaves
    # (2.256 - 0.564 - 4.75) uA, a gain ratio of -2.446 against the model's 0.9025.
    ratios = json.loads(record.read_text())["gain"]["ratios"]
    assert ratios[0] == pytest.approx(-2.446 / 0.9025, abs=0.005) and ratios[1] == pytest.approx(0.5, abs=0.005)


def test_path_b_of_the_wrong_sign_fails(tmp_path, capsys):
    code, _, _, record = run(tmp_path, changed(tmp_path, "Fb iout vss Vb 2", "Fb vss iout Vb 2"), capsys)
    assert code == 1 and min(json.loads(record.read_text())["gain"]["ratios"]) < 0


def test_missing_netlist_fails(tmp_path, capsys):
    code, _, err, record = run(tmp_path, tmp_path / "absent.spice", capsys)
    assert code == 1 and "absent.spice is missing" in err and not record.exists()


def test_command_reports_a_missing_netlist_in_one_line(tmp_path):
    # run as a script, the proof is __main__; mul4q's errors must still be the ones it catches
    done = subprocess.run([sys.executable, "-m", "jalquad.analysis.proof", "mul4q", "--netlist", str(tmp_path / "absent.spice"),
                           "--work", str(tmp_path / "work"), "--record", str(tmp_path / "record.json")],
                          cwd=ROOT, capture_output=True, text=True)
    assert (done.returncode, done.stdout) == (1, "")
    assert done.stderr == (f"proof mul4q: the extracted netlist {tmp_path / 'absent.spice'} is missing: "
                           "run signoff extract signoff/mul4q_sky130.toml mul4q\n")


def test_the_product_does_not_import_the_proof():
    done = subprocess.run([sys.executable, "-c", "import sys, jalquad.analysis.product; "
                           "print(sorted(name for name in sys.modules if name == 'jalquad.analysis.proof'))"],
                          cwd=ROOT, capture_output=True, text=True)
    assert (done.returncode, done.stdout) == (0, "[]\n"), done.stderr


def test_netlist_without_the_pair_pmos_fails(tmp_path, capsys):
    code, _, err, _ = run(tmp_path, changed(tmp_path, "M2 gp gp s s", "M2 gp gp s2 s2"), capsys)
    assert code == 1 and "no PMOS of the bias pair" in err


def test_netlist_with_other_port_order_fails(tmp_path, capsys):
    code, _, err, _ = run(tmp_path, changed(tmp_path, ".subckt mul4q ix iy", ".subckt mul4q iy ix"), capsys)
    assert code == 1 and "ports are iy ix" in err


def test_netlist_without_mul4q_fails(tmp_path, capsys):
    code, _, err, _ = run(tmp_path, changed(tmp_path, ".subckt mul4q ix", ".subckt other ix"), capsys)
    assert code == 1 and "holds no subcircuit mul4q" in err


def grid_rows():
    ix, iy = np.meshgrid(product.GRID, product.GRID)
    return [(x, x, y, 1e-7) for x, y in zip(ix.ravel(), iy.ravel())]


def write(tmp_path, rows):
    path = tmp_path / "sweep.txt"
    path.write_text("".join(" ".join(f"{value:.8e}" for value in row) + "\n" for row in rows))
    return path


def test_whole_grid_reads(tmp_path):
    assert product.read_grid(write(tmp_path, grid_rows())).shape == (81, 3)


def test_grid_one_point_short_fails(tmp_path):
    with pytest.raises(proof_simulation.ProofError, match="holds 80 points"):
        product.read_grid(write(tmp_path, grid_rows()[:-1]))


def test_grid_with_iy_running_fastest_fails(tmp_path):
    rows = [(x, y, x, i) for x, y, _, i in grid_rows()]
    with pytest.raises(proof_simulation.ProofError, match="does not hold the grid"):
        product.read_grid(write(tmp_path, rows))


def test_garbled_grid_line_fails(tmp_path):
    rows = grid_rows()
    path = write(tmp_path, rows)
    path.write_text(path.read_text().replace("1.00000000e-07", "nan", 1))
    with pytest.raises(proof_simulation.ProofError, match="line 1"):
        product.read_grid(path)


@pytest.mark.parametrize("ratio, inside", [(0.74, False), (0.76, True), (1.32, True), (1.34, False)])
def test_gain_band_edges(ratio, inside):
    ratios, verdict = product.gain_verdict([ratio, 1.0], [1.0, 1.0])
    assert ratios == pytest.approx([ratio, 1.0]) and verdict is inside
    ratios, verdict = product.gain_verdict([1.0, ratio], [1.0, 1.0])
    assert verdict is inside


@pytest.mark.parametrize("measured, model", [([float("nan")], [1.0]), ([1.0], [0.0]), ([1.0], [float("inf")])])
def test_gain_without_a_prediction_fails(measured, model):
    with pytest.raises(proof_simulation.ProofError):
        product.gain_verdict(measured, model)


def test_deck_holds_the_grid_and_the_load():
    text = product.deck(SKY130, CASES / "mul4q_square_law.spice", ["@m.xdut.m1"])
    assert "dc Iix -1e-05 1e-05 2.5e-06 Iiy -1e-05 1e-05 2.5e-06\n" in text
    assert "Vio io 0 0.3\n" in text and "Xdut ix iy io iref vdd 0 mul4q\n" in text


def test_the_block_loop_table_holds_the_copy_ratio():
    table = product.loops(SKY130)
    assert table[0][:3] == (1.0, 0.0, 0.0) and table[2][0] == 0.5 and table[2][3] == -2.0
    assert table[1][1] == pytest.approx(-0.95, abs=1e-4) and table[2][1] == pytest.approx(table[1][1] / 2)


def test_a_pair_device_with_its_drain_and_source_swapped_is_found(tmp_path):
    # the extraction may name a shared column as either terminal
    found = product.devices(changed(tmp_path, "M2 gp gp s s psquare", "M2 s gp gp s psquare"), SKY130)
    assert found == {"n": [("m1", "@m.xdut.m1")], "p": [("m2", "@m.xdut.m2")]}


def test_a_device_on_s_whose_gate_is_on_neither_terminal_is_no_pair_device(tmp_path):
    with pytest.raises(proof_simulation.ProofError, match="no PMOS of the bias pair"):
        product.devices(changed(tmp_path, "M2 gp gp s s psquare", "M2 iout gp s s psquare"), SKY130)
