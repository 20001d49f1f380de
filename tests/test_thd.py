import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from cases import decks
from jalquad.measure import thd

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "thd" / "fourier.sp"
PERIODS, SAMPLES = 31, 1024
PHASE = 2 * math.pi * PERIODS * np.arange(SAMPLES + 1) / SAMPLES


def sine(rows):
    return np.sin(2 * math.pi * PERIODS * np.arange(rows) / SAMPLES)


def write_record(path, currents, settle=2e-6, step=PERIODS * 1e-6 / SAMPLES, times=None):
    """A record as wrdata prints it with wr_singlescale, one time and one current a row."""
    if times is None:
        times = settle + step * np.arange(len(currents))
    path.write_text("".join(f" {time:.8e} {current: .8e} \n" for time, current in zip(times, currents)))
    return path


def measure(capsys, *argv):
    code = thd.main([*map(str, argv)])
    out, err = capsys.readouterr()
    return code, out, err


def refused(capsys, path, *argv, parts=()):
    code, out, err = measure(capsys, *argv)
    assert code != 0 and out == "", out
    assert len(err.splitlines()) == 1 and str(path) in err, err
    assert [part for part in parts if part not in err] == [], err
    return err


def test_pure_sine_gives_near_zero():
    assert thd.thd_percent(10e-6 + 10e-6 * np.sin(PHASE[:SAMPLES]), PERIODS) < 1e-6


@pytest.mark.parametrize("samples, hand", [
    # a + b sin + c cos 2: c / b = 0.4 / 10
    (10e-6 + 10e-6 * np.sin(PHASE[:SAMPLES]) + 0.4e-6 * np.cos(2 * PHASE[:SAMPLES]), 4.0),
    # a x + e x^2 with x = A sin, a = 2, e = 0.05, A = 1.2: e A^2 / 2 over a A is 0.036 / 2.4
    (2 * 1.2 * np.sin(PHASE[:SAMPLES]) + 0.05 * (1.2 * np.sin(PHASE[:SAMPLES])) ** 2, 1.5),
], ids=["sine_and_cosine", "square_law"])
def test_second_harmonic_gives_hand_value(samples, hand):
    assert thd.thd_percent(samples, PERIODS) == pytest.approx(hand, rel=1e-9)


def test_ninth_harmonic_counts_and_tenth_does_not():
    samples = np.sin(PHASE[:SAMPLES]) + 0.01 * np.sin(9 * PHASE[:SAMPLES]) + 0.5 * np.cos(10 * PHASE[:SAMPLES])
    assert thd.thd_percent(samples, PERIODS) == pytest.approx(1.0, rel=1e-9)


@pytest.mark.parametrize("rows", [SAMPLES, SAMPLES + 1], ids=["n", "n_plus_one"])
def test_record_of_n_or_n_plus_one_rows_is_accepted(tmp_path, capsys, rows):
    currents = 10e-6 + 10e-6 * np.sin(PHASE[:rows]) + 0.3e-6 * np.sin(2 * PHASE[:rows])
    path = write_record(tmp_path / "thd.txt", currents)
    code, out, err = measure(capsys, "--periods", PERIODS, "--samples", SAMPLES, path)
    assert code == 0 and err == "", err
    name, value = re.fullmatch(r"(\w+) = (\S+)\n", out).groups()
    # 0.3 / 10, to the digits that wrdata prints
    assert name == "thd_pct" and float(value) == pytest.approx(3.0, rel=1e-6)


