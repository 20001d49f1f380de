import shutil
import subprocess


def run(deck, folder):
    """ngspice in batch on a copy of deck in folder, which must end cleanly; its output."""
    ngspice = shutil.which("ngspice")
    assert ngspice is not None, "ngspice is not on PATH"
    shutil.copy(deck, folder / "run.sp")
    done = subprocess.run([ngspice, "-b", "run.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    return done
