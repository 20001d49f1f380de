import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_goals_keep_their_own_runs():
    done = subprocess.run(["make", "-n", "-B", "drc", "lvs", "pex", "sim"], cwd=ROOT, capture_output=True, text=True, check=True)
    runs = re.findall(r"^signoff run .* --out (\S+)$", done.stdout, re.M)
    assert len(runs) == 4
    assert len(set(runs)) == 4