def test_default_record_is_in_signoff_dir(tmp_path):
    write_record(tmp_path / "thd.txt", 10e-6 * np.sin(PHASE) + 0.2e-6 * np.cos(3 * PHASE))
    done = subprocess.run([sys.executable, "-m", "jalquad.measure.thd", "--periods", "31", "--samples", "1024"], cwd=ROOT,
                          capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert done.returncode == 0, done.stderr
    assert float(re.fullmatch(r"thd_pct = (\S+)\n", done.stdout)[1]) == pytest.approx(2.0, rel=1e-6)


def test_no_record_and_no_signoff_dir_fails(capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    code, out, err = measure(capsys, "--periods", PERIODS, "--samples", SAMPLES)
    assert code != 0 and out == "" and "SIGNOFF_DIR" in err


@pytest.mark.parametrize("rows", [SAMPLES - 1, SAMPLES + 2], ids=["one_short", "two_over"])
def test_record_of_other_length_fails(tmp_path, capsys, rows):
    path = write_record(tmp_path / "thd.txt", sine(rows))
    refused(capsys, path, "--periods", PERIODS, "--samples", SAMPLES, path, parts=(f"holds {rows} samples",))


def test_missing_file_fails(tmp_path, capsys):
    path = tmp_path / "thd.txt"
    refused(capsys, path, "--periods", PERIODS, "--samples", SAMPLES, path, parts=("no such file",))


@pytest.mark.parametrize("line, cause", [
    (" 2.00000000e-06  1.0e-06  3.0e-06 \n", "line 1 is not a time and a current"),
    (" 2.00000000e-06 \n", "line 1 is not a time and a current"),
    ("time i(vout)\n", "line 1 is not a time and a current"),
    (" 2.00000000e-06  1.0e-0x \n", "line 1 is not a time and a current"),
    (" 2.00000000e-06  nan \n", "line 1 holds"),
    (" 2.00000000e-06 -inf \n", "line 1 holds"),
], ids=["three_numbers", "one_number", "header", "garbled", "nan", "infinite"])
def test_bad_line_fails(tmp_path, capsys, line, cause):
    path = write_record(tmp_path / "thd.txt", np.sin(PHASE))
    path.write_text(line + path.read_text().split("\n", 1)[1])
    refused(capsys, path, "--periods", PERIODS, "--samples", SAMPLES, path, parts=(cause,))


def test_nan_sample_fails():
    samples = np.sin(PHASE[:SAMPLES])
    samples[100] = np.nan
    with pytest.raises(ValueError, match="no finite number"):
        thd.thd_percent(samples, PERIODS)


def test_non_uniform_spacing_fails(tmp_path, capsys):
    times = 2e-6 + PERIODS * 1e-6 / SAMPLES * np.arange(SAMPLES + 1)
    times[500] += 1e-3 * times[1] - 1e-3 * times[0]
    path = write_record(tmp_path / "thd.txt", np.sin(PHASE), times=times)
    refused(capsys, path, "--periods", PERIODS, "--samples", SAMPLES, path, parts=("not uniformly",))


def test_record_that_spans_other_than_p_periods_fails(tmp_path, capsys):
    # N rows that end on the point closing the last period, as a deck that forgets the extra point writes them
    path = write_record(tmp_path / "thd.txt", np.sin(PHASE[:SAMPLES]), step=PERIODS * 1e-6 / (SAMPLES - 1))
    refused(capsys, path, "--periods", PERIODS, "--samples", SAMPLES, path, parts=("not 31 periods of 1e-06 s",))


@pytest.mark.parametrize("periods, samples, cause", [
    (33, 1024, "33 periods is not a prime number"),
    (1, 1024, "1 periods is not a prime number"),
    (2, 1024, "take an odd prime"),
    (31, 1000, "1000 samples is not a power of two"),
    (31, 512, "harmonic 9 of 31 periods falls in bin 279, not below the Nyquist bin 256"),
], ids=["composite", "one", "two", "not_power_of_two", "above_nyquist"])
def test_bad_plan_fails(tmp_path, capsys, periods, samples, cause):
    path = write_record(tmp_path / "thd.txt", np.sin(2 * math.pi * periods * np.arange(samples + 1) / samples),
                        step=periods * 1e-6 / samples)
    refused(capsys, path, "--periods", periods, "--samples", samples, path, parts=(cause,))
    with pytest.raises(ValueError, match=re.escape(cause)):
        thd.thd_percent(np.sin(2 * math.pi * periods * np.arange(samples) / samples), periods)


@pytest.mark.parametrize("currents", [np.full(SAMPLES + 1, 10e-6), 10e-6 + 1e-12 * np.sin(PHASE), np.zeros(SAMPLES + 1)],
                         ids=["dc", "buried", "zero"])
def test_fundamental_too_small_fails(tmp_path, capsys, currents):
    path = write_record(tmp_path / "thd.txt", currents)
    refused(capsys, path, "--periods", PERIODS, "--samples", SAMPLES, path, parts=("too small to measure",))


# The measure refuses a fundamental not above a millionth of the record's peak (the floor in thd.py). These records
# hold a DC level of 10 uA, a fundamental of amplitude A and a second harmonic of A / 10. sin x + cos(2 x) / 10 is
# largest where cos x is zero, as its slope cos x (1 - 0.4 sin x) is nowhere else, so at x = pi / 2, where it is 0.9;
# sample 768 lies there, 31 x 768 / 1024 = 23.25 periods in, so the peak is 10 uA + 0.9 A. The fundamental then meets
# the floor at A = 1e-6 (10 uA + 0.9 A), which is A = 1e-11 / (1 - 0.9e-6) = 1.0000009e-11 A.
# 1.000001e-11 A lies above that by 1e-7 of itself and 1.0000008e-11 A as far below, while the FFT's rounding moves
# the fundamental by some 1e-11 of itself. Both lie above a millionth of the DC level alone, 1e-11 A, so the one below is
# refused only for the peak that the signal itself adds.
FLOOR_DC = 10e-6
FLOOR_AT = 1e-6 * FLOOR_DC / (1 - 0.9e-6)
JUST_ABOVE, JUST_BELOW = 1.000001e-11, 1.0000008e-11


def near_the_floor(amplitude):
    return FLOOR_DC + amplitude * np.sin(PHASE[:SAMPLES]) + 0.1 * amplitude * np.cos(2 * PHASE[:SAMPLES])


def test_the_amplitudes_bracket_the_floor():
    assert 1e-6 * FLOOR_DC < JUST_BELOW < FLOOR_AT < JUST_ABOVE
    assert JUST_ABOVE / FLOOR_AT - 1 == pytest.approx(1e-7, rel=0.01)
    assert 1 - JUST_BELOW / FLOOR_AT == pytest.approx(1e-7, rel=0.01)


def test_fundamental_just_above_the_floor_gives_its_second_harmonic():
    # the second harmonic at a tenth of the fundamental is 10 %
    assert thd.thd_percent(near_the_floor(JUST_ABOVE), PERIODS) == pytest.approx(10.0, rel=1e-6)


def test_fundamental_just_below_the_floor_is_refused():
    with pytest.raises(thd.RecordError, match="too small to measure"):
        thd.thd_percent(near_the_floor(JUST_BELOW), PERIODS)


def fourier_table(text):
    """ngspice's THD and the normalized magnitude of each harmonic from its one fourier table."""
    found = re.findall(r"THD: (\S+) %", text)
    assert len(found) == 1, text
    rows = re.findall(r"^ (\d+) +(\S+) +(\S+) +(\S+) +(\S+) +(\S+) *$", text, re.M)
    assert [int(row[0]) for row in rows] == list(range(10)), text
    return float(found[0]), {int(row[0]): float(row[4]) for row in rows}


def test_agrees_with_ngspice_fourier(tmp_path):
    done = decks.run(DECK, tmp_path)
    reference, magnitudes = fourier_table(done.stdout)

    measured = subprocess.run([sys.executable, "-m", "jalquad.measure.thd", "--periods", "31", "--samples", "1024"], cwd=ROOT,
                              capture_output=True, text=True, env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert measured.returncode == 0, measured.stderr
    value = float(re.fullmatch(r"thd_pct = (\S+)\n", measured.stdout)[1])

    # ngspice prints six digits; a factor of two, a lost harmonic or the second and third swapped are far outside
    assert value == pytest.approx(reference, rel=1e-4)
    found = thd.harmonics(thd.read_record(tmp_path / "thd.txt", SAMPLES, PERIODS), PERIODS)
    for order in (2, 3):
        assert found[order] == pytest.approx(magnitudes[order], rel=1e-4), order

    # the deck's hand values: 0.2u and 0.1u over 10.3u
    assert value == pytest.approx(100 * math.hypot(0.2, 0.1) / 10.3, rel=1e-4)
