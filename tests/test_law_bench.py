import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def figures(tmp_path, square=1.0, linear=1.0, quiescent=1.0):
    """Run the law bench on a stand-in that follows (4) with its three terms scaled, and read what it prints."""
    deck = (ROOT / "benches" / "law.sp").read_text()
    standin = (ROOT / "tests" / "cases" / "law_standin.sp").read_text()
    params = f".param square={square} linear={linear} quiescent={quiescent}\n"
    text = deck.replace("\n.end\n", "\n" + params + standin + ".end\n")
    (tmp_path / "law.sp").write_text(text)
    done = subprocess.run([shutil.which("ngspice") or "ngspice", "-b", "law.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    found = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", done.stdout, re.M):
        found.setdefault(name, []).append(float(value))
    return found


def test_law_of_four_gives_one(tmp_path):
    found = figures(tmp_path)
    assert sorted(found) == ["io0_ratio", "linear_ratio", "square_ratio"]
    for name, values in found.items():
        assert values == pytest.approx([1.0] * len(values), abs=1e-6), name
    assert len(found["square_ratio"]) == len(found["linear_ratio"]) == 2


@pytest.mark.parametrize("terms, name, expected", [
    ({"square": 2.0}, "square_ratio", 2.0),
    ({"square": 0.81}, "square_ratio", 0.81),
    ({"linear": -1.0}, "linear_ratio", -1.0),
    ({"linear": 1.11}, "linear_ratio", 1.11),
    ({"quiescent": 0.5}, "io0_ratio", 0.5),
], ids=["square_doubled", "square_low", "linear_reversed", "linear_high", "quiescent_halved"])
def test_each_term_reaches_its_figure_alone(tmp_path, terms, name, expected):
    found = figures(tmp_path, **terms)
    assert found[name] == pytest.approx([expected] * len(found[name]), abs=1e-6)
    for other, values in found.items():
        if other != name:
            assert values == pytest.approx([1.0] * len(values), abs=1e-6), other
