import subprocess
import sys

import pytest

from cases import guardring_cases as cases
from jalquad.kit import load
from jalquad.rules.guardring import check, main, read


def run(capsys, *argv):
    code = main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def microns(x, y):
    return f"({x / 1000:.3f}, {y / 1000:.3f}) um"


def gate_centre(x, y):
    return microns(x + cases.GATE_LENGTH // 2, y + cases.GATE_WIDTH // 2)


@pytest.mark.parametrize("build", [cases.minimal, cases.project, cases.just_inside])
def test_clean_block_passes(capsys, tmp_path, build):
    code, out, err = run(capsys, build(tmp_path))
    assert code == 0
    assert out == "PASS block: 1 device inside the vss ring\n"
    assert err == ""


def test_check_returns_verdict_and_message(tmp_path):
    layout = read(cases.minimal(tmp_path))
    assert check(layout.cell("block"), load("sky130")) == (True, "1 device inside the vss ring")


def test_ring_with_gap_is_open(capsys, tmp_path):
    code, out, err = run(capsys, cases.open_ring(tmp_path))
    assert code == 1
    assert out == ""
    assert err.startswith("FAIL block: open ring")


@pytest.mark.parametrize("build", [cases.no_ring, cases.project_without_ring])
def test_body_tap_alone_is_missing_ring(capsys, tmp_path, build):
    code, out, err = run(capsys, build(tmp_path))
    assert code == 1
    assert err.startswith("FAIL block: missing ring")


@pytest.mark.parametrize("text, layer", [
    ("VSS", cases.KIT.labels["li"]),
    ("Vss", cases.KIT.layers["met1"]),
], ids=["li label", "met1 drawing"])
def test_vss_label_on_li_or_met1_drawing_counts(capsys, tmp_path, text, layer):
    code, out, err = run(capsys, cases.labelled(tmp_path, text, layer))
    assert (code, err) == (0, "")


def test_other_label_is_not_vss(capsys, tmp_path):
    code, out, err = run(capsys, cases.labelled(tmp_path, "vdd", cases.KIT.labels["met1"]))
    assert code == 1
    assert err.startswith("FAIL block: ring not on vss")


def test_cell_without_devices_fails(capsys, tmp_path):
    code, out, err = run(capsys, cases.no_devices(tmp_path))
    assert code == 1
    assert err.startswith("FAIL block: no devices")


def test_label_on_metal_not_joined_is_not_vss(capsys, tmp_path):
    code, out, err = run(capsys, cases.not_joined(tmp_path))
    assert code == 1
    assert err.startswith("FAIL block: ring not on vss")


def test_device_just_outside_is_named(capsys, tmp_path):
    code, out, err = run(capsys, cases.just_outside(tmp_path))
    x, _ = cases.centre()
    assert code == 1
    assert err.startswith(f"FAIL block: device at {gate_centre(x, -cases.RING - cases.BEYOND - cases.GATE_WIDTH)} lies outside")


def order_in_file(path):
    data = path.read_bytes()
    return sorted(["bad", "good"], key=lambda name: data.index(b"\x06\x06" + name.encode()))


def test_bad_block_is_named_in_either_order(capsys, tmp_path):
    paths = [cases.two_blocks(tmp_path, bad_first) for bad_first in (True, False)]
    assert order_in_file(paths[0]) == order_in_file(paths[1])[::-1]
    for path in paths:
        code, out, err = run(capsys, path)
        assert code == 1
        assert out == "PASS good: 1 device inside the vss ring\n"
        assert err == f"FAIL bad: device at {gate_centre(*cases.FIRST_OUTSIDE)} lies outside the vss ring (1 of 2 devices outside)\n"


def test_named_cell_alone_is_checked(capsys, tmp_path):
    code, out, err = run(capsys, cases.two_blocks(tmp_path, True), "good")
    assert (code, out, err) == (0, "PASS good: 1 device inside the vss ring\n", "")


@pytest.mark.parametrize("reverse", [False, True])
def test_lowest_then_leftmost_device_is_named(capsys, tmp_path, reverse):
    code, out, err = run(capsys, cases.several_outside(tmp_path, reverse))
    assert code == 1
    assert err == f"FAIL block: device at {gate_centre(*cases.FIRST_OUTSIDE)} lies outside the vss ring (3 of 4 devices outside)\n"


@pytest.mark.parametrize("build, problem", [
    (lambda tmp_path: tmp_path / "absent.gds", "no such file"),
    (cases.garbled, "not a GDS stream"),
    (cases.empty, "not a GDS stream"),
    (cases.truncated, "unreadable GDS"),
], ids=["missing", "garbled", "empty", "truncated"])
def test_unreadable_file_is_refused(capsys, tmp_path, build, problem):
    code, out, err = run(capsys, build(tmp_path))
    assert code == 2
    assert out == ""
    assert problem in err


def test_unknown_cell_is_refused(capsys, tmp_path):
    code, out, err = run(capsys, cases.minimal(tmp_path), "block", "nocell")
    assert code == 2
    assert out == ""
    assert "no cell nocell" in err


def test_unknown_kit_is_refused(capsys, tmp_path):
    code, out, err = run(capsys, "--kit", "nokit", cases.minimal(tmp_path))
    assert code == 2
    assert "nokit" in err


def command(path):
    return subprocess.run([sys.executable, "-m", "jalquad.rules.guardring", str(path)], capture_output=True, text=True)


def test_command_passes(tmp_path):
    done = command(cases.minimal(tmp_path))
    assert done.returncode == 0
    assert done.stdout.startswith("PASS block")


def test_command_fails(tmp_path):
    done = command(cases.just_outside(tmp_path))
    assert done.returncode == 1
    assert done.stderr.startswith("FAIL block")


def devices_in_netlist(text, top):
    """The transistors under top, counted from the subcircuits of a SPICE file."""
    bodies, name = {}, None
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            name, bodies[words[1]] = words[1], []
        elif words and words[0] == ".ends":
            name = None
        elif words and name:
            bodies[name].append(words)

    def count(cell):
        return sum(1 if words[-3 if "=" in words[-1] else -1].startswith("sky130_fd_pr__") else count(words[-1]) for words in bodies[cell])

    return count(top)


def test_block_devices_agree_with_its_netlist(tmp_path):
    from jalquad import build

    paths = build.blocks(load("sky130"))[0].write(tmp_path)
    layout = read(paths["gds"])
    passed, message = check(layout.cell("sqloop"), load("sky130"))
    assert passed, message
    assert message == f"{devices_in_netlist(paths['spice'].read_text(), 'sqloop')} devices inside the vss ring"


@pytest.fixture(scope="module")
def sg13g2_loop(tmp_path_factory):
    from jalquad import blocks
    folder = tmp_path_factory.mktemp("sg13g2")
    blocks.SquaringLoop(load("sg13g2"), ib=10e-6, wn=1.5e-6, ln=0.9e-6, wp=9e-6, lp=0.9e-6, pfingers=2).write(folder)
    return folder / "sqloop.gds"


def test_sg13g2_loop_passes(capsys, sg13g2_loop):
    code, out, err = run(capsys, sg13g2_loop, "sqloop", "--kit", "sg13g2")
    assert (code, err) == (0, "")
    assert out.startswith("PASS sqloop: ")


def test_sg13g2_loop_without_ring_is_missing_not_open(capsys, sg13g2_loop, tmp_path):
    # Its PMOS diffusions are p-type Activ as well, so they must not pass for pieces of a ring.
    layout = read(sg13g2_loop)
    top = layout.cell("sqloop")
    for instance in list(top.each_inst()):
        if instance.cell.name.startswith("guardring"):
            instance.delete()
    path = tmp_path / "without_ring.gds"
    layout.write(str(path))
    code, out, err = run(capsys, path, "sqloop", "--kit", "sg13g2")
    assert code == 1
    assert err.startswith("FAIL sqloop: missing ring")
