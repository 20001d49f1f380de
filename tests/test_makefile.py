import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from jalquad import kit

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
    (run / "report.json").write_text(json.dumps({**report, "verdict": verdict}))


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
@pytest.mark.parametrize("goal", ["build", "closure", "rules", "proof", "analysis", "sizing"])
def test_kit_that_is_not_known_stops_before_anything_runs(project, goal, value):
    done = make(project, "-n", goal, f"KIT={value}")
    assert done.returncode != 0 and done.stdout == ""
    assert f"KIT='{value}' is not a known kit; the known kits are {', '.join(sorted(kit.known()))}" in done.stderr


def test_empty_kit_names_kit_and_not_an_argument(project):
    done = make(project, "build", "KIT=")
    assert done.returncode != 0
    assert "KIT='' is not a known kit" in done.stderr and "argument --kit" not in done.stderr
