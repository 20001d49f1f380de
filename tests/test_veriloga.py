import dataclasses
import math
import subprocess
import tomllib
from pathlib import Path

import numpy as np
import pytest
import sympy as sp

from jalquad import build, kit as kits
from jalquad.analysis import hand, model, ngspice, proof
from jalquad.blocks import Multiplier4Q, SquaringLoop, sizes
from jalquad.emit import veriloga
from jalquad.measure import bandwidth

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "veriloga"
SKY130 = kits.load("sky130")
IB = 10e-6
POINTS = ((10e-6, 10e-6), (10e-6, -10e-6), (-10e-6, 10e-6), (-10e-6, -10e-6))

# the model's product part may differ from the transistor netlist's by this share of the latter
BANDWIDTH_TOLERANCE = 0.2


def gain_row():
    limits = tomllib.loads((ROOT / "signoff" / "mul4q_sky130.limits.toml").read_text())
    (row,) = [spec for spec in limits["spec"] if spec["name"] == "gain"]
    return row["min"], row["max"]


GAIN = gain_row()


def deck(kit, name, placement, control, ib=IB):
    """A deck of a block at tt with iref at ib from vdd, its output held at the kit's level and the inputs from current
    sources, whose control block is control."""
    corner = kit.corner("tt")
    pins = {"sqloop": SquaringLoop.pins, "mul4q": Multiplier4Q.pins}[name]
    output = veriloga.OUTPUT[name]
    lines = [f"{name} against its Verilog-A model", *placement["header"],
             f"Vdd vdd 0 {corner.vdd:g}", f"Vref ref 0 {corner.vdd:g}", f"Iref ref iref {ib:g}"]
    lines += [f"I{pin} 0 {pin} dc 0 ac 0" for pin in pins if pin not in (output, "iref", "vdd", "vss")]
    lines += [f"Vout {output} 0 {kit.output_level:g}",
              f"{placement['device']} {' '.join('0' if pin == 'vss' else pin for pin in pins)} {placement['cell']}",
              ".control", *placement["control"], *control, ".endc", ".end"]
    return "\n".join(lines) + "\n"


def transistors(kit, netlist):
    corner = kit.corner("tt")
    return {"header": [*ngspice.header(kit, corner), f".include {netlist}"], "device": "Xdut", "cell": netlist.stem,
            "control": []}


def behavioural(library, name, **parameters):
    values = "".join(f" {key}={value:g}" for key, value in parameters.items())
    return {"header": [f".model {name}_model {name}{values}"], "device": "Ndut", "cell": f"{name}_model",
            "control": [f"pre_osdi {library}"]}


def multiplier_control(ib=IB):
    """The gain ratio at the four points as the dc bench takes it, Rin at Ix = 0 and the responses from ix."""
    product = 8 * ib / (10e-6 * 10e-6)
    lines = ["dc Iix -10u 10u 10u Iiy -10u 10u 10u", "let io = i(vout)"]
    for index, sign in ((8, 1), (2, -1), (6, -1), (0, 1)):
        lines += [f"let gain = (io[{index}] - io[4]) * {sign * product:g}", 'echo "gain_ratio = $&gain"']
    lines += ["dc Iix -1u 1u 1u", "let rin = (v(ix)[2] - v(ix)[0]) / 2u", 'echo "rin_ohm = $&rin"',
              "set wr_singlescale", "alter @iix[acmag] = 1"]
    for sign, record in (("", "ac_pos.txt"), ("-", "ac_neg.txt")):
        lines += [f"alter iiy dc = {sign}10u", "ac dec 50 100k 1g", f"wrdata {record} i(vout)"]
    return lines


def figures(kit, text, folder):
    """The gain ratios, Rin at Ix = 0 and the product part's -3 dB frequency that a comparison deck gives."""
    found = ngspice.run(kit, text, folder)
    responses = [bandwidth.read_response(folder / record) for record in ("ac_pos.txt", "ac_neg.txt")]
    return {"gain": ngspice.expect(found, "gain_ratio", 4), "rin": ngspice.expect(found, "rin_ohm"),
            "bandwidth": bandwidth.edge(*bandwidth.product_part(*responses))}


