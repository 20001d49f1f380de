from pathlib import Path
from types import SimpleNamespace

import pytest

from jalquad.analysis import study

CASES = Path(__file__).resolve().parent / "cases" / "sizing"


def device(name, polarity="nmos", area=1e-12):
    return SimpleNamespace(name=name, unit=SimpleNamespace(polarity=polarity, area=area))


def outputs(gain, offset=0.2e-6):
    return [offset] + [offset + gain * x * y / (8 * study.IB) for x, y in study.POINTS]


def test_gain_ratios_of_the_ideal_product_are_one():
    assert study.gain_ratios(outputs(1.0)) == pytest.approx([1.0] * 4, rel=1e-12)


def test_gain_ratios_of_a_doubled_product_are_two():
    assert study.gain_ratios(outputs(2.0)) == pytest.approx([2.0] * 4, rel=1e-12)


@pytest.mark.parametrize("count", [4, 6])
def test_gain_ratios_fail_for_a_wrong_count(count):
    with pytest.raises(study.StudyError, match=f"{count} currents, not 5"):
        study.gain_ratios((outputs(1.0) * 2)[:count])


def test_read_columns_reads_a_table_and_skips_blank_lines():
    found = study.read_columns(CASES / "columns" / "table.txt", 3)
    assert found.tolist() == [[0.4, 1e-6, 1e-5], [0.5, 3e-6, 3e-5], [0.6, 5e-6, 5e-5]]


@pytest.mark.parametrize("name, message", [
    ("absent.txt", "is missing"), ("garbled.txt", "line 2 is not 3 numbers"), ("short.txt", "line 2 holds 2 numbers, not 3"),
    ("long.txt", "line 2 holds 4 numbers, not 3"), ("empty.txt", "holds no rows"), ("blank.txt", "holds no rows")],
    ids=["missing", "garbled", "short", "long", "empty", "blank"])
def test_read_columns_fails(name, message):
    with pytest.raises(study.StudyError, match=message):
        study.read_columns(CASES / "columns" / name, 3)


@pytest.mark.parametrize("name", ["nan.txt", "inf.txt"], ids=["nan", "inf"])
def test_read_columns_fails_for_a_value_that_is_not_finite(name):
    with pytest.raises(study.StudyError):
        study.read_columns(CASES / "columns" / name, 3)


def marked(*marks):
    return "Circuit: mul4q\n" + "".join(f"point = {mark}\niout = {mark}.5e-06\n" for mark in marks)


def test_split_points_gives_the_text_after_each_mark():
    parts = study.split_points(marked(0, 1), 2)
    assert [part.strip() for part in parts] == ["iout = 0.5e-06", "iout = 1.5e-06"]


@pytest.mark.parametrize("log, count", [(marked(1, 0), 2), (marked(1), 2), (marked(0, 1), 3), (marked(0, 1), 1),
                                        (marked(0, 0), 2), ("Circuit: mul4q\n", 1)],
                         ids=["out_of_order", "missing", "too_few", "too_many", "repeated", "none"])
def test_split_points_fails_for_marks_out_of_order_or_missing(log, count):
    with pytest.raises(study.StudyError, match="the run marked points"):
        study.split_points(log, count)


PROBES = ("@m.xdut.xml1n1.msky130_fd_pr__nfet_01v8_lvt[id] = 5.0e-06\n"
          "@m.xdut.xml1n1.msky130_fd_pr__nfet_01v8_lvt[vds] = 4.5e-01\n"
          "@m.xdut.xml1p1.msky130_fd_pr__pfet_01v8_lvt[id] = -5.0e-06\n"
          "@m.xdut.xml1p1.msky130_fd_pr__pfet_01v8_lvt[vds] = -6.0e-01\n")


def test_probes_of_reads_each_devices_parameters():
    found = study.probes_of(PROBES, [device("ml1n1"), device("ml1p1", "pmos")], ("id", "vds"))
    assert found == {"ml1n1": {"id": 5e-6, "vds": 0.45}, "ml1p1": {"id": -5e-6, "vds": -0.6}}


@pytest.mark.parametrize("text, message", [
    (PROBES.replace("pfet_01v8_lvt[vds]", "pfet_01v8_lvt[gm]"), "no vds of ml1p1"),
    ("".join(PROBES.splitlines(keepends=True)[2:]), "no id, vds of ml1n1")],
    ids=["parameter", "device"])
def test_probes_of_fails_for_a_device_without_a_parameter(text, message):
    with pytest.raises(study.StudyError, match=message):
        study.probes_of(text, [device("ml1n1"), device("ml1p1", "pmos")], ("id", "vds"))


def test_probes_of_fails_for_a_value_that_is_no_number():
    with pytest.raises((study.StudyError, ValueError)):
        study.probes_of(PROBES.replace("4.5e-01", "4.5e-O1"), [device("ml1n1"), device("ml1p1", "pmos")], ("id", "vds"))
