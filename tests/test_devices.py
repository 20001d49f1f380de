from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from jalquad import kit
from jalquad.analysis import devices, study

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
KIT = kit.load("sky130")


TABLE = np.array([[0.4, 1e-6, 10e-6], [0.5, 3e-6, 30e-6], [0.6, 5e-6, 50e-6]])


def test_at_current_interpolates_between_rows():
    gate, efficiency = devices.at_current(TABLE, 2e-6)
    assert gate == pytest.approx(0.45) and efficiency == pytest.approx(20e-6 / 2e-6)


def test_at_current_takes_a_pmos_gate_by_its_magnitude():
    gate, efficiency = devices.at_current(TABLE * [-1, 1, 1], 4e-6)
    assert gate == pytest.approx(0.55) and efficiency == pytest.approx(40e-6 / 4e-6)


@pytest.mark.parametrize("current, expected", [(1.001e-6, 0.4), (4.999e-6, 0.6)], ids=["low", "high"])
def test_at_current_just_inside_the_table(current, expected):
    assert devices.at_current(TABLE, current)[0] == pytest.approx(expected, abs=1e-3)


@pytest.mark.parametrize("current", [0.999e-6, 5.001e-6], ids=["below", "above"])
def test_at_current_fails_outside_the_table(current):
    with pytest.raises(study.StudyError, match="does not reach"):
        devices.at_current(TABLE, current)


def test_at_current_fails_for_a_falling_table():
    falling = np.array([[0.9, 40e-6, 300e-6], [0.7, 10e-6, 120e-6], [0.5, 1e-6, 20e-6], [0.3, 0.01e-6, 0.3e-6]])
    with pytest.raises(study.StudyError):
        devices.at_current(falling, 5e-6)


def models_kit(root, name="sky130"):
    return SimpleNamespace(name=name, pdk_root=root, devices=kit.load(name).devices if name in kit.known() else KIT.devices)


def test_mismatch_slopes_read_the_kits_parameters_in_volt_metres():
    found = devices.mismatch_slopes(models_kit(CASES / "pdk"))
    assert found == {"nmos": pytest.approx(5.456e-9), "pmos": pytest.approx(1.089e-8)}


MODELS = "libs.tech/combined/continuous/models_global.spice"


@pytest.mark.parametrize("old, new, message", [
    ("pfet_01v8_lvt =", "pfet_01v8 =", "gives no sw_mm_vth0_sky130_fd_pr__pfet_01v8_lvt"),
    ("5.456e-03", "5.456e-O3", "sw_mm_vth0_sky130_fd_pr__nfet_01v8_lvt = '5.456e-O3' is no number")],
    ids=["missing", "garbled"])
def test_mismatch_slopes_fail_for_a_missing_or_garbled_parameter(tmp_path, old, new, message):
    (tmp_path / MODELS).parent.mkdir(parents=True)
    (tmp_path / MODELS).write_text((CASES / "pdk" / MODELS).read_text().replace(old, new))
    with pytest.raises(study.StudyError, match=message):
        devices.mismatch_slopes(models_kit(tmp_path))


def test_mismatch_slopes_fail_without_the_models(tmp_path):
    with pytest.raises(study.StudyError, match="are missing"):
        devices.mismatch_slopes(models_kit(tmp_path))


SG13G2_MODELS = "libs.tech/ngspice/models/sg13g2_moshv_mismatch.lib"


def test_sg13g2_slopes_are_its_delvto_parameters_in_volt_metres():
    found = devices.mismatch_slopes(models_kit(CASES / "pdk_sg13g2", "sg13g2"))
    assert found == {"nmos": pytest.approx(7e-9), "pmos": pytest.approx(4.5e-9)}


def test_sg13g2_names_the_rest_of_its_mismatch():
    found = devices.other_mismatch(models_kit(CASES / "pdk_sg13g2", "sg13g2"))
    assert found == {"nmos": {"current factor": pytest.approx(0.005), "W": pytest.approx(3e-9), "L": pytest.approx(3e-9)},
                     "pmos": {"current factor": pytest.approx(0.004), "W": pytest.approx(3e-9), "L": pytest.approx(3e-9)}}
    assert devices.other_mismatch(models_kit(CASES / "pdk")) == {}


def test_sg13g2_slopes_fail_for_a_missing_parameter(tmp_path):
    (tmp_path / SG13G2_MODELS).parent.mkdir(parents=True)
    text = (CASES / "pdk_sg13g2" / SG13G2_MODELS).read_text().replace("pmos_delvto_mm", "pmos_delvto")
    (tmp_path / SG13G2_MODELS).write_text(text)
    with pytest.raises(study.StudyError, match="gives no sg13g2_hv_pmos_delvto_mm"):
        devices.mismatch_slopes(models_kit(tmp_path, "sg13g2"))


def test_a_kit_without_mismatch_parameters_is_refused():
    with pytest.raises(study.StudyError, match="no threshold mismatch parameter for the devices of nokit"):
        devices.mismatch_slopes(models_kit(CASES / "pdk", "nokit"))


def flat_tables(kit_name):
    vgs = np.linspace(0.0, 3.3, 331)
    ids = 1e-9 * np.exp(vgs / 0.1)
    table = np.column_stack([vgs, ids, np.gradient(ids, vgs)])
    return {f"{role}_{corner.name}": table for role in ("nmos", "pmos") for corner in kit.load(kit_name).corners}


def test_sg13g2_device_section_names_its_parameters_and_the_rest():
    sg13g2 = kit.load("sg13g2")
    others = devices.other_mismatch(models_kit(CASES / "pdk_sg13g2", "sg13g2"))
    lines = devices.device_section(sg13g2, {"nmos": 7e-9, "pmos": 4.5e-9}, {"nmos": 6.9e-3, "pmos": 4.6e-3},
                                   flat_tables("sg13g2"), study.table("sg13g2"), others)
    assert "The kit's mismatch is a threshold shift of sg13g2_hv_{n,p}mos_delvto_mm / sqrt(W L) on each instance." in lines[2]
    assert "| sg13_hv_nmos | 7.000 | 6.90 |" in lines
    assert "| sg13_hv_pmos | 0.40 | 3.0 | 3.0 |" in lines
    text = "\n".join(devices.device_section(KIT, {"nmos": 5.456e-9, "pmos": 1.089e-8}, {"nmos": 5.3e-3, "pmos": 1.05e-2},
                                            flat_tables("sky130"), study.table("sky130")))
    assert "sw_mm_vth0 / sqrt(W L)" in text and "current factor" not in text
