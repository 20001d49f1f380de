import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from jalquad import configuration
from jalquad.analysis import crossings
from jalquad.analysis.crossings import Crossing, CrossingError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "crossings"
FAKE = CASES / "signoff"
CONFIG = CASES / "config.toml"


def locked(kit_name, block="mul4q"):
    return configuration.read(ROOT / "signoff" / f"{block}_{kit_name}.limits.toml")["corner"]


@pytest.fixture
def root(monkeypatch):
    monkeypatch.chdir(ROOT)
    monkeypatch.setenv("CROSSINGS_CASES", str(CASES / "runs"))


def law_block(tmp_path, names):
    table = configuration.read(CONFIG)
    found = {crossing.name: crossing for crossing in crossings.crossings("sky130", table["corner"])}
    return crossings.Block("sqloop", "law", CONFIG, tmp_path / "sqloop.toml", table, [found[name] for name in names],
                           crossings.bench_rows(table, "law"))


@pytest.mark.parametrize("kit_name, passives, supplies", [("sky130", {"low", "high"}, {1.71, 1.89}),
                                                          ("sg13g2", {"bcs", "wcs"}, {2.97, 3.63})])
def test_each_kit_has_forty_crossings(kit_name, passives, supplies):
    found = crossings.crossings(kit_name, locked(kit_name))
    assert len(found) == 40
    assert len({crossing.name for crossing in found}) == 40
    assert {crossing.process for crossing in found} == {"tt", "ss", "ff", "sf", "fs"}
    assert {crossing.passive for crossing in found} == passives
    assert {crossing.vdd for crossing in found} == supplies
    assert {crossing.temp for crossing in found} == {-40, 85}
    for process in ("tt", "ss", "ff", "sf", "fs"):
        assert len([crossing for crossing in found if crossing.process == process]) == 8


def test_sky130_takes_both_orders_of_the_passive_pairing():
    found = set(crossings.crossings("sky130", locked("sky130")))
    assert Crossing("ss_high_1v71_cold", "ss", "high", 1.71, -40) in found
    assert Crossing("ss_low_1v89_hot", "ss", "low", 1.89, 85) in found
    assert Crossing("ff_low_1v89_cold", "ff", "low", 1.89, -40) in found
    assert Crossing("ff_high_1v71_hot", "ff", "high", 1.71, 85) in found
    assert Crossing("sf_low_1v71_hot", "sf", "low", 1.71, 85) in found
    assert Crossing("tt_high_1v89_cold", "tt", "high", 1.89, -40) in found


def test_sg13g2_takes_both_orders_of_the_passive_pairing():
    found = set(crossings.crossings("sg13g2", locked("sg13g2")))
    assert Crossing("ss_wcs_2v97_hot", "ss", "wcs", 2.97, 85) in found
    assert Crossing("ss_bcs_3v63_cold", "ss", "bcs", 3.63, -40) in found
    assert Crossing("ff_bcs_3v63_cold", "ff", "bcs", 3.63, -40) in found
    assert Crossing("ff_wcs_2v97_hot", "ff", "wcs", 2.97, 85) in found
    assert Crossing("fs_bcs_2v97_cold", "fs", "bcs", 2.97, -40) in found


def test_a_crossing_moves_res_and_cap_together():
    corner = Crossing("ff_wcs_2v97_hot", "ff", "wcs", 2.97, 85).corner()
    assert corner == {"name": "ff_wcs_2v97_hot", "process": "ff", "vdd": 2.97, "temp": 85, "res": "wcs", "cap": "wcs"}


@pytest.mark.parametrize("kit_name", ["sky130", "sg13g2"])
def test_both_blocks_cross_the_same_corners(kit_name):
    assert crossings.crossings(kit_name, locked(kit_name, "sqloop")) == crossings.crossings(kit_name, locked(kit_name))


