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


def models_kit(root):
    return SimpleNamespace(pdk_root=root, devices=KIT.devices)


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
