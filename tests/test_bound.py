import math
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np
import pytest

from jalquad import kit
from jalquad.analysis import bound, devices

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "bound"
SKY130 = kit.load("sky130")
NMOS = bound.Mirror("nmos", 10e-6, 1, 10e-6, 2e-6)
PMOS = bound.Mirror("pmos", 10e-6, 2, 20e-6, 2e-6)


@pytest.mark.parametrize("ratios, leg, expected", [
    ((1,), 0, 4), ((2,), 0, 4.5), ((1, 0.5), 0, 5), ((1, 0.5), 1, 7.5), ((0.5, 1), 1, 5), ((0.5, 1), 0, 7.5)])
def test_geometry_factor(ratios, leg, expected):
    assert bound.geometry(ratios, leg) == pytest.approx(expected)


@pytest.mark.parametrize("ratios, leg", [((), 0), ((0,), 0), ((-1,), 0), ((1,), 1), ((math.nan,), 0)])
def test_geometry_refuses_a_leg_that_is_no_mirror(ratios, leg):
    with pytest.raises(ValueError):
        bound.geometry(ratios, leg)


def test_least_sigma_against_the_plans_hand_figure():
    # the plan: a 1 % ratio at 85 MHz and gm/ID 8 with r = 1 needs about 24.5 uA in a SKY130 NMOS mirror at Kn 1.13e18
    kn, pole, gm_id, current = 1.13e18, 85e6, 8, 24.5e-6
    hand = math.sqrt(pole * gm_id * (2 + 1 + 1 / 1) / (kn * current))
    found = bound.least_sigma(kn, pole, gm_id, current, bound.geometry((1,)))
    assert found == pytest.approx(hand, rel=1e-12)
    assert found == pytest.approx(0.01, rel=0.02)


@pytest.mark.parametrize("name", ["kn", "pole_hz", "gm_id", "current", "geometry"])
@pytest.mark.parametrize("value", [0, -1.0, math.inf, math.nan, "1e18"])
def test_least_sigma_refuses_a_figure_that_is_no_positive_number(name, value):
    figures = {"kn": 1.13e18, "pole_hz": 85e6, "gm_id": 8, "current": 24.5e-6, "geometry": 4} | {name: value}
    with pytest.raises(ValueError, match=name):
        bound.least_sigma(**figures)


def test_kn_at_one_point_near_the_hand_constant(tmp_path):
    point, = bound.measure(SKY130, [NMOS], tmp_path, workers=2)
    cox = bound.oxide(SKY130, tmp_path / "oxide")["nmos"]
    slope = devices.mismatch_slopes(SKY130)["nmos"]
    hand = 1 / (2 * math.pi * 2 / 3 * cox * slope ** 2)
    assert 1 / 1.5 < point.kn / hand < 1.5


def run_folder(tmp_path, run):
    """A run's folder as ngspice leaves it, from the case files: the repository ignores files named run.log."""
    folder = tmp_path / run
    folder.mkdir()
    shutil.copy(CASES / f"{run}_run.txt", folder / "run.log")
    if run == "nominal":
        shutil.copy(CASES / "nominal_impedance.txt", folder / "impedance.txt")
    return folder


def test_nominal_and_sample_runs_read_back(tmp_path):
    first, second = bound.read_nominal(run_folder(tmp_path, "nominal"), [NMOS, PMOS], SKY130.vdd)
    assert first["gm_id"] == pytest.approx(13.8947, rel=1e-5)
    assert first["pole"] == pytest.approx(121.8e6, rel=1e-3)
    assert second["ratio"] == pytest.approx(1.92072e-05 / 20e-6)
    sigmas = bound.read_spread(run_folder(tmp_path, "samples"), [NMOS, PMOS])
    assert sigmas == [pytest.approx(0.02755, rel=1e-3), pytest.approx(0.01708, rel=1e-3)]


def test_a_diode_outside_the_supply_is_left_out(tmp_path):
    folder = run_folder(tmp_path, "nominal")
    log = folder / "run.log"
    log.write_text(log.read_text().replace("vg_1 = 1.13574", "vg_1 = -0.2"))
    assert bound.read_nominal(folder, [NMOS, PMOS], SKY130.vdd)[1] is None


