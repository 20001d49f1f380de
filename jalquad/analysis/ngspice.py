import concurrent.futures
import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^(\w+)\s*=\s*(\S+)\s*$", re.M)


class SimulationError(Exception):
    pass


def header(kit, corner, mismatch=False, seed=None):
    """The kit's models at a corner, with the kit's mismatch models when asked and a fixed seed."""
    lines = [f".lib {kit.models} {kit.section(corner.process, mismatch)}", f".temp {corner.temp:g}"]
    if mismatch:
        if seed is None:
            raise ValueError("a mismatch run needs a seed")
        lines.append(f".option seed={seed}")
    return lines


def run(kit, deck, folder):
    """Run one deck in its own folder, one thread, and return what it printed as name = number, each name a list."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    (folder / ".spiceinit").write_text("".join(line + "\n" for line in kit.spiceinit_lines()))
    (folder / "run.sp").write_text(deck)
    # ngspice stops on its own iteration counts, so the run needs no clock limit
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                          env=dict(os.environ, OMP_NUM_THREADS="1"))
    (folder / "run.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited {done.returncode} in {folder}")
    # an element that ngspice could not read is dropped with a warning, and the run goes on without it
    if failed := re.search(r"^(?:Error|.*\berror\b|Warning:.*\bignored\b).*$", done.stdout + done.stderr, re.M | re.I):
        raise SimulationError(f"ngspice reported '{failed[0].strip()}' in {folder}")
    found = {}
    for name, text in FIGURE.findall(done.stdout):
        found.setdefault(name, []).append(number(text, name, folder))
    return found


def number(text, name, folder):
    """A value that a run printed, which must be a finite number."""
    if text is None:
        raise SimulationError(f"ngspice printed no {name}; see {folder}/run.log")
    try:
        value = float(text)
    except ValueError:
        raise SimulationError(f"{folder}: {name} = {text!r} is no number") from None
    if not math.isfinite(value):
        raise SimulationError(f"{folder}: {name} = {text}")
    return value


def version():
    """The version that ngspice names itself by, such as ngspice-45."""
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise SimulationError("ngspice is not on PATH")
    found = re.search(r"ngspice-\S+", subprocess.run([ngspice, "-v"], capture_output=True, text=True).stdout)
    if found is None:
        raise SimulationError("ngspice -v names no version")
    return found[0]


def read_table(path, count):
    """The rows of count numbers that wrdata wrote to path, as a numpy array."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            row = [float(word) for word in line.split()]
        except ValueError:
            raise SimulationError(f"{path} line {number} is not {count} numbers") from None
        if not all(math.isfinite(value) for value in row):
            raise SimulationError(f"{path} line {number} holds a value that is no finite number")
        if len(row) != count:
            raise SimulationError(f"{path} line {number} holds {len(row)} numbers, not {count}")
        rows.append(row)
    if not rows:
        raise SimulationError(f"{path} holds no rows")
    return np.array(rows)


def run_all(kit, decks, root, workers=2):
    """Run decks, a mapping of run name to deck text, each in root/NAME, workers at a time."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run, kit, deck, Path(root) / name) for name, deck in decks.items()}
        return {name: future.result() for name, future in futures.items()}


def expect(found, name, count=1):
    """The values printed under name, which must number count."""
    values = found.get(name, [])
    if count < 1 or len(values) != count:
        raise SimulationError(f"the run printed {len(values)} values of {name}, not {count}")
    return values if count > 1 else values[0]
