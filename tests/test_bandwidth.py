import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases import decks
from jalquad.measure import bandwidth

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "bandwidth" / "product.sp"
FREQUENCIES = 1e5 * 10 ** (np.arange(501) / 100)
NAMES = ("x_pos", "x_neg", "y_pos", "y_neg")


def pole(frequency):
    return 1 / (1 + 1j * FREQUENCIES / frequency)


def zero(frequency):
    return 1 + 1j * FREQUENCIES / frequency


def write(path, response, frequencies=FREQUENCIES):
    """A record as wrdata prints one complex vector with wr_singlescale."""
    path.write_text("".join(f" {f:.8e} {value.real: .8e} {value.imag: .8e} \n" for f, value in zip(frequencies, response)))
    return path


def write_all(folder, responses):
    for name, response in zip(NAMES, responses):
        write(folder / f"ac_{name}.txt", response)
    return folder


def measure(capsys, *argv):
    code = bandwidth.main([*map(str, argv)])
    out, err = capsys.readouterr()
    return code, out, err


def refused(capsys, folder, *parts):
    code, out, err = measure(capsys, folder)
    assert code != 0 and out == "", out
    assert len(err.splitlines()) == 1 and [part for part in parts if part not in err] == [], err
    return err


def test_falling_response_leaves_at_the_pole():
    # 1 + (f / p)^2 = 2 (1 + (1 MHz / p)^2)
    assert bandwidth.edge(FREQUENCIES, 0.125 * pole(20e6)) == pytest.approx(20e6 * math.sqrt(1 + 2 * (1e6 / 20e6) ** 2), rel=1e-3)


def test_rising_response_leaves_at_the_zero():
    # 1 + (f / z)^2 = 2 (1 + (1 MHz / z)^2), the same window from below
    assert bandwidth.edge(FREQUENCIES, -0.375 * zero(30e6)) == pytest.approx(30e6 * math.sqrt(1 + 2 * (1e6 / 30e6) ** 2), rel=1e-3)


def test_peaking_leaves_where_it_rises_and_not_where_it_falls():
    # +0.5 / (1 + jf / p) - 0.625 rises 3 dB at 0.21 p before the pole takes it down (design review, finding 15)
    response = 0.5 * pole(100e6) - 0.625
    found = bandwidth.edge(FREQUENCIES, response)
    assert 0.19 * 100e6 < found < 0.23 * 100e6
    assert abs(response[np.searchsorted(FREQUENCIES, found)]) > math.sqrt(2) * abs(response[100]) * 0.99


def test_response_that_never_leaves_gives_the_sweep_top():
    assert bandwidth.edge(FREQUENCIES, 0.5 + 0.125 * pole(20e6)) == FREQUENCIES[-1]


def test_edge_just_inside_and_just_outside_the_window():
    step = np.ones(FREQUENCIES.size, dtype=complex)
    step[300:] = 1 / math.sqrt(2) * (1 + 1e-9)
    assert bandwidth.edge(FREQUENCIES, step) == FREQUENCIES[-1]
    step[300:] = 1 / math.sqrt(2) * (1 - 1e-9)
    assert FREQUENCIES[299] < bandwidth.edge(FREQUENCIES, step) <= FREQUENCIES[300]


def test_lower_of_a_rise_and_a_fall_wins_in_both_orders():
    rise_first = np.ones(FREQUENCIES.size, dtype=complex)
    rise_first[250:] = 2
    rise_first[350:] = 0.1
    fall_first = np.ones(FREQUENCIES.size, dtype=complex)
    fall_first[250:] = 0.1
    fall_first[350:] = 2
    for response in (rise_first, fall_first):
        assert FREQUENCIES[249] < bandwidth.edge(FREQUENCIES, response) <= FREQUENCIES[250]


def test_product_part_is_half_the_difference():
    first, second = 0.5 + 0.125 * pole(20e6), 0.5 - 0.125 * pole(20e6)
    _, part = bandwidth.product_part((FREQUENCIES, first), (FREQUENCIES, second))
    assert part == pytest.approx(0.125 * pole(20e6), rel=1e-12)


def test_every_condition_is_printed(tmp_path, capsys):
    write_all(tmp_path, [0.5 + 0.125 * pole(20e6), 0.5 - 0.125 * pole(20e6), 0.125 * pole(40e6), -0.125 * pole(80e6)])
    code, out, err = measure(capsys, tmp_path)
    assert code == 0 and err == "", err
    named = dict(re.findall(r"^bw_(\w+)_mhz = (\S+)$", out, re.M))
    assert set(named) == {"x_pos", "x_neg", "y_pos", "y_neg", "x_product", "y_product"}
    assert float(named["x_pos"]) == float(named["x_neg"]) == 10000
    assert float(named["x_product"]) == pytest.approx(20.05, rel=2e-3)
    assert float(named["y_pos"]) == pytest.approx(40.1, rel=2e-3)
    assert float(named["y_neg"]) == pytest.approx(80.05, rel=2e-3)
    # the product part of iy: (0.125 p40 + 0.125 p80) / 2 leaves between its two poles
    assert 40 < float(named["y_product"]) < 80
    assert sorted(map(float, re.findall(r"^bw_mhz = (\S+)$", out, re.M))) == sorted(map(float, named.values()))


