import dataclasses
import importlib.util
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from jalquad.blocks import SquaringLoop
from jalquad.build import multiplier
from jalquad.emit import symbol
from jalquad.kit import load
from jalquad.prim import GuardRing, Mirror, Mos, TLPair

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases" / "symbol"
KIT = load("sky130")
PORTS = {"in": "ipin.sym", "out": "opin.sym", "inout": "iopin.sym"}
LEF_DIRECTIONS = {"INPUT": "in", "OUTPUT": "out", "INOUT": "inout"}
BOX = re.compile(r"B 5 (\S+) (\S+) (\S+) (\S+) \{(.*)\}")

# xschem prints these lines on every run, and any other line is a warning or an error. It ends with 0 after a
# missing or unreadable symbol too, leaving the instance out, so its words count as much as its exit code.
ROUTINE = re.compile(r"|Using run time directory XSCHEM_SHAREDIR = .*|Sourcing .* init file|Created .* dir with template xschemrc")


class Mismatch(Exception):
    pass


@dataclasses.dataclass(frozen=True)
class Directed(Mos):
    directions = {"g": "INPUT", "d": "OUTPUT"}


CELLS = {
    "sqloop": lambda: SquaringLoop(KIT, ib=10e-6, wn=2.74e-6, ln=1.92e-6, wp=17.5e-6, lp=1.92e-6, pfingers=4),
    "mul4q": lambda: multiplier(KIT),
    "directed": lambda: Directed(KIT, "nmos", w=0.42e-6, l=1e-6),
}


@pytest.fixture(scope="module", params=CELLS)
def views(request, tmp_path_factory):
    cell = CELLS[request.param]()
    return cell, cell.write(tmp_path_factory.mktemp(request.param))


def pin_boxes(text):
    """Each pin box of an xschem symbol as its name, direction and centre, in the order of the file."""
    if not text.startswith("v {xschem version="):
        raise Mismatch("the symbol does not begin with an xschem version line")
    found = []
    for line in text.splitlines():
        if not line.startswith("B 5 "):
            continue
        match = BOX.fullmatch(line)
        try:
            x0, y0, x1, y1 = (float(value) for value in match.groups()[:4])
        except (AttributeError, ValueError):
            raise Mismatch(f"unparsed pin box: {line}") from None
        attributes = dict(word.split("=", 1) for word in match[5].split() if "=" in word)
        if "name" not in attributes or attributes.get("dir") not in PORTS:
            raise Mismatch(f"pin box without a name or a direction of in, out or inout: {line}")
        found.append((attributes["name"], attributes["dir"], ((x0 + x1) / 2, (y0 + y1) / 2)))
    if not found:
        raise Mismatch("the symbol has no pin box")
    return found


def bench(symbol_path, boxes):
    """A schematic placing the symbol with a port on each pin box, named after the pin and driving the way it faces."""
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"C {{{symbol_path}}} 0 0 0 0 {{name=x1}}"]
    lines += [f"C {{{PORTS[direction]}}} {x:g} {y:g} 0 0 {{name=p{index} lab={name}}}"
              for index, (name, direction, (x, y)) in enumerate(boxes, 1)]
    return "\n".join(lines) + "\n"


def netlist(symbol_path, folder):
    if not symbol_path.is_file():
        raise Mismatch(f"no symbol at {symbol_path}")
    boxes = pin_boxes(symbol_path.read_text())
    tool = shutil.which("xschem")
    if tool is None:
        raise Mismatch("xschem is not on PATH")
    home = folder / "home"
    home.mkdir(parents=True)
    schematic = folder / "testbench.sch"
    schematic.write_text(bench(symbol_path, boxes))

    # HOME points into the test's folder, because xschem keeps an rc template and its recent files under ~/.xschem.
    done = subprocess.run([tool, "--netlist", "--spice", "--quit", "--no_x", "--no_readline", "-o", str(folder),
                           "-N", "testbench.spice", str(schematic)],
                          cwd=folder, env={**os.environ, "HOME": str(home)}, stdin=subprocess.DEVNULL,
                          capture_output=True, text=True)
    said = [line for line in (done.stdout + done.stderr).splitlines() if not ROUTINE.fullmatch(line)]
    if done.returncode or said:
        raise Mismatch(f"xschem ended with {done.returncode}: {' | '.join(said)}")
    written = folder / "testbench.spice"
    if not written.is_file():
        raise Mismatch("xschem wrote no netlist")
    return written.read_text()


