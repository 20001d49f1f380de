import ast
import dataclasses
from pathlib import Path

import pytest

from jalquad.kit import load
from jalquad.prim import Mos, fingers, mos, pcell

KIT = load("sg13g2")


@pytest.fixture
def cache(monkeypatch, tmp_path):
    monkeypatch.setenv("XDG_CACHE_HOME", str(tmp_path))
    monkeypatch.setattr(pcell, "_drawn", {})
    return tmp_path


def gate_area(shapes):
    gates = [box for layer, box in shapes if layer == "poly"]
    diffusion = [box for layer, box in shapes if layer == "diff"]
    area = 0
    for gate in gates:
        for diff in diffusion:
            width = min(gate.x1, diff.x1) - max(gate.x0, diff.x0)
            height = min(gate.y1, diff.y1) - max(gate.y0, diff.y0)
            if width > 0 and height > 0:
                area += width * height
                break
    return len(gates), area


@pytest.mark.parametrize("polarity, width, length, fingers", [("nmos", 1500, 900, 1), ("pmos", 9000, 900, 2), ("nmos", 4000, 2000, 4)])
def test_pcell_gives_the_asked_gates(cache, polarity, width, length, fingers):
    shapes = pcell.generate(KIT, polarity, width, length, fingers)
    assert gate_area(shapes) == (fingers, width * length)
    assert {layer for layer, _ in shapes} <= set(pcell.KEPT)


def test_pcell_is_cached_on_disk(cache):
    pcell.generate(KIT, "nmos", 1500, 900, 1)
    assert [path.name for path in cache.rglob("*.gds")] == ["nmosHV_w1500_l900_ng1.gds"]


def test_missing_klayout_fails(cache, monkeypatch):
    monkeypatch.setenv("PATH", str(cache))
    with pytest.raises(pcell.PCellError, match="klayout is not on PATH"):
        pcell.generate(KIT, "nmos", 1500, 900, 1)


def test_unknown_pcell_library_fails(cache):
    with pytest.raises(pcell.PCellError, match="nokit"):
        pcell.generate(dataclasses.replace(KIT, pcells="nokit"), "nmos", 1500, 900, 1)


def test_garbled_cache_file_fails(cache):
    path = pcell.cache_folder(KIT) / "nmosHV_w1500_l900_ng1.gds"
    path.parent.mkdir(parents=True)
    path.write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(pcell.PCellError, match="unreadable"):
        pcell.generate(KIT, "nmos", 1500, 900, 1)


def test_cached_file_without_the_cell_fails(cache, tmp_path):
    pcell.generate(KIT, "pmos", 600, 450, 1)
    other = pcell.cache_folder(KIT) / "nmosHV_w1500_l900_ng1.gds"
    (pcell.cache_folder(KIT) / "pmosHV_w600_l450_ng1.gds").rename(other)
    with pytest.raises(pcell.PCellError, match="holds no cell nmosHV_w1500_l900_ng1"):
        pcell.generate(KIT, "nmos", 1500, 900, 1)


def test_mos_on_sg13g2_has_thick_oxide_and_a_tap(cache):
    drawing = Mos(KIT, "pmos", w=0.6e-6, l=0.45e-6).drawing
    layers = {layer for layer, _ in drawing.flat()}
    assert {"tgo", "nwell", "psdm", "licon", "met1"} <= layers
    diff = [box for layer, box in drawing.shapes if layer == "diff"]
    assert len(diff) >= 2


def prim_imports(name):
    """The modules of jalquad.prim that one of its modules imports, at its top or inside a function."""
    found = set()
    for node in ast.walk(ast.parse(Path(fingers.__file__).with_name(f"{name}.py").read_text())):
        if isinstance(node, ast.ImportFrom) and node.level == 1:
            found |= {node.module} if node.module else {alias.name for alias in node.names}
    return found


def test_the_transistor_drawings_import_one_way():
    # mos draws through pcell on a kit of PCells, so pcell and the finger spec they share must not import mos back
    assert {"pcell", "fingers"} <= prim_imports("mos")
    assert prim_imports("pcell") == {"fingers"}
    assert prim_imports("fingers") == set()
    # the other primitives and blocks reach the finger spec through mos
    assert (mos.Fingers, mos.stack, mos.STRIP) == (fingers.Fingers, fingers.stack, fingers.STRIP)