def compare(behaviour, netlist):
    """What keeps the model from standing for the transistor netlist, one line each; empty where nothing does."""
    failures = []
    for source, found in (("model", behaviour), ("transistor netlist", netlist)):
        for (x, y), gain in zip(POINTS, found["gain"]):
            if not GAIN[0] <= gain <= GAIN[1]:
                failures.append(f"the {source}'s gain ratio at ({x * 1e6:+.0f}, {y * 1e6:+.0f}) uA is {gain:.3f}, "
                                f"outside the gain row's {GAIN[0]} to {GAIN[1]}")
    ratio = behaviour["rin"] / netlist["rin"]
    if not proof.RIN_BAND[0] <= ratio <= proof.RIN_BAND[1]:
        failures.append(f"Rin at Ix = 0 of the model over the transistor netlist's is {ratio:.3f}, outside "
                        f"{proof.RIN_BAND[0]} to {proof.RIN_BAND[1]}")
    ratio = behaviour["bandwidth"] / netlist["bandwidth"]
    if abs(ratio - 1) > BANDWIDTH_TOLERANCE:
        failures.append(f"the product part's -3 dB frequency of the model over the transistor netlist's is {ratio:.3f}, "
                        f"more than {BANDWIDTH_TOLERANCE:.0%} from 1")
    return failures


def emitted(block, folder, fault=None):
    """The block's model written into folder, with a planted fault's patch applied to the copy, and compiled."""
    folder.mkdir(parents=True, exist_ok=True)
    source = folder / f"{block.name}.va"
    source.write_text(block.behaviour())
    if fault is not None:
        done = subprocess.run(["patch", "--batch", "--quiet", str(source), str(CASES / fault)], capture_output=True, text=True)
        assert done.returncode == 0, done.stdout + done.stderr
    return veriloga.compile_osdi(source)


@pytest.fixture(scope="module")
def multiplier():
    return build.multiplier(SKY130)