def test_kit_without_crossings_is_named():
    with pytest.raises(CrossingError, match="kit 'nokit' has no crossings; the kits with crossings are sg13g2, sky130"):
        crossings.crossings("nokit", locked("sky130"))


def test_make_crossings_of_nokit_writes_nothing(tmp_path, capsys):
    assert crossings.main(["--kit", "nokit", "--root", str(tmp_path / "runs"), "--out", str(tmp_path / "nokit.md")]) == 1
    assert "kit 'nokit' has no crossings" in capsys.readouterr().err
    assert list(tmp_path.iterdir()) == []


def test_corners_with_one_supply_give_no_ends():
    corners = [{"name": "tt", "process": "tt", "vdd": 1.8, "temp": -40}, {"name": "hot", "process": "tt", "vdd": 1.8, "temp": 85}]
    with pytest.raises(CrossingError, match="give vdd no two ends"):
        crossings.crossings("sky130", corners)


def test_values_of_one_run():
    found = crossings.read_values(CASES / "runs" / "ss_high_1v71_cold" / "values.csv", "ss_high_1v71_cold")
    assert found == {"square_law": [1.162, 1.1373], "linear_term": [0.96663, 0.97012], "quiescent": [0.98292],
                     "square_law_stretch": [1.162, 1.1373]}


@pytest.mark.parametrize("name, words", [
    ("missing.csv", "cannot be read"),
    ("garbled.csv", "does not begin with the columns row, where, value, unit, netlist"),
    ("binary.csv", "does not begin with the columns"),
    ("ragged.csv", "line 2 is not row, where, value, unit, netlist"),
    ("no_number.csv", "line 2 holds no number: 'abc'"),
    ("elsewhere.csv", "line 2 lies at 'ss_cold', not at ss_high_1v71_cold"),
    ("schematic.csv", "line 2 was not simulated on the extracted netlist"),
])
def test_damaged_values_are_refused(name, words):
    with pytest.raises(CrossingError, match=words):
        crossings.read_values(CASES / name, "ss_high_1v71_cold")


def test_limits_come_from_the_configuration():
    rows = crossings.bench_rows(configuration.read(CONFIG), "law")
    assert [(row["name"], row.get("min"), row.get("max")) for row in rows] == [
        ("square_law", 0.8, 1.2), ("linear_term", 0.9, 1.1), ("quiescent", 0.9, 1.1), ("square_law_stretch", 0.9, 1.1)]
    with pytest.raises(CrossingError, match="no row of the configuration reads a figure of the dc bench"):
        crossings.bench_rows(configuration.read(CONFIG), "dc")


def test_value_just_past_a_limit_misses():
    row = {"name": "linear_term", "min": 0.9, "max": 1.1}
    judged = crossings.judge(row, [0.90412, 0.89999])
    assert (judged.value, judged.met) == (0.89999, False)
    assert judged.margin == pytest.approx(-0.0001)
    on_the_limit = crossings.judge(row, [0.9, 1.1])
    assert on_the_limit.met and on_the_limit.margin == pytest.approx(0)


def test_one_sided_limit_is_a_share_of_its_size():
    judged = crossings.judge({"name": "supply_current", "max": 100}, [97.426, 80.0])
    assert judged.value == 97.426 and judged.met
    assert judged.margin == pytest.approx(0.02574)


def test_run_that_gave_no_value_is_refused():
    rows = crossings.bench_rows(configuration.read(CONFIG), "law")
    values = crossings.read_values(CASES / "runs" / "ff_low_1v89_hot" / "values.csv", "ff_low_1v89_hot")
    told = crossings.statuses((CASES / "runs" / "ff_low_1v89_hot" / "stdout.txt").read_text())
    with pytest.raises(CrossingError, match="sqloop at ff_low_1v89_hot gave no value of row quiescent"):
        crossings.judge_run(rows, values, told, "sqloop at ff_low_1v89_hot")