GARBLED = [
    ("nominal", "run.log", lambda text: text.replace("gm_0 = 0.000138947", "gm_0 = 0.0001389x7")),
    ("nominal", "run.log", lambda text: text.replace("vg_1 = 1.13574", "vg_1 = nan")),
    ("nominal", "run.log", lambda text: text + "iout_1 = 1.9e-05\n"),
    ("nominal", "run.log", lambda text: ""),
    ("nominal", "run.log", None),
    ("nominal", "impedance.txt", lambda text: text.replace("e+03", "e+O3", 1)),
    ("nominal", "impedance.txt", lambda text: "\n".join(" ".join(line.split()[:2]) for line in text.splitlines())),
    ("nominal", "impedance.txt", lambda text: ""),
    ("nominal", "impedance.txt", None),
    ("samples", "run.log", lambda text: text.replace("iout_1_39 = 1.97489E-05", "iout_1_39 = 1.97489E-O5")),
    ("samples", "run.log", lambda text: text.replace("iout_0_7 = ", "iout_0_7 = inf #", 1)),
    ("samples", "run.log", lambda text: ""),
    ("samples", "run.log", None),
]


@pytest.mark.parametrize("run, name, change", GARBLED, ids=[
    "gm-garbled", "vg-nan", "iout-twice", "log-empty", "log-missing", "impedance-garbled", "impedance-short",
    "impedance-empty", "impedance-missing", "samples-garbled", "samples-unparsed", "samples-empty", "samples-missing"])
def test_a_garbled_run_raises(tmp_path, run, name, change):
    folder = run_folder(tmp_path, run)
    if change is None:
        (folder / name).unlink()
    else:
        (folder / name).write_text(change((folder / name).read_text()))
    with pytest.raises(bound.BoundError):
        if run == "nominal":
            bound.read_nominal(folder, [NMOS, PMOS], SKY130.vdd)
        else:
            bound.read_spread(folder, [NMOS, PMOS])


def test_equal_copies_are_no_sample(tmp_path):
    folder = tmp_path / "samples"
    folder.mkdir()
    (folder / "run.log").write_text("".join(f"iout_0_{copy} = 9.7E-06\n" for copy in range(bound.SAMPLES)))
    with pytest.raises(bound.BoundError, match="drew no mismatch"):
        bound.read_spread(folder, [NMOS])


def single_pole(frequencies, corner):
    return 1 / np.abs(1 + 1j * frequencies / corner)


FREQUENCIES = np.logspace(2, 11, 181)


def test_pole_of_a_single_pole():
    assert bound.pole(FREQUENCIES, single_pole(FREQUENCIES, 3e7)) == pytest.approx(3e7, rel=0.01)


def test_pole_is_the_first_fall_of_two():
    impedance = single_pole(FREQUENCIES, 1e6) + 0.9 * single_pole(FREQUENCIES, 1e9) * (FREQUENCIES > 2e6)
    assert bound.pole(FREQUENCIES, impedance) == pytest.approx(1e6, rel=0.05)


@pytest.mark.parametrize("frequencies, impedance", [
    (FREQUENCIES, np.ones_like(FREQUENCIES)),
    (FREQUENCIES, single_pole(FREQUENCIES, 500)),
    (FREQUENCIES[::-1], single_pole(FREQUENCIES[::-1], 3e7)),
    (FREQUENCIES, np.where(FREQUENCIES > 1e4, np.nan, 1.0)),
    (FREQUENCIES[:1], np.ones(1))], ids=["flat", "near-start", "reversed", "nan", "one-point"])
def test_pole_raises_where_it_cannot_be_read(frequencies, impedance):
    with pytest.raises(bound.BoundError):
        bound.pole(frequencies, impedance)


@pytest.mark.parametrize("values, expected", [
    ([1, 2, 3, 4, 10], (2, 3, 4)), ([10, 4, 3, 2, 1], (2, 3, 4)),
    ([1, 2, 4, 8], (1.75, 3, 5)), ([8, 4, 2, 1], (1.75, 3, 5))], ids=["odd", "odd-reversed", "even", "even-reversed"])
def test_quartiles_in_either_order(values, expected):
    assert bound.quartiles(values) == pytest.approx(expected)


