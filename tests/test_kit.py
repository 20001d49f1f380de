import dataclasses
import os
import tomllib
from pathlib import Path

import pytest

from jalquad import kit

SIGNOFF = Path(__file__).parent.parent / "signoff"


def test_load_gives_sky130():
    sky130 = kit.load("sky130")
    assert (sky130.name, sky130.pdk, sky130.grid) == ("sky130", "sky130A", 5)
    assert sky130.layers["met1"] == (68, 20)
    assert sky130.labels["met1"] == (68, 5)
    assert sky130.rules["poly_width"] == 150
    assert sky130.device("nmos").name == "sky130_fd_pr__nfet_01v8_lvt"
    assert sky130.device("pmos").name == "sky130_fd_pr__pfet_01v8_lvt"


def test_load_gives_sg13g2():
    sg13g2 = kit.load("sg13g2")
    assert (sg13g2.name, sg13g2.pdk, sg13g2.grid, sg13g2.vdd, sg13g2.output_level) == ("sg13g2", "ihp-sg13g2", 5, 3.3, 0.60)
    assert sg13g2.layers["met1"] == (8, 0)
    assert sg13g2.labels["met1"] == (8, 25)
    assert sg13g2.device("nmos").name == "sg13_hv_nmos"
    assert sg13g2.device("pmos").name == "sg13_hv_pmos"
    assert sg13g2.device("nmos").lmin == 0.45e-6
    assert sg13g2.section("ss") == "mos_ss"
    assert sg13g2.section("ss", mismatch=True) == "mos_ss_mismatch"
    assert sg13g2.models == Path(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech/ngspice/models/cornerMOShv.lib")
    assert sg13g2.models.is_file()


def test_sg13g2_spiceinit_names_the_kit_folder():
    lines = kit.load("sg13g2").spiceinit_lines()
    osdi = [line for line in lines if line.startswith("osdi")]
    assert osdi and all(str(Path(os.environ["PDK_ROOT"], "ihp-sg13g2")) in line for line in osdi)


def test_load_gives_one_kit_object():
    assert kit.load("sky130") is kit.load("sky130")


def test_models_lie_under_pdk_root():
    models = kit.load("sky130").models
    assert models == Path(os.environ["PDK_ROOT"], "sky130A", "libs.tech/combined/sky130.lib.spice")
    assert models.is_file()


@pytest.mark.parametrize("name, shown", [("nokit", "'nokit'"), (["sky130"], "['sky130']"), (None, "None"), ("", "''")],
                         ids=["unknown", "list", "none", "empty"])
def test_unknown_kit_is_refused(name, shown):
    with pytest.raises(ValueError) as error:
        kit.load(name)
    assert shown in str(error.value)
    assert "the known kits are sg13g2, sky130" in str(error.value)


@pytest.mark.parametrize("name, limits", [("sky130", "sqloop_sky130.limits.toml"), ("sky130", "mul4q_sky130.limits.toml"),
                                          ("sg13g2", "sqloop_sg13g2.limits.toml"), ("sg13g2", "mul4q_sg13g2.limits.toml")])
def test_corners_match_signoff(name, limits):
    entries = tomllib.loads((SIGNOFF / limits).read_text())["corner"]
    expected = [{"res": "typ", "cap": "typ", **entry} for entry in entries]
    assert [dataclasses.asdict(corner) for corner in kit.load(name).corners] == expected


def test_models_need_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        kit.load("sky130").models


def test_models_need_kit_folder(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError) as error:
        kit.load("sky130").models
    assert "sky130A" in str(error.value)
    assert str(tmp_path) in str(error.value)


def test_models_need_model_library(monkeypatch, tmp_path):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(RuntimeError, match="sky130.lib.spice"):
        kit.load("sky130").models
