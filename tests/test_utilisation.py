import subprocess
import sys

import klayout.db as db
import pytest

from jalquad.kit import load
from jalquad.measure.utilisation import main

SKY130 = load("sky130")
SG13G2 = load("sg13g2")
NAMES = ("diffusion_um2", "area_um2", "utilisation")


def write(path, cells):
    """A GDS of cells, each a list of (layer, box in nm) and (child, dx, dy) placements."""
    layout = db.Layout()
    layout.dbu = 0.001
    made = {name: layout.create_cell(name) for name in cells}
    for name, items in cells.items():
        for item in items:
            if isinstance(item[0], str):
                child, dx, dy = item
                made[name].insert(db.CellInstArray(made[child].cell_index(), db.Trans(dx, dy)))
            else:
                layer, box = item
                made[name].shapes(layout.layer(*layer)).insert(db.Box(*box))
    layout.write(str(path))
    return path


def run(capsys, *argv):
    code = main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def command(*argv):
    done = subprocess.run([sys.executable, "-m", "jalquad.measure.utilisation", *map(str, argv)], capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def figures(result):
    code, out, err = result
    assert (code, err) == (0, ""), err
    found = {}
    for line in out.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals and name in NAMES, f"unparsed line {line!r}"
        found[name] = float(value)
    assert tuple(found) == NAMES
    return found


def refused(result, message):
    code, out, err = result
    assert code != 0
    assert out == ""
    assert err.startswith("utilisation: ")
    assert err.count("\n") == 1 and err.endswith("\n")
    assert message in err


def test_tap_under_poly_is_not_device_diffusion_on_sky130(capsys, tmp_path):
    layers = SKY130.layers
    path = write(tmp_path / "block.gds", {"block": [
        (layers["diff"], (0, 0, 2000, 1000)),
        (layers["tap"], (0, -1500, 2000, -1000)),
        (layers["poly"], (900, -1700, 1100, 1200)),
    ]})
    assert run(capsys, path, "block", "--kit", "sky130") == (0, "diffusion_um2 = 2\narea_um2 = 5.8\nutilisation = 0.344828\n", "")


def test_activ_without_poly_is_not_device_diffusion_on_sg13g2(capsys, tmp_path):
    layers = SG13G2.layers
    path = write(tmp_path / "block.gds", {"block": [
        (layers["diff"], (0, 0, 2000, 1000)),
        (layers["tap"], (0, -1500, 2000, -1000)),
        (layers["poly"], (900, -200, 1100, 1200)),
    ]})
    assert run(capsys, path, "block", "--kit", "sg13g2") == (0, "diffusion_um2 = 2\narea_um2 = 5.4\nutilisation = 0.37037\n", "")


def test_overlapping_diffusion_counts_once(capsys, tmp_path):
    layers = SKY130.layers
    path = write(tmp_path / "block.gds", {"block": [
        (layers["diff"], (0, 0, 2000, 1000)),
        (layers["diff"], (1000, 0, 3000, 1000)),
        (layers["poly"], (400, -200, 600, 1200)),
    ]})
    assert figures(run(capsys, path, "block", "--kit", "sky130")) == {"diffusion_um2": 3, "area_um2": 4.2, "utilisation": 0.714286}


def test_child_placed_twice_counts_twice(capsys, tmp_path):
    layers = SKY130.layers
    path = write(tmp_path / "block.gds", {
        "device": [(layers["diff"], (0, 0, 2000, 1000)), (layers["poly"], (900, -200, 1100, 1200))],
        "block": [("device", 0, 0), ("device", 5000, 0)],
    })
    assert figures(run(capsys, path, "block", "--kit", "sky130")) == {"diffusion_um2": 4, "area_um2": 9.8, "utilisation": 0.408163}


def device(tmp_path):
    layers = SKY130.layers
    return write(tmp_path / "block.gds", {"block": [(layers["diff"], (0, 0, 2000, 1000)), (layers["poly"], (900, -200, 1100, 1200))]})


def test_missing_gds_is_refused(capsys, tmp_path):
    refused(run(capsys, tmp_path / "absent.gds", "block", "--kit", "sky130"), "absent.gds: no such file")


def test_file_that_is_no_gds_is_refused(capsys, tmp_path):
    path = tmp_path / "block.gds"
    path.write_text("this is no layout\n")
    refused(run(capsys, path, "block", "--kit", "sky130"), "block.gds: not a GDS stream")


def test_truncated_gds_is_refused(capsys, tmp_path):
    path = device(tmp_path)
    path.write_bytes(path.read_bytes()[:60])
    refused(run(capsys, path, "block", "--kit", "sky130"), "block.gds: unreadable GDS")


def test_unknown_cell_is_refused(capsys, tmp_path):
    refused(run(capsys, device(tmp_path), "nocell", "--kit", "sky130"), "block.gds: no cell nocell")


def test_unknown_kit_is_refused(capsys, tmp_path):
    refused(run(capsys, device(tmp_path), "block", "--kit", "nokit"), "kit = 'nokit' is not a known kit")


@pytest.mark.parametrize("kit", ["sky130", "sg13g2"])
def test_cell_without_device_diffusion_is_refused(capsys, tmp_path, kit):
    layers = load(kit).layers
    path = write(tmp_path / "block.gds", {"block": [
        (layers["diff"], (0, 0, 2000, 1000)),
        (layers["poly"], (0, 1500, 2000, 1700)),
        (layers["met1"], (0, 0, 5000, 5000)),
    ]})
    refused(run(capsys, path, "block", "--kit", kit), "cell block has no device diffusion")


def test_empty_cell_is_refused(capsys, tmp_path):
    path = write(tmp_path / "block.gds", {"empty": []})
    refused(run(capsys, path, "empty", "--kit", "sky130"), "cell empty is empty")


def test_command_refuses_with_a_failing_exit(tmp_path):
    refused(command(device(tmp_path), "block", "--kit", "nokit"), "kit = 'nokit' is not a known kit")


def test_multiplier_agrees_with_its_drawing(tmp_path):
    from jalquad import build

    block = build.multiplier(SKY130)
    path = block.gds(tmp_path / "mul4q.gds")
    found = figures(command(path, block.drawing.name, "--kit", "sky130"))

    shapes = list(block.drawing.flat())
    gates = [box for layer, box in shapes if layer == "poly"]
    drawn = sum(box.width * box.height for layer, box in shapes
                if layer == "diff" and any(box.overlaps(gate) for gate in gates)) / 1e6
    assert drawn > 0
    assert found["diffusion_um2"] == pytest.approx(drawn, rel=0.005)
    assert found["utilisation"] == pytest.approx(found["diffusion_um2"] / found["area_um2"], rel=1e-5)