def check(views, name, folder):
    """The instance line xschem writes for views/NAME.sym, which must be the .subckt line of views/NAME.spice."""
    text = netlist(views / f"{name}.sym", folder)
    if any(line.lower().split()[:2] == [".subckt", name] for line in text.splitlines()):
        raise Mismatch(f"xschem writes a .subckt {name} of its own")
    instances = [line.split() for line in text.splitlines() if line.split()[:1] == ["x1"]]
    if len(instances) != 1:
        raise Mismatch(f"the netlist holds {len(instances)} instances of the symbol")
    subckts = [line.split() for line in (views / f"{name}.spice").read_text().splitlines()
               if line.split()[:2] == [".subckt", name]]
    if len(subckts) != 1:
        raise Mismatch(f"{name}.spice holds {len(subckts)} .subckt {name} lines")
    if instances[0][1:] != subckts[0][2:] + [name]:
        raise Mismatch(f"xschem writes '{' '.join(instances[0])}' for '{' '.join(subckts[0])}'")
    return instances[0]


def copy_views(cell, paths, folder, text):
    """The cell's .spice beside a symbol of the given text, in a folder of their own."""
    folder.mkdir()
    shutil.copy(paths["spice"], folder)
    (folder / f"{cell.name}.sym").write_text(text)
    return folder


def test_symbol_netlists_to_the_subckt_line(views, tmp_path):
    cell, paths = views
    assert check(paths["sym"].parent, cell.name, tmp_path) == ["x1", *cell.pins, cell.name]


def test_symbol_directions_are_the_lefs(views):
    cell, paths = views
    lef = dict(re.findall(r"^  PIN (\S+)\n    DIRECTION (\S+) ;", paths["lef"].read_text(), re.M))
    boxes = pin_boxes(paths["sym"].read_text())
    assert [(name, direction) for name, direction, _ in boxes] == [(pin, LEF_DIRECTIONS[lef[pin]]) for pin in cell.pins]


def test_pin_without_direction_is_inout_as_in_the_lef():
    boxes = pin_boxes(Directed(KIT, "nmos", w=0.42e-6, l=1e-6).sym())
    assert [(name, direction) for name, direction, _ in boxes] == [("d", "out"), ("g", "in"), ("s", "inout")]


