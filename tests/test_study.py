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


PSP = ("@n.xdut.xml1n1.nsg13_hv_nmos[ids] = 5.0e-06\n"
       "@n.xdut.xml1n1.nsg13_hv_nmos[vdss] = 1.2e-01\n"
       "@n.xdut.xml1p1.nsg13_hv_pmos[ids] = 5.0e-06\n"
       "@n.xdut.xml1p1.nsg13_hv_pmos[vdss] = 2.0e-01\n")


def test_probes_of_reads_the_psp_names_as_the_studys():
    found = study.probes_of(PSP, [device("ml1n1"), device("ml1p1", "pmos")], ("id", "vdsat"), "sg13g2")
    assert found == {"ml1n1": {"id": 5e-6, "vdsat": 0.12}, "ml1p1": {"id": 5e-6, "vdsat": 0.2}}


@pytest.mark.parametrize("text, kit_name", [(PROBES, "sg13g2"), (PSP, "sky130")], ids=["bsim4_on_sg13g2", "psp_on_sky130"])
def test_probes_of_refuses_another_kits_letter(text, kit_name):
    with pytest.raises(study.StudyError, match="not under @"):
        study.probes_of(text, [device("ml1n1"), device("ml1p1", "pmos")], ("id", "vds"), kit_name)


def test_instance_probes_name_each_kits_figures():
    from jalquad import kit
    one = [device("ml1n1")]
    assert study.instance_probes(kit.load("sg13g2"), one, ("id", "vdsat", "gm")) == [
        "print @n.xdut.xml1n1.nsg13_hv_nmos[ids]", "print @n.xdut.xml1n1.nsg13_hv_nmos[vdss]",
        "print @n.xdut.xml1n1.nsg13_hv_nmos[gm]"]
    assert study.instance_probes(kit.load("sky130"), one, ("id",)) == ["print @m.xdut.xml1n1.msky130_fd_pr__nfet_01v8_lvt[id]"]


def test_device_figures_add_the_psp_overlaps_and_junction():
    assert study.device_figures("sky130") == ("id", "vds", "vdsat", "gm", "cgg", "cdd")
    assert study.device_figures("sg13g2") == ("id", "vds", "vdsat", "gm", "cgg", "cgsol", "cgdol", "cdd", "cjd")
    bias = {"cgg": 2e-15, "cgsol": 0.4e-15, "cgdol": 0.3e-15, "cdd": -1e-18, "cjd": 0.5e-15}
    assert study.capacitances("sg13g2", bias) == (pytest.approx(2.7e-15), pytest.approx(0.801e-15))
    assert study.capacitances("sky130", bias) == (pytest.approx(2e-15), pytest.approx(1e-18))


@pytest.mark.parametrize("call", [study.table, study.probe_names, study.device_figures],
                         ids=["table", "probe_names", "device_figures"])
def test_a_kit_without_sizes_or_probes_is_refused(call):
    with pytest.raises(study.StudyError, match="nokit"):
        call("nokit")