def test_quartiles_refuse_too_few_points():
    with pytest.raises(bound.BoundError):
        bound.quartiles([1, 2, 3])


def points(sigmas, gm_ids):
    return [bound.Point(NMOS, gm_id=gm_id, pole=100e6, ratio=0.97, sigma=sigma) for sigma, gm_id in zip(sigmas, gm_ids)]


@pytest.mark.parametrize("order", [1, -1], ids=["rising", "falling"])
def test_summary_takes_median_and_extremes_in_either_order(order):
    found = points([0.01, 0.02, 0.03, 0.05, 0.08][::order], [4.5, 6, 9, 12, 19][::order])
    summary = bound.summary(found, cox=8e-3)
    middle = found[2]
    assert summary["kn"] == pytest.approx(sorted(point.kn for point in found)[2])
    assert summary["avt"] == pytest.approx(sorted(point.avt for point in found)[2])
    assert summary["kn"] == pytest.approx(100e6 * 9 * 4 / (0.03 ** 2 * 10e-6)) == middle.kn
    assert (summary["gm_id_low"], summary["gm_id_high"], summary["points"]) == (4.5, 19, 5)
    assert summary["hand"] == pytest.approx(1 / (2 * math.pi * 2 / 3 * 8e-3 * summary["avt"] ** 2))


@pytest.mark.parametrize("instances, seeds, expected", [
    (4e-3, 5e-3, "instance"), (5e-3, 4e-3, "instance"), (0.0, 5e-3, "run")])
def test_draw_per_instance_or_per_run(instances, seeds, expected):
    assert bound.draw("device", instances, seeds) == expected


@pytest.mark.parametrize("instances, seeds", [(2e-3, 6e-3), (6e-3, 2e-3), (5e-3, 0.0)])
def test_draw_undecided_raises(instances, seeds):
    with pytest.raises(bound.BoundError):
        bound.draw("device", instances, seeds)


@pytest.mark.parametrize("name, expected", [("oxide_sky130", (8.3248e-3, 8.1634e-3)), ("oxide_sg13g2", (4.6503e-3, 4.9721e-3))])
def test_oxide_of_bsim4_and_psp(name, expected):
    found = bound.read_oxide(CASES / f"{name}.txt", ["nmos", "pmos"])
    assert (found["nmos"], found["pmos"]) == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("change", [
    lambda text: text.replace("7.4256e-09", "?????????"),
    lambda text: text.replace("model of pmos", "model of"),
    lambda text: text.replace("7.4256e-09", "7.4256e-O9"),
    lambda text: text.replace("epsroxo                   3.9", "epsroxo                   0", 1),
    lambda text: ""], ids=["no-thickness", "no-mark", "garbled", "zero", "empty"])
def test_oxide_raises_where_it_cannot_be_read(tmp_path, change):
    log = tmp_path / "run.log"
    log.write_text(change((CASES / "oxide_sg13g2.txt").read_text()))
    with pytest.raises(bound.BoundError):
        bound.read_oxide(log, ["nmos", "pmos"])


def test_oxide_without_its_run_raises(tmp_path):
    with pytest.raises(bound.BoundError, match="missing"):
        bound.read_oxide(tmp_path / "run.log", ["nmos", "pmos"])


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_grid_spans_the_kits_lengths_in_fingers_it_allows(kit_name):
    chosen = kit.load(kit_name)
    mirrors = bound.grid(chosen)
    for role, device in chosen.devices.items():
        own = [mirror for mirror in mirrors if mirror.role == role]
        assert min(mirror.length for mirror in own) == pytest.approx(device.lmin)
        assert max(mirror.length for mirror in own) == pytest.approx(bound.LONGEST)
        assert all(device.wmin <= mirror.width / mirror.fingers <= device.wmax for mirror in own)
        assert max(mirror.width for mirror in own) <= bound.WIDEST


def test_batches_keep_the_order_within_the_instance_count():
    mirrors = [NMOS, PMOS] * 40
    groups = bound.batches(mirrors, lambda mirror: bound.SAMPLES * mirror.instances)
    assert [mirror for group in groups for mirror in group] == mirrors
    assert all(sum(bound.SAMPLES * mirror.instances for mirror in group) <= bound.INSTANCES for group in groups)
    assert len(groups) > 1