def planted(tmp_path, name):
    """The symbol emitter with the deliberate bug of tests/cases/symbol/NAME.patch, loaded from a copy."""
    copy = tmp_path / "copy"
    (copy / "jalquad" / "emit").mkdir(parents=True)
    shutil.copy(ROOT / "jalquad" / "emit" / "symbol.py", copy / "jalquad" / "emit" / "symbol.py")
    done = subprocess.run(["patch", "-p1", "--batch", "--forward", "-d", str(copy), "-i", str(CASES / f"{name}.patch")],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    spec = importlib.util.spec_from_file_location(f"planted_{name}", copy / "jalquad" / "emit" / "symbol.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_planted_bug_says_so():
    assert (CASES / "pin_missing.patch").read_text().startswith("Deliberate test bug:")


def test_emitter_leaving_out_a_pin_fails(views, tmp_path):
    cell, paths = views
    text = planted(tmp_path, "pin_missing").sym(cell.name, cell.pins, cell.directions)
    folder = copy_views(cell, paths, tmp_path / "views", text)
    with pytest.raises(Mismatch, match=f"xschem writes 'x1 {' '.join(cell.pins[:-1])} {cell.name}'"):
        check(folder, cell.name, tmp_path / "run")


def swap_first_boxes(text):
    lines = text.splitlines(keepends=True)
    first, second = [index for index, line in enumerate(lines) if line.startswith("B 5 ")][:2]
    lines[first], lines[second] = lines[second], lines[first]
    return "".join(lines)


EDITS = {
    "renamed": (lambda text: text.replace("{name=vdd ", "{name=vcc "), "xschem writes 'x1 .* vcc "),
    "reordered": (swap_first_boxes, "xschem writes 'x1 "),
    "no_direction": (lambda text: text.replace(" dir=inout", "", 1), "pin box without a name or a direction"),
    "no_pinlist": (lambda text: text.replace("@name @pinlist", "@name"), "xschem writes 'x1 \\w+' for"),
    "subcircuit": (lambda text: text.replace("type=primitive", "type=subcircuit"), "unable to open file"),
    "unclosed": (lambda text: text[:-2] + "\n", "malformed"),
    "truncated": (lambda text: text[:text.index("B 5 ") + 12], "unparsed pin box"),
    "empty": (lambda text: "", "does not begin with an xschem version line"),
    "no_pins": (lambda text: "".join(line for line in text.splitlines(keepends=True) if not line.startswith("B 5 ")),
                "no pin box"),
}


@pytest.mark.parametrize("edit", EDITS)
def test_edited_symbol_fails(edit, tmp_path):
    cell = CELLS["sqloop"]()
    paths = {"spice": tmp_path / "sqloop.spice"}
    paths["spice"].write_text(cell.spice())
    change, message = EDITS[edit]
    text = change(cell.sym())
    assert text != cell.sym()
    folder = copy_views(cell, paths, tmp_path / "views", text)
    with pytest.raises(Mismatch, match=message):
        check(folder, cell.name, tmp_path / "run")


def test_edits_leave_an_unchanged_symbol_passing(tmp_path):
    cell = CELLS["sqloop"]()
    (tmp_path / "sqloop.spice").write_text(cell.spice())
    folder = copy_views(cell, {"spice": tmp_path / "sqloop.spice"}, tmp_path / "views", cell.sym())
    assert check(folder, cell.name, tmp_path / "run") == ["x1", *cell.pins, cell.name]


def test_subcircuit_symbol_beside_a_schematic_fails(tmp_path):
    # xschem descends quietly into a schematic of the same name and defines sqloop a second time
    cell = CELLS["sqloop"]()
    (tmp_path / "sqloop.spice").write_text(cell.spice())
    folder = copy_views(cell, {"spice": tmp_path / "sqloop.spice"}, tmp_path / "views",
                        cell.sym().replace("type=primitive", "type=subcircuit"))
    lines = ["v {xschem version=3.4.7 file_version=1.2}", "G {}", "K {}", "V {}", "S {}", "E {}"]
    kinds = {"INPUT": "ipin", "OUTPUT": "opin"}
    lines += [f"C {{{kinds.get(cell.directions.get(pin), 'iopin')}.sym}} 0 {20 * index} 0 0 {{name=p{index} lab={pin}}}"
              for index, pin in enumerate(cell.pins)]
    (folder / "sqloop.sch").write_text("\n".join(lines) + "\n")
    # With directed pins, xschem also reports the empty schematic's undriven output before the second .subckt.
    with pytest.raises(Mismatch, match="xschem writes a .subckt sqloop of its own|Error: undriven node: io"):
        check(folder, cell.name, tmp_path / "run")


def test_missing_symbol_fails(tmp_path):
    (tmp_path / "sqloop.spice").write_text(CELLS["sqloop"]().spice())
    with pytest.raises(Mismatch, match="no symbol at"):
        check(tmp_path, "sqloop", tmp_path / "run")


@pytest.mark.parametrize("spice", ["", ".subckt other a b\n.ends other\n"], ids=["empty", "other_cell"])
def test_spice_without_the_subckt_fails(spice, tmp_path):
    cell = CELLS["sqloop"]()
    (tmp_path / "sqloop.sym").write_text(cell.sym())
    (tmp_path / "sqloop.spice").write_text(spice)
    with pytest.raises(Mismatch, match="holds 0 .subckt sqloop lines"):
        check(tmp_path, "sqloop", tmp_path / "run")


def test_xschem_missing_from_path_fails(monkeypatch, tmp_path):
    cell = CELLS["sqloop"]()
    (tmp_path / "sqloop.sym").write_text(cell.sym())
    (tmp_path / "sqloop.spice").write_text(cell.spice())
    monkeypatch.setenv("PATH", "")
    with pytest.raises(Mismatch, match="xschem is not on PATH"):
        check(tmp_path, "sqloop", tmp_path / "run")


PRIMITIVES = {
    "mos": lambda: Mos(KIT, "nmos", w=0.42e-6, l=1e-6),
    "mos_own_body": lambda: Mos(KIT, "nmos", w=16e-6, l=0.5e-6, fingers=4, tied=False),
    "tlpair": lambda: TLPair(KIT, wn=0.5e-6, ln=0.35e-6, wp=3.2e-6, lp=0.35e-6),
    "mirror": lambda: Mirror(KIT, "nmos", w=4e-6, l=2e-6, units=1),
    "guardring": lambda: GuardRing(KIT, width=5e-6, height=4e-6),
}


@pytest.mark.parametrize("primitive", PRIMITIVES)
def test_primitive_symbol_boxes_follow_its_pins(primitive):
    cell = PRIMITIVES[primitive]()
    text = cell.sym()
    assert [name for name, _, _ in pin_boxes(text)] == list(cell.pins)
    assert f'format="@name @pinlist {cell.name}"' in text


def test_pin_boxes_do_not_overlap():
    boxes = pin_boxes(multiplier(KIT).sym())
    assert len({centre for _, _, centre in boxes}) == len(boxes)


@pytest.mark.parametrize("directions, message", [
    ({"a": "SIDEWAYS"}, "the pin a has direction 'SIDEWAYS'"),
    ({"a": "in"}, "the pin a has direction 'in'"),
    ({"c": "INPUT"}, "directions name c, which is not a pin"),
], ids=["unknown", "xschem_word", "not_a_pin"])
def test_wrong_direction_is_refused(directions, message):
    with pytest.raises(ValueError, match=message):
        symbol.sym("cell", ("a", "b"), directions)


@pytest.mark.parametrize("name, pins", [("cell", ("a b",)), ("cell", ("a}",)), ("my cell", ("a",)), ("cell", ())],
                         ids=["space", "brace", "cell_name", "no_pins"])
def test_name_that_xschem_cannot_hold_is_refused(name, pins):
    with pytest.raises(ValueError, match="xschem|at least one pin"):
        symbol.sym(name, pins)
