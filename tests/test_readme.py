import re
import subprocess
import sys
from pathlib import Path

import pytest

from jalquad import build, kit
from jalquad.blocks import BiasTree

ROOT = Path(__file__).resolve().parents[1]
README = (ROOT / "README.md").read_text()


def views(block):
    kinds = ["gds", "lef", "spice", "sym"] + (["va"] if block.behaviour() is not None else [])
    return [f"{block.name}.{kind}" for kind in kinds]


def test_python_example_runs_in_the_set_ups_interpreter(tmp_path):
    example = re.search(r"`\.venv/bin/python` and type\n\n```python\n(.*?)```", README, re.S)
    assert example, "the README names no interpreter right before its Python example"
    done = subprocess.run([sys.executable, "-c", example[1]], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (tmp_path / "build" / "sky130").iterdir()) == views(build.blocks(kit.load("sky130"))[0])


def test_commands_name_the_set_ups_interpreter():
    assert "`.venv/bin/python doc/units_cost.py`" in README
    assert re.findall(r"(?<![/\w])python3? (?:-m |doc/)", README) == []


def test_multiplier_example_writes_its_views(tmp_path):
    example = re.search(r"## mul4q\n.*?```python\n(.*?)```", README, re.S)
    assert example, "the README's mul4q part holds no Python example"
    done = subprocess.run([sys.executable, "-c", example[1]], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (tmp_path / "build" / "sky130").iterdir()) == views(build.blocks(kit.load("sky130"))[1])


def test_sg13g2_example_writes_its_views(tmp_path):
    example = re.search(r"## sqloop on SG13G2\n.*?```python\n(.*?)```", README, re.S)
    assert example, "the README's SG13G2 part holds no Python example"
    done = subprocess.run([sys.executable, "-c", example[1]], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (tmp_path / "build" / "sg13g2").iterdir()) == views(build.blocks(kit.load("sg13g2"))[0])


def section(title):
    found = re.search(rf"^## {re.escape(title)}\n(.*?)(?=^## )", README, re.S | re.M)
    assert found, f"the README has no section {title}"
    return found[1]


def test_set_up_table_says_what_each_command_does():
    rows = dict(re.findall(r"^\| `(make \w+)` \| (.*) \|$", section("Set-up").split("###")[0], re.M))
    assert sorted(rows) == ["make setup", "make signoff", "make test"]
    assert ".venv" in rows["make setup"] and 'pip install -e ".[test]"' in rows["make setup"]
    # make signoff runs the build, which writes every block of the default kit, and signs off one configuration
    made = subprocess.run(["make", "-n", "-B", "signoff"], cwd=ROOT, capture_output=True, text=True, check=True).stdout
    assert ".venv/bin/python -m jalquad.build --kit sky130" in made and "signoff run signoff/sqloop_sky130.toml" in made
    assert "pip install" in made
    built = [block.name for block in build.blocks(kit.load("sky130"))]
    assert built == ["sqloop", "mul4q"]
    assert all(name in rows["make signoff"] for name in built) and "build/sky130" in rows["make signoff"]
    assert "signoff/$(BLOCK)_$(KIT).toml" in rows["make signoff"] and "by default sqloop on SKY130" in rows["make signoff"]


def test_run_time_is_quoted_only_with_the_command_that_timed_it():
    # a run time depends on the machine, so a paragraph that quotes one names the timed command
    times = r"\b(?:\d+(?:\.\d+)? ?(?:ms|s)|\d+ min|(?:\d+(?:\.\d+)?|a|a few|half a) (?:milliseconds?|seconds?|minutes?|hours?))\b"
    quoted = [paragraph for paragraph in README.split("\n\n") if re.search(times, paragraph)]
    assert [paragraph for paragraph in quoted if "`time " not in paragraph] == []
    assert len(quoted) == 2 and "make mc" in quoted[0] and "make crossings" in quoted[1]


def test_trim_figures_are_the_sizing_studys():
    paragraph = next(one for one in section("sqloop").split("\n\n") if "trim finger" in one)
    study = (ROOT / "doc" / "sizing_sky130.md").read_text()
    trim = study[study.index("### Trim of the sink"):study.index("## Copy trim")]
    assert "doc/sizing_sky130.md" in paragraph and "`make sizing`" in paragraph
    figures = re.findall(r"\d+\.\d+(?: V)?", paragraph)
    assert figures and [figure for figure in figures if figure not in trim] == []
    assert "V(gp) = 0.165 V at ss_cold" in trim and "0.955 of iref" in trim


def test_tree_limit_is_the_trees():
    most = int(re.search(r"more outputs than its one `CentroidArray` holds, (\d+),", README)[1])
    k = kit.load("sky130")
    BiasTree(k, outputs=most)
    with pytest.raises(ValueError, match=f"BiasTree.outputs = {most + 1} is above its limit {most}"):
        BiasTree(k, outputs=most + 1)


def test_finger_counts_are_those_of_the_build():
    loops = {(block.name, name): block if block.name == "sqloop" else block.loop
             for name in kit.known() for block in build.blocks(kit.load(name))}
    words = {1: "one", 2: "two", 4: "four"}
    expected = (f"sqloop uses {words[loops['sqloop', 'sky130'].pfingers]} PMOS fingers on SKY130 and "
                f"{words[loops['sqloop', 'sg13g2'].pfingers]} on SG13G2, and mul4q's\nunit pair "
                f"{words[loops['mul4q', 'sky130'].pfingers]}.")
    assert expected in README