def test_constant_reads_the_data_file():
    assert bound.constant("sky130", "nmos", CASES / "bound.toml") == 1.2e18


def test_constant_of_the_committed_file():
    committed = tomllib.loads((ROOT / "doc" / "bound.toml").read_text())
    for kit_name in ("sky130", "sg13g2"):
        for polarity in ("nmos", "pmos"):
            assert bound.constant(kit_name, polarity) == committed[kit_name][polarity]["kn"] > 0


@pytest.mark.parametrize("kit_name, polarity", [("nokit", "nmos"), ("sky130", "pmos"), ("sky130", "ngspice")])
def test_constant_of_a_missing_kit_or_device_raises(kit_name, polarity):
    with pytest.raises(bound.BoundError):
        bound.constant(kit_name, polarity, CASES / "bound.toml")


def test_constant_of_nokit_in_the_committed_file_raises():
    with pytest.raises(bound.BoundError, match="nokit"):
        bound.constant("nokit", "nmos")


@pytest.mark.parametrize("value", ['"1.2e18"', "nan", "-1.2e18", "0", "true", "1.2e18e"])
def test_constant_that_is_no_positive_number_raises(tmp_path, value):
    path = tmp_path / "bound.toml"
    path.write_text((CASES / "bound.toml").read_text().replace("kn = 1.2e18", f"kn = {value}"))
    with pytest.raises(bound.BoundError):
        bound.constant("sky130", "nmos", path)


def test_constant_without_data_file_raises(tmp_path):
    with pytest.raises(bound.BoundError, match="missing"):
        bound.constant("sky130", "nmos", tmp_path / "bound.toml")


def test_data_file_keeps_the_other_kits_table(tmp_path):
    path = tmp_path / "bound.toml"
    bound.write_data(path, "sky130", {"minutes": 4.5, "nmos": {"kn": 1.3e18, "lengths": [3.5e-07, 8e-06]}})
    bound.write_data(path, "sg13g2", {"minutes": 3.0, "nmos": {"kn": 1.2e18}})
    bound.write_data(path, "sky130", {"minutes": 5.0, "nmos": {"kn": 1.4e18}})
    text = path.read_text()
    assert text.startswith("# Generated by python -m jalquad.analysis.bound")
    assert tomllib.loads(text) == {"sg13g2": {"minutes": 3.0, "nmos": {"kn": 1.2e18}},
                                   "sky130": {"minutes": 5.0, "nmos": {"kn": 1.4e18}}}


def test_data_file_refuses_a_value_that_is_no_number(tmp_path):
    with pytest.raises(bound.BoundError):
        bound.write_data(tmp_path / "bound.toml", "sky130", {"nmos": {"kn": math.nan}})


def test_document_of_the_committed_file():
    text = bound.render(bound.read_data(ROOT / "doc" / "bound.toml"), Path("doc/bound.toml"))
    assert text.startswith("<!-- Generated by python -m jalquad.analysis.bound")
    assert text == (ROOT / "doc" / "bound.md").read_text()
    for heading in ("### SKY130", "### SG13G2", "## Against the plan"):
        assert heading in text


def test_document_of_a_kit_without_a_device_raises():
    with pytest.raises(bound.BoundError):
        bound.render(bound.read_data(CASES / "bound.toml"), CASES / "bound.toml")


def make(*arguments):
    # drop the variables of a make that runs the tests, so that this make prints no "Entering directory" line
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    return subprocess.run([shutil.which("make"), "-n", "-o", ".venv/installed", f"PYTHON={sys.executable}", *arguments],
                          cwd=ROOT, capture_output=True, text=True, env=environment)


def test_make_bound_runs_one_kit_with_its_workers():
    done = make("bound", "KIT=sg13g2", "WORKERS=4")
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip().splitlines() == [f"{sys.executable} -m jalquad.analysis.bound --kit sg13g2 --workers 4"]


def test_make_bound_refuses_nokit():
    done = make("bound", "KIT=nokit")
    assert done.returncode != 0
    assert "KIT='nokit' is not a known kit" in done.stderr
