import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from cases.montecarlo_runs import two_corners, write_run
from jalquad import build, kit

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
SHEET = "doc/sqloop_sky130.md"


def test_goals_keep_their_own_runs():
    done = subprocess.run(["make", "-n", "-B", "drc", "lvs", "pex", "sim"], cwd=ROOT, capture_output=True, text=True, check=True)
    runs = re.findall(r"^signoff run .* --out (\S+)$", done.stdout, re.M)
    assert len(runs) == 4
    assert len(set(runs)) == 4


@pytest.fixture
def project(tmp_path):
    """A copy of the Makefile, the configurations and the datasheets, with the set-up taken as done."""
    shutil.copy(ROOT / "Makefile", tmp_path)
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    shutil.copytree(ROOT / "doc", tmp_path / "doc")
    return tmp_path


def make(folder, *goals, path=None):
    # Drop the variables of a make that runs the tests, so that this make prints no "Entering directory" line.
    environment = {name: value for name, value in os.environ.items() if name not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    if path is not None:
        environment["PATH"] = path
    return subprocess.run([shutil.which("make"), "-o", ".venv/installed", f"PYTHON={sys.executable}", *goals],
                          cwd=folder, capture_output=True, text=True, env=environment)


def whole_run(project, verdict):
    run = project / "build" / "signoff" / "sqloop_sky130"
    shutil.copytree(CASES / "good", run)
    report = json.loads((run / "report.json").read_text())

    # the layout that the run names, built here, since the datasheet reads its utilisation from that very file
    layout = project / "build" / "sky130" / "sqloop.gds"
    layout.parent.mkdir(parents=True, exist_ok=True)
    build.blocks(kit.load("sky130"))[0].gds(layout)
    inputs = {"build/sky130/sqloop.gds": hashlib.sha256(layout.read_bytes()).hexdigest()}
    (run / "report.json").write_text(json.dumps({**report, "verdict": verdict, "inputs": inputs}))


def test_datasheet_of_failed_run_leaves_the_committed_one(project):
    committed = (project / SHEET).read_bytes()
    whole_run(project, "FAIL")
    done = make(project, "datasheet")
    assert done.returncode != 0
    assert "ended SIGNOFF FAIL" in done.stderr
    assert (project / SHEET).read_bytes() == committed
    assert sorted(path.name for path in (project / "doc").iterdir()) == sorted(path.name for path in (ROOT / "doc").iterdir())


def test_datasheet_of_open_run_is_written(project):
    whole_run(project, "OPEN")
    done = make(project, "datasheet")
    assert done.returncode == 0, done.stderr
    assert "| square_law |" in (project / SHEET).read_text()


@pytest.mark.parametrize("kit", ["nokit", "sg13g2"])
def test_datasheet_without_configuration_or_run_leaves_no_file(project, kit):
    committed = {path.name: path.read_bytes() for path in (project / "doc").glob(f"sqloop_{kit}*")}
    done = make(project, "datasheet", f"KIT={kit}")
    assert done.returncode != 0
    expected = ("no configuration signoff/sqloop_nokit.toml" if kit == "nokit" else
                "build/signoff/sqloop_sg13g2: report.json is missing; run `make signoff BLOCK=sqloop KIT=sg13g2` first")
    assert expected in done.stderr
    assert {path.name: path.read_bytes() for path in (project / "doc").glob(f"sqloop_{kit}*")} == committed


def test_signoff_without_signoff_on_path_is_named(project, tmp_path_factory):
    tools = tmp_path_factory.mktemp("tools")
    for tool in ("ngspice", "magic", "netgen", "klayout"):
        (tools / tool).symlink_to(shutil.which(tool))
    done = make(project, "signoff", path=str(tools))
    assert done.returncode != 0
    assert "build: signoff not found on PATH" in done.stderr
    assert "No such file or directory" not in done.stderr


def test_rules_refuse_another_kit(project):
    done = make(project, "-o", "build", "rules", "KIT=sky130")
    assert done.returncode != 0
    assert "use KIT=sg13g2" in done.stderr


def test_rules_fail_without_a_layout(project):
    done = make(project, "-o", "build", "rules", "KIT=sg13g2")
    assert done.returncode != 0
    assert "no such file" in done.stderr


def test_datasheet_of_a_fresh_clone_names_the_run_to_make(project):
    done = make(project, "datasheet", "BLOCK=mul4q")
    assert done.returncode != 0
    assert ("datasheet: build/signoff/mul4q_sky130: report.json is missing; run `make signoff BLOCK=mul4q KIT=sky130` "
            "first") in done.stderr


def configurations():
    return ", ".join(sorted(path.name.removesuffix(".toml") for path in (ROOT / "signoff").glob("*.toml")
                            if not path.name.endswith(".limits.toml")))


@pytest.mark.parametrize("goal", ["signoff", "drc", "lvs", "pex", "sim", "datasheet"])
def test_block_without_configuration_stops_before_anything_runs(project, goal):
    # -n prints what make would run, so an empty output shows that it stops before the build
    done = make(project, "-n", goal, "BLOCK=nosuch")
    assert done.returncode != 0 and done.stdout == ""
    assert ("BLOCK=nosuch and KIT=sky130 name no configuration signoff/nosuch_sky130.toml; the configurations, as "
            f"BLOCK_KIT, are {configurations()}") in done.stderr


@pytest.mark.parametrize("value", ["", "nokit", "sky130 sg13g2"], ids=["empty", "unknown", "two"])
@pytest.mark.parametrize("goal", ["build", "closure", "rules", "proof", "analysis", "sizing", "bias", "schematic"])
def test_kit_that_is_not_known_stops_before_anything_runs(project, goal, value):
    done = make(project, "-n", goal, f"KIT={value}")
    assert done.returncode != 0 and done.stdout == ""
    assert f"KIT='{value}' is not a known kit; the known kits are {', '.join(sorted(kit.known()))}" in done.stderr


def test_empty_kit_names_kit_and_not_an_argument(project):
    done = make(project, "build", "KIT=")
    assert done.returncode != 0
    assert "KIT='' is not a known kit" in done.stderr and "argument --kit" not in done.stderr


@pytest.mark.parametrize("kit, block", [("sky130", "sqloop"), ("sky130", "mul4q"), ("sg13g2", "sqloop")])
def test_goals_of_one_make_build_once_and_each_run(project, kit, block):
    goals = ["sim", "drc", "lvs", "pex", "datasheet"] + ["mc"] * (block == "mul4q")
    done = make(project, "-n", "-B", *goals, f"KIT={kit}", f"BLOCK={block}")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert [line for line in lines if "-m jalquad.build" in line] == [f"{sys.executable} -m jalquad.build --kit {kit}"]
    runs = re.findall(r"^signoff (?:run|sim) signoff/(\S+)\.toml .*--out (\S+?)(?:;.*)?$", done.stdout, re.M)
    assert sorted(folder for _, folder in runs) == sorted(f"build/signoff/{block}_{kit}.{goal}" for goal in goals
                                                         if goal != "datasheet")
    assert {config for config, _ in runs} == {f"{block}_{kit}"}
    assert len([line for line in lines if "-m jalquad.datasheet" in line]) == 1


NOT_BUILT = "mul4q is not built on sg13g2 yet: signoff/mul4q_sg13g2.toml names no layout"


def unbuilt(project):
    """The project's copy with mul4q on SG13G2 named without a layout, as a block on its schematic alone is."""
    config = project / "signoff" / "mul4q_sg13g2.toml"
    text = config.read_text()
    assert 'layout = "build/sg13g2/mul4q.gds"' in text
    config.write_text(text.replace('layout = "build/sg13g2/mul4q.gds"', 'layout = ""'))


@pytest.mark.parametrize("goals", [["sim"], ["drc"], ["lvs"], ["pex"], ["datasheet"], ["mc"],
                                   ["sim", "drc", "lvs", "pex", "datasheet"]], ids=lambda goals: "_".join(goals))
def test_block_not_built_stops_before_anything_runs(project, goals):
    unbuilt(project)
    done = make(project, "-n", *goals, "KIT=sg13g2", "BLOCK=mul4q")
    assert done.returncode != 0 and done.stdout == ""
    assert NOT_BUILT in done.stderr


def test_not_built_is_read_from_the_configuration(project):
    done = make(project, "-n", "drc", "KIT=sg13g2", "BLOCK=mul4q")
    assert done.returncode == 0, done.stderr
    assert "signoff run signoff/mul4q_sg13g2.toml --only drc" in done.stdout

    config = project / "signoff" / "sqloop_sky130.toml"
    config.write_text(config.read_text().replace('layout = "build/sky130/sqloop.gds"', 'layout = ""'))
    done = make(project, "-n", "drc")
    assert done.returncode != 0 and done.stdout == ""
    assert "sqloop is not built on sky130 yet: signoff/sqloop_sky130.toml names no layout" in done.stderr


def test_whole_run_of_a_block_not_built_still_runs(project):
    # the whole run prints each row of the block with its pending reason, as CI runs it
    done = make(project, "-n", "signoff", "KIT=sg13g2", "BLOCK=mul4q")
    assert done.returncode == 0, done.stderr
    assert "signoff run signoff/mul4q_sg13g2.toml" in done.stdout


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_mc_without_an_mc_bench_names_the_benches(project, kit):
    done = make(project, "-n", "mc", f"KIT={kit}")
    assert done.returncode != 0 and done.stdout == ""
    assert f"make mc runs the mc bench, and signoff/sqloop_{kit}.toml has none; its benches are law" in done.stderr


@pytest.mark.parametrize("corners, option", [(None, ""), ("tt,ss_cold", " --corner tt,ss_cold")], ids=["rows", "chosen"])
def test_mc_runs_its_samples_into_its_own_folder(project, corners, option):
    done = make(project, "-n", "mc", "BLOCK=mul4q", *[f"CORNERS={corners}"] * (corners is not None))
    assert done.returncode == 0, done.stderr
    assert (f"signoff sim signoff/mul4q_sky130.toml mc --samples 300 -j 2{option} --out build/signoff/mul4q_sky130.mc; "
            "test $? -le 1") in done.stdout.splitlines()
    assert (f"{sys.executable} -m jalquad.measure.montecarlo signoff/mul4q_sky130.toml build/signoff/mul4q_sky130.mc "
            "--samples 300") in done.stdout.splitlines()


def fake_signoff(folder, status, run=None):
    """A signoff that copies run, where given, into its --out folder and exits with status."""
    folder.mkdir()
    script = folder / "signoff"
    copy = f'cp -r "{run}/." "$out"' if run else "true"
    script.write_text('#!/bin/sh\nwhile [ "$#" -gt 0 ]; do\n    [ "$1" = --out ] && out=$2\n    shift\ndone\n'
                      f'mkdir -p "$out" && {copy}\nexit {status}\n')
    script.chmod(0o755)
    return f"{folder}:{os.environ['PATH']}"


def test_mc_goes_on_from_a_missed_row(project, tmp_path):
    path = fake_signoff(tmp_path / "tools", 1, write_run(tmp_path / "run", two_corners()))
    done = make(project, "-o", "build", "mc", "BLOCK=mul4q", "SAMPLES=3", path=path)
    assert done.returncode == 0, done.stderr
    assert "| ss_cold | 0.300 | 0.200 | 0.900 |" in done.stdout


def test_mc_without_runs_fails_in_the_summary(project, tmp_path):
    done = make(project, "-o", "build", "mc", "BLOCK=mul4q", "SAMPLES=3", path=fake_signoff(tmp_path / "tools", 1))
    assert done.returncode != 0
    assert "montecarlo: build/signoff/mul4q_sky130.mc/spec/mc: no such folder" in done.stderr


def test_mc_stops_where_signoff_cannot_run(project, tmp_path):
    path = fake_signoff(tmp_path / "tools", 2, write_run(tmp_path / "run", two_corners()))
    done = make(project, "-o", "build", "mc", "BLOCK=mul4q", "SAMPLES=3", path=path)
    assert done.returncode != 0
    assert "-m jalquad.measure.montecarlo" not in done.stdout


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_schematic_runs_the_kits_sizes_into_its_own_folder(project, kit):
    done = make(project, "-n", "schematic", f"KIT={kit}")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines() == [
        f"{sys.executable} -m jalquad.analysis.schematic --kit {kit} --out build/{kit}/redesign/mul4q.spice",
        f"signoff sim signoff/mul4q_{kit}.toml dc ac thd mc --schematic -D schematic=build/{kit}/redesign/mul4q.spice -j 2 "
        f"--out build/signoff/mul4q_{kit}.schematic; test $? -le 1"]


def test_sizing_on_sg13g2_runs_its_schematic_then_the_study_without_a_layout(project):
    done = make(project, "-n", "sizing", "KIT=sg13g2", "WORKERS=6")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert not [line for line in lines if "jalquad.build" in line or "signoff extract" in line or "jalquad.analysis.bias" in line]
    assert lines[1].startswith("signoff sim signoff/mul4q_sg13g2.toml dc ac thd mc --schematic")
    assert lines[-1] == f"{sys.executable} -m jalquad.analysis.sizing --kit sg13g2 --workers 6 --out doc/sizing_sg13g2.md"


def test_sizing_on_sky130_builds_and_extracts_first(project):
    done = make(project, "-n", "sizing", "KIT=sky130")
    assert done.returncode == 0, done.stderr
    lines = done.stdout.splitlines()
    assert lines[0] == f"{sys.executable} -m jalquad.build --kit sky130"
    assert lines[-2:] == ["signoff extract signoff/mul4q_sky130.toml mul4q",
                          f"{sys.executable} -m jalquad.analysis.sizing --kit sky130 --workers 2 --out doc/sizing_sky130.md"]


def test_bias_writes_sqloops_bias_direction_study(project):
    done = make(project, "-n", "bias", "KIT=sg13g2")
    assert done.returncode == 0, done.stderr
    assert done.stdout.splitlines()[-1] == (f"{sys.executable} -m jalquad.analysis.bias --kit sg13g2 --workers 2 "
                                            "--out doc/bias_sg13g2.md")


def test_bias_refuses_sky130_whose_study_is_part_of_sizing(project):
    done = make(project, "bias", "KIT=sky130")
    assert done.returncode != 0
    assert "make bias: SKY130's bias direction study is part of make sizing; use KIT=sg13g2" in done.stderr