@pytest.fixture(scope="module")
def netlist_figures(multiplier, tmp_path_factory):
    # The model's pole is measured on the extracted cell, so the comparison extracts the block's own layout.
    folder = tmp_path_factory.mktemp("transistors")
    views = multiplier.write(folder)
    done = subprocess.run(["signoff", "extract", "signoff/mul4q_sky130.toml", "mul4q", "-D", f"layout={views['gds']}",
                           "-D", f"schematic={views['spice']}", "--to", str(folder / "extracted"), "--out", str(folder / "log")],
                          cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    netlist = folder / "extracted" / "mul4q.spice"
    return figures(SKY130, deck(SKY130, "mul4q", transistors(SKY130, netlist), multiplier_control()), folder / "run")


def model_figures(multiplier, folder, fault=None):
    library = emitted(multiplier, folder, fault)
    return figures(SKY130, deck(SKY130, "mul4q", behavioural(library, "mul4q"), multiplier_control()), folder / "run")


@pytest.mark.xfail(strict=True, reason="the extracted multiplier's gain ratio at (-10, -10) uA, 0.580 at tt, misses the gain "
                                       "row (signoff/pending, mul4q_sky130:spec:gain)")
def test_multiplier_model_matches_transistor_netlist(multiplier, netlist_figures, tmp_path):
    found = model_figures(multiplier, tmp_path)
    print("\n| figure | model | transistor netlist |\n|---|---|---|")
    for (x, y), one, other in zip(POINTS, found["gain"], netlist_figures["gain"]):
        print(f"| gain ratio at ({x * 1e6:+.0f}, {y * 1e6:+.0f}) uA | {one:.3f} | {other:.3f} |")
    print(f"| Rin at Ix = 0 (kohm) | {found['rin'] / 1e3:.2f} | {netlist_figures['rin'] / 1e3:.2f} |")
    print(f"| product part -3 dB (MHz) | {found['bandwidth'] / 1e6:.2f} | {netlist_figures['bandwidth'] / 1e6:.2f} |")
    assert compare(found, netlist_figures) == []


@pytest.mark.parametrize("fault, caught", [("product_doubled.patch", "gain ratio"), ("pole_tenfold.patch", "-3 dB")])
def test_planted_fault_fails_comparison(multiplier, netlist_figures, tmp_path, fault, caught):
    assert (CASES / fault).read_text().startswith("Deliberate test bug:")
    # what the netlist misses on its own is no finding of the fault's
    alone = compare(model_figures(multiplier, tmp_path / "alone"), netlist_figures)
    failures = [failure for failure in compare(model_figures(multiplier, tmp_path, fault), netlist_figures) if failure not in alone]
    assert failures and all(caught in failure for failure in failures), failures


def test_model_follows_ib(multiplier, tmp_path):
    library = emitted(multiplier, tmp_path)
    found = figures(SKY130, deck(SKY130, "mul4q", behavioural(library, "mul4q", ib=20e-6), multiplier_control(20e-6), ib=20e-6),
                    tmp_path / "run")
    assert found["gain"] == pytest.approx([1.0] * 4, abs=2e-3)
    assert found["rin"] == pytest.approx(veriloga.MEASURED[("mul4q", "sky130")]["rin"] / math.sqrt(2), rel=1e-3)


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_loop_model_follows_law(name, tmp_path):
    kit = kits.load(name)
    (loop,) = [block for block in build.blocks(kit) if block.name == "sqloop"]
    library = emitted(loop, tmp_path)
    points = np.arange(-20, 21, 10) * 1e-6
    control = [f"dc Iiin {points[0]:g} {points[-1]:g} 10u", "set wr_singlescale", "wrdata law.txt i(vout) v(iin)"]
    ngspice.run(kit, deck(kit, "sqloop", behavioural(library, "sqloop"), control), tmp_path / "run")
    table = ngspice.read_table(tmp_path / "run" / "law.txt", 3)
    assert table[:, 0] == pytest.approx(points, abs=1e-12)
    assert table[:, 1] == pytest.approx(model.loop_io(points, IB), abs=1e-3 * model.FULL_SCALE)
    zero = len(points) // 2
    rin = (table[zero + 1, 2] - table[zero - 1, 2]) / (points[zero + 1] - points[zero - 1])
    assert rin == pytest.approx(veriloga.MEASURED[("sqloop", name)]["rin"], rel=1e-3)


def test_loop_model_holds_past_input_limit(tmp_path):
    loop = build.blocks(SKY130)[0]
    library = emitted(loop, tmp_path)
    control = ["dc Iiin -80u 80u 5u", "set wr_singlescale", "wrdata law.txt i(vout)"]
    ngspice.run(SKY130, deck(SKY130, "sqloop", behavioural(library, "sqloop"), control), tmp_path / "run")
    io = ngspice.read_table(tmp_path / "run" / "law.txt", 2)[:, 1]
    assert (np.diff(io) > 0).all()
    assert 0 < io[0] and io[-1] < 4 * IB


def test_garbled_model_is_reported(multiplier, tmp_path):
    source = tmp_path / "mul4q.va"
    text = multiplier.behaviour()
    source.write_text(text[: text.index("analog begin")] + "analog begin\n        I(vdd, iout) <+ ;\n")
    with pytest.raises(veriloga.ModelError, match=r"openvaf could not compile .*mul4q\.va: error: unexpected token"):
        veriloga.compile_osdi(source)
    assert not (tmp_path / "mul4q.osdi").exists()


def test_missing_openvaf_fails(multiplier, tmp_path, monkeypatch):
    source = tmp_path / "mul4q.va"
    source.write_text(multiplier.behaviour())
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(veriloga.ModelError, match="openvaf is not on PATH"):
        veriloga.compile_osdi(source)


def test_missing_source_fails(tmp_path):
    with pytest.raises(veriloga.ModelError, match="missing"):
        veriloga.compile_osdi(tmp_path / "mul4q.va")


def test_written_model_compiles(tmp_path):
    loop = build.blocks(SKY130)[0]
    paths = loop.write(tmp_path)
    assert paths["va"].read_text() == loop.behaviour()
    assert veriloga.compile_osdi(paths["va"]).is_file()


@pytest.mark.parametrize("name", ["sky130", "sg13g2"])
def test_every_built_block_has_model(name):
    for block in build.blocks(kits.load(name)):
        text = block.behaviour()
        assert text is not None, block.name
        assert f"module {block.name}({', '.join(block.pins)});" in text
        assert f"parameter real ib = {block.sizes()['ib']:g} from" in text


def test_other_sizes_have_no_model():
    loop = build.blocks(SKY130)[0]
    table = {field.name: getattr(loop, field.name) for field in dataclasses.fields(loop) if field.name != "kit"}
    assert SquaringLoop(SKY130, **{**table, "wn": 3e-6}).behaviour() is None
    assert SquaringLoop(SKY130, **{**table, "pfingers": 2}).behaviour() is None
    assert veriloga.measured("sqloop", kits.load("sg13g2"), {"wn": 2.74e-6}) is None


def test_scaled_input_laws_meet_hand():
    assert sp.simplify(veriloga.input_resistance(1) - hand.input_resistance()) == 0
    assert veriloga.input_limit(1) == 4 * hand.IB
    assert veriloga.input_limit(sp.Rational(1, 2)) == 2 * hand.IB
    k = veriloga.fitted_k(sp.Rational(1, 2), 15654.3, IB)
    assert float(veriloga.input_resistance(sp.Rational(1, 2)).subs({hand.K: k, hand.IB: IB})) == pytest.approx(15654.3)


def netlist_case(gain=(1.0, 1.0, 1.0, 1.0), rin=10e3, edge=8e6):
    return {"gain": list(gain), "rin": rin, "bandwidth": edge}


@pytest.mark.parametrize("behaviour, caught", [
    (netlist_case(gain=(GAIN[1] + 1e-3, 1.0, 1.0, 1.0)), "gain ratio at (+10, +10)"),
    (netlist_case(gain=(1.0, 1.0, 1.0, GAIN[1] + 1e-3)), "gain ratio at (-10, -10)"),
    (netlist_case(gain=(1.0, GAIN[0] - 1e-3, 1.0, 1.0)), "gain ratio at (+10, -10)"),
    (netlist_case(rin=10e3 * (proof.RIN_BAND[1] + 1e-3)), "Rin"),
    (netlist_case(rin=10e3 * (proof.RIN_BAND[0] - 1e-3)), "Rin"),
    (netlist_case(edge=8e6 * (1 + BANDWIDTH_TOLERANCE + 1e-3)), "-3 dB"),
    (netlist_case(edge=8e6 * (1 - BANDWIDTH_TOLERANCE - 1e-3)), "-3 dB"),
], ids=["gain_high_first", "gain_high_last", "gain_low", "rin_high", "rin_low", "pole_high", "pole_low"])
def test_comparison_fails_just_past_each_limit(behaviour, caught):
    failures = compare(behaviour, netlist_case())
    assert len(failures) == 1 and caught in failures[0], failures


def test_comparison_passes_just_inside_each_limit():
    inside = netlist_case(gain=(GAIN[1] - 1e-3, GAIN[0] + 1e-3, 1.0, 1.0), rin=10e3 * (proof.RIN_BAND[1] - 1e-3),
                          edge=8e6 * (1 + BANDWIDTH_TOLERANCE - 1e-3))
    assert compare(inside, netlist_case()) == []
    assert compare(netlist_case(), inside) == []


def test_comparison_judges_transistor_netlist_gain():
    failures = compare(netlist_case(), netlist_case(gain=(1.0, 1.0, GAIN[0] - 1e-3, 1.0)))
    assert len(failures) == 1 and "transistor netlist's gain ratio at (-10, +10)" in failures[0], failures


def test_characterisation_reads_stand_in(tmp_path, capsys):
    netlist = CASES / "sqloop_standin.spice"
    assert veriloga.main(["sqloop", str(netlist), "--kit", "sg13g2", "--work", str(tmp_path)]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["rin_ohm"]) == pytest.approx(5000, rel=1e-6)
    assert float(printed["drop_v"]) == pytest.approx(0.7, rel=1e-6)
    assert float(printed["iref_v"]) == pytest.approx(0.7, rel=1e-6)


@pytest.mark.parametrize("netlist, said", [("sqloop_garbled.spice", "veriloga: "), ("absent.spice", "is missing")],
                         ids=["garbled", "missing"])
def test_characterisation_fails_on_bad_netlist(tmp_path, capsys, netlist, said):
    assert veriloga.main(["sqloop", str(CASES / netlist), "--kit", "sg13g2", "--work", str(tmp_path)]) == 1
    assert said in capsys.readouterr().err


def test_characterisation_refuses_kit_without_sizes(tmp_path, capsys, monkeypatch):
    monkeypatch.delitem(sizes.MUL4Q, "sg13g2")
    assert veriloga.main(["mul4q", str(CASES / "sqloop_standin.spice"), "--kit", "sg13g2", "--work", str(tmp_path)]) == 1
    assert "no sizes for kit sg13g2" in capsys.readouterr().err