def test_verdict_that_disagrees_with_signoff_is_refused():
    rows = crossings.bench_rows(configuration.read(CONFIG), "law")
    values = crossings.read_values(CASES / "runs" / "fs_low_1v71_cold" / "values.csv", "fs_low_1v71_cold")
    told = crossings.statuses((CASES / "runs" / "fs_low_1v71_cold" / "stdout.txt").read_text())
    assert not crossings.judge_run(rows, values, told, "here")["linear_term"].met
    with pytest.raises(CrossingError, match="signoff found row linear_term met, but its values miss the limits"):
        crossings.judge_run(rows, values, {**told, "linear_term": "met"}, "here")
    del told["quiescent"]
    with pytest.raises(CrossingError, match="signoff printed no verdict on row quiescent"):
        crossings.judge_run(rows, values, told, "here")


def test_generated_configuration_keeps_all_but_the_faults(tmp_path, root):
    own = tomllib.loads(CONFIG.read_text())
    locked = configuration.read(CONFIG)["corner"]
    added = crossings.crossings("sky130", locked)
    text = crossings.configuration_text(own, added, CONFIG, "python -m jalquad.analysis.crossings --kit sky130", locked)
    assert text.startswith(f"# Generated by python -m jalquad.analysis.crossings --kit sky130 from {CONFIG}; do not edit.")
    table = tomllib.loads(text)
    assert "fault" not in table
    assert table["include"] == own["include"] and table["cell"] == own["cell"] and table["spec"] == own["spec"]
    assert table["corner"] == [crossing.corner() for crossing in added]
    path = tmp_path / "sqloop.toml"
    path.write_text(text)
    done = subprocess.run(["signoff", "validate", str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


def test_rows_that_set_their_own_supply_or_temperature_are_left_out(tmp_path, root):
    own = tomllib.loads(CONFIG.read_text())
    crossing = {"name": "square_cold", "figure": "law.square_ratio", "min": 0.9, "corners": ["tt"],
                "at": {"vdd": 1.71, "temp": -40}, "reason": "a crossing of its own"}
    locked = configuration.read(CONFIG)["corner"]
    added = crossings.crossings("sky130", locked)
    text = crossings.configuration_text(dict(own, spec=own["spec"] + [crossing]), added, CONFIG, "make crossings", locked)
    assert tomllib.loads(text)["spec"] == own["spec"]
    assert crossings.for_crossings({"spec": [crossing, {"name": "kept"}]}, locked) == {"spec": [{"name": "kept"}]}
    assert crossings.for_crossings({"cell": []}, locked) == {"cell": []}


def test_rows_held_to_some_of_the_locked_corners_are_left_out(root):
    locked = [{"name": "tt"}, {"name": "ss_cold"}]
    held = {"name": "gain_ss_cold", "figure": "dc.gain_ratio", "min": 0.8, "corners": ["ss_cold"]}
    every = {"name": "offset", "figure": "mc.offset_ua", "max": 1, "corners": ["ss_cold", "tt"]}
    plain = {"name": "gain", "figure": "dc.gain_ratio", "min": 0.8}
    for order in ([held, every, plain], [plain, every, held]):
        assert crossings.for_crossings({"spec": order}, locked)["spec"] == [row for row in order if row is not held]
    assert crossings.for_crossings({"spec": [held]}, [{"name": "ss_cold"}])["spec"] == [held]


def test_both_blocks_get_a_configuration_that_signoff_accepts(tmp_path, root):
    blocks = crossings.prepare("sky130", tmp_path, "python -m jalquad.analysis.crossings --kit sky130")
    assert [(block.name, block.bench, len(block.crossings)) for block in blocks] == [("sqloop", "law", 40), ("mul4q", "dc", 40)]
    assert [row["name"] for row in blocks[1].rows] == ["gain", "supply_current", "rin_flatness"]
    assert [block.layout for block in blocks] == ["build/sky130/sqloop.gds", "build/sky130/mul4q.gds"]
    assert sorted(path.name for path in tmp_path.iterdir()) == ["mul4q.toml", "sqloop.toml"]


def test_runs_give_the_table_and_the_worst_crossing(tmp_path, root):
    block = law_block(tmp_path, ["ss_high_1v71_cold", "fs_low_1v71_cold"])
    crossings.run_all([block], tmp_path / "runs", 2, signoff=str(FAKE))
    assert block.worst == "fs_low_1v71_cold"
    assert block.follow_up["figures"]["linear_ratio"] == [0.89999, 0.90412]
    assert (tmp_path / "runs" / "sqloop" / "fs_low_1v71_cold" / "signoff.log").read_text().startswith("law fs_low_1v71_cold")

    details = {"signoff": "0.0test", "ngspice": "ngspice-45"}
    text = crossings.render("sky130", [block], "build/crossings/sky130", details, "python -m jalquad.analysis.crossings --kit sky130")
    lines = text.splitlines()
    assert lines[0] == "<!-- Generated by python -m jalquad.analysis.crossings --kit sky130; do not edit. -->"
    assert "| crossing | square_law | linear_term | quiescent | square_law_stretch |" in lines
    assert "| ss_high_1v71_cold | 1.162 met | 0.96663 met | 0.98292 met | 1.162 missed (stretch) |" in lines
    assert "| fs_low_1v71_cold | 1.1027 met | 0.89999 missed | 1.0216 met | 1.1027 missed (stretch) |" in lines
    assert "| linear_term | at least 0.9 and at most 1.1 | 1 |" in lines
    assert "| linear_term | fs_low_1v71_cold | 0.89999 | 1 | no |" in lines
    assert "### At the worst crossing, fs_low_1v71_cold" in lines
    assert "| linear_ratio | 0.89999, 0.90412 |" in lines
    assert "signoff 0.0test sim" in text


def test_every_failed_run_is_named(tmp_path, root):
    names = ["ss_high_1v71_cold", "tt_low_1v89_hot", "sf_low_1v71_hot", "ff_low_1v89_hot"]
    with pytest.raises(CrossingError) as raised:
        crossings.run_all([law_block(tmp_path, names)], tmp_path / "runs", 2, signoff=str(FAKE))
    message = str(raised.value)
    assert message.startswith("3 of 4 runs failed:")
    assert "tt_low_1v89_hot: signoff sim exited 2 (SIGNOFF ERROR: ngspice voided the run at tt_low_1v89_hot)" in message
    assert "sf_low_1v71_hot: signoff sim exited 2 (SIGNOFF ERROR: no corner sf_low_1v71_hot)" in message
    assert "sqloop at ff_low_1v89_hot gave no value of row quiescent" in message


def test_missing_signoff_is_named(tmp_path):
    with pytest.raises(CrossingError, match="cannot be started"):
        crossings.simulate(CONFIG, ["law"], "tt", tmp_path / "run", 1, signoff=str(tmp_path / "nosuch"))


def make(folder, *goals):
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    return subprocess.run([shutil.which("make"), "-o", ".venv/installed", f"PYTHON={sys.executable}", *goals],
                          cwd=folder, capture_output=True, text=True, env=environment)


@pytest.fixture
def project(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    return tmp_path


def test_make_crossings_builds_then_runs(project):
    done = make(project, "-n", "-B", "crossings", "KIT=sg13g2", "WORKERS=4")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-2:] == [f"{sys.executable} -m jalquad.build --kit sg13g2",
                                              f"{sys.executable} -m jalquad.analysis.crossings --kit sg13g2 --workers 4"]


def test_make_crossings_stops_at_an_unknown_kit(project):
    done = make(project, "-n", "crossings", "KIT=nokit")
    assert done.returncode != 0 and done.stdout == ""
    assert "KIT='nokit' is not a known kit; the known kits are sg13g2, sky130" in done.stderr
