import dataclasses
import errno
import tempfile

import pytest

from jalquad import build, kit
from jalquad.blocks import SquaringLoop
from jalquad.prim import Mos

KIT = kit.load("sky130")
LOOP = {"ib": 10e-6, "wn": 0.5e-6, "ln": 0.35e-6, "wp": 3.2e-6, "lp": 0.35e-6, "pfingers": 2}
MODEL = "module stand_in(a);\n  inout a;\nendmodule\n"


@dataclasses.dataclass(frozen=True)
class Modelled(Mos):
    def behaviour(self):
        return MODEL


def loop(**change):
    return SquaringLoop(KIT, **{**LOOP, **change})


def views(cell):
    kinds = ["spice", "gds", "lef", "sym"] + (["va"] if cell.behaviour() is not None else [])
    return sorted(f"{cell.name}.{kind}" for kind in kinds)


VIEWS = views(loop())


def stopped(monkeypatch, out):
    monkeypatch.setattr(build.shutil, "which", lambda tool: f"/usr/bin/{tool}")
    with pytest.raises(SystemExit) as stop:
        build.main(["--out", str(out)])
    return str(stop.value.code)


def test_views_are_written(tmp_path):
    paths = loop().write(tmp_path)
    assert sorted(path.name for path in tmp_path.iterdir()) == VIEWS
    assert sorted(path.name for path in paths.values()) == VIEWS
    assert all(path.stat().st_size > 0 for path in paths.values())


def test_cell_without_model_writes_four_views(tmp_path):
    cell = Mos(KIT, "nmos", w=0.42e-6, l=1e-6)
    paths = cell.write(tmp_path)
    assert cell.behaviour() is None
    assert {kind: path.name for kind, path in paths.items()} == {kind: f"{cell.name}.{kind}" for kind in ("spice", "gds", "lef", "sym")}
    assert sorted(path.name for path in tmp_path.iterdir()) == sorted(path.name for path in paths.values())


def test_cell_with_model_writes_it_beside_the_views(tmp_path):
    cell = Modelled(KIT, "nmos", w=0.42e-6, l=1e-6)
    paths = cell.write(tmp_path)
    assert sorted(paths) == ["gds", "lef", "spice", "sym", "va"]
    assert paths["va"] == tmp_path / f"{cell.name}.va"
    assert paths["va"].read_text() == MODEL
    assert sorted(path.name for path in tmp_path.iterdir()) == views(cell)


def test_model_path_that_is_a_folder_leaves_no_view(tmp_path):
    cell = Modelled(KIT, "nmos", w=0.42e-6, l=1e-6)
    (tmp_path / f"{cell.name}.va").mkdir()
    with pytest.raises(OSError) as error:
        cell.write(tmp_path)
    assert error.value.filename == str(tmp_path / f"{cell.name}.va")
    assert [path.name for path in tmp_path.iterdir()] == [f"{cell.name}.va"]


def test_gds_path_that_is_a_folder_leaves_no_view(tmp_path):
    (tmp_path / "sqloop.gds").mkdir()
    with pytest.raises(OSError) as error:
        loop().write(tmp_path)
    assert error.value.filename == str(tmp_path / "sqloop.gds")
    assert sorted(path.name for path in tmp_path.iterdir()) == ["sqloop.gds"]


def test_failed_write_keeps_the_views_before_it(tmp_path):
    loop(wn=0.6e-6).write(tmp_path)
    kept = [name for name in VIEWS if name != "sqloop.lef"]
    before = {name: (tmp_path / name).read_bytes() for name in kept}
    (tmp_path / "sqloop.lef").unlink()
    (tmp_path / "sqloop.lef").mkdir()
    with pytest.raises(OSError):
        loop().write(tmp_path)
    assert {name: (tmp_path / name).read_bytes() for name in kept} == before
    assert sorted(path.name for path in tmp_path.iterdir()) == VIEWS


@pytest.mark.parametrize("folder", ["", "  ", None, 3], ids=["empty", "blank", "none", "number"])
def test_write_without_folder_is_refused(folder):
    with pytest.raises(ValueError) as error:
        Mos(KIT, "nmos", w=0.42e-6, l=1e-6).write(folder)
    assert "Mos.write" in str(error.value) and repr(folder) in str(error.value)


def test_build_into_gds_folder_names_it(monkeypatch, tmp_path):
    (tmp_path / "sqloop.gds").mkdir()
    message = stopped(monkeypatch, tmp_path)
    assert message == f"build: cannot write {tmp_path / 'sqloop.gds'}: Is a directory"
    assert sorted(path.name for path in tmp_path.iterdir()) == ["sqloop.gds"]


def test_build_under_a_file_names_the_folder(monkeypatch, tmp_path):
    (tmp_path / "plain").write_text("")
    message = stopped(monkeypatch, tmp_path / "plain" / "out")
    assert message.startswith(f"build: cannot write {tmp_path / 'plain' / 'out'}: ")
    assert "\n" not in message


def test_build_into_read_only_folder_names_it(monkeypatch, tmp_path):
    # Tests run as root in CI, where a folder of mode 0555 stays writable, so the kernel's answer
    # for a read-only folder is given here at the point where the views are first written.
    def refused(prefix, dir):
        raise PermissionError(errno.EACCES, "Permission denied", f"{dir}/{prefix}x")
    monkeypatch.setattr(tempfile, "mkdtemp", refused)
    message = stopped(monkeypatch, tmp_path)
    assert message == f"build: cannot write {tmp_path}: Permission denied"
    assert list(tmp_path.iterdir()) == []


def test_build_into_empty_folder_name_is_refused(monkeypatch):
    assert "names no folder" in stopped(monkeypatch, "")