def test_default_folder_is_signoff_dir(tmp_path):
    write_all(tmp_path, [0.125 * pole(20e6), -0.125 * pole(20e6)] * 2)
    done = subprocess.run([sys.executable, "-m", "jalquad.measure.bandwidth"], cwd=ROOT, capture_output=True, text=True,
                          env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stderr
    assert len(re.findall(r"^bw_mhz = 20\.0", done.stdout, re.M)) == 6


def test_no_folder_and_no_signoff_dir_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = measure(capsys)
    assert code != 0 and out == "" and "SIGNOFF_DIR" in err


def test_missing_record_fails(tmp_path, capsys):
    write_all(tmp_path, [pole(20e6)] * 4)
    (tmp_path / "ac_y_neg.txt").unlink()
    refused(capsys, tmp_path, "ac_y_neg.txt", "no such file")


@pytest.mark.parametrize("text, cause", [
    ("", "holds 0 points"),
    (" 1.00000000e+06  1.0e-06 \n", "line 1 is not a frequency and a complex value"),
    ("frequency i(vout) i(vout)\n", "line 1 is not a frequency and a complex value"),
    (" 1.00000000e+06  1.0e-0x  0.0 \n", "line 1 is not a frequency and a complex value"),
    (" 1.00000000e+06  nan  0.0 \n", "line 1 holds"),
], ids=["empty", "real_only", "header", "garbled", "nan"])
def test_garbled_record_fails(tmp_path, capsys, text, cause):
    write_all(tmp_path, [pole(20e6)] * 4)
    path = tmp_path / "ac_x_neg.txt"
    path.write_text(text + path.read_text().split("\n", 1)[1] if text.strip() else text)
    refused(capsys, tmp_path, "ac_x_neg.txt", cause)


def test_falling_frequencies_fail(tmp_path, capsys):
    write_all(tmp_path, [pole(20e6)] * 4)
    write(tmp_path / "ac_x_pos.txt", pole(20e6)[::-1], FREQUENCIES[::-1])
    refused(capsys, tmp_path, "ac_x_pos.txt", "do not rise")


def test_sweep_without_one_megahertz_fails(tmp_path, capsys):
    write_all(tmp_path, [pole(20e6)] * 4)
    write(tmp_path / "ac_y_pos.txt", pole(20e6), FREQUENCIES * 1.001)
    refused(capsys, tmp_path, "ac_y_pos.txt", "no single point at 1e+06 Hz")


def test_zero_gain_at_one_megahertz_fails(tmp_path, capsys):
    write_all(tmp_path, [pole(20e6)] * 4)
    write(tmp_path / "ac_x_pos.txt", 0 * pole(20e6))
    refused(capsys, tmp_path, "ac_x_pos.txt", "gain at 1e+06 Hz is zero")


def test_product_part_of_two_sweeps_fails(tmp_path, capsys):
    write_all(tmp_path, [pole(20e6), -pole(20e6)] * 2)
    shorter = FREQUENCIES[:-1]
    write(tmp_path / "ac_y_neg.txt", 1 / (1 + 1j * shorter / 20e6), shorter)
    refused(capsys, tmp_path, "y_product", "not on one frequency sweep")


def test_equal_responses_leave_no_product_part(tmp_path, capsys):
    write_all(tmp_path, [pole(20e6)] * 4)
    refused(capsys, tmp_path, "x_product", "gain at 1e+06 Hz is zero")


def test_agrees_with_ngspice_records(tmp_path):
    decks.run(DECK, tmp_path)
    measured = subprocess.run([sys.executable, "-m", "jalquad.measure.bandwidth", str(tmp_path)], cwd=ROOT,
                              capture_output=True, text=True)
    assert measured.returncode == 0, measured.stderr
    named = dict(re.findall(r"^bw_(\w+)_mhz = (\S+)$", measured.stdout, re.M))

    # the deck's hand values: a flat feedthrough holds each response inside the window, and the product part
    # falls at 20 MHz sqrt(1 + 2 (1 / 20)^2); a factor of two or a sum in place of the difference is far outside
    assert float(named["x_pos"]) == float(named["x_neg"]) == 10000
    assert float(named["x_product"]) == pytest.approx(20 * math.sqrt(1 + 2 * (1 / 20) ** 2), rel=1e-3)
