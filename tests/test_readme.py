import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
README = (ROOT / "README.md").read_text()


def test_python_example_runs_in_the_set_ups_interpreter(tmp_path):
    example = re.search(r"`\.venv/bin/python` and type\n\n```python\n(.*?)```", README, re.S)
    assert example, "the README names no interpreter right before its Python example"
    done = subprocess.run([sys.executable, "-c", example[1]], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (tmp_path / "build" / "sky130").iterdir()) == ["sqloop.gds", "sqloop.lef", "sqloop.spice"]


def test_commands_name_the_set_ups_interpreter():
    assert "`.venv/bin/python doc/units_cost.py`" in README
    assert re.findall(r"(?<![/\w])python3? (?:-m |doc/)", README) == []


def test_multiplier_example_writes_its_views(tmp_path):
    example = re.search(r"## mul4q\n.*?```python\n(.*?)```", README, re.S)
    assert example, "the README's mul4q part holds no Python example"
    done = subprocess.run([sys.executable, "-c", example[1]], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (tmp_path / "build" / "sky130").iterdir()) == ["mul4q.gds", "mul4q.lef", "mul4q.spice"]


def test_sg13g2_example_writes_its_views(tmp_path):
    example = re.search(r"## sqloop on SG13G2\n.*?```python\n(.*?)```", README, re.S)
    assert example, "the README's SG13G2 part holds no Python example"
    done = subprocess.run([sys.executable, "-c", example[1]], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in (tmp_path / "build" / "sg13g2").iterdir()) == ["sqloop.gds", "sqloop.lef", "sqloop.spice"]
