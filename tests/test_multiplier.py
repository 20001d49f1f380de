import collections
import re

import pytest

from jalquad import kit
from jalquad.analysis import schematic
from jalquad.blocks import sizes
from jalquad.blocks.bias import BiasTree
from jalquad.blocks.multiplier import Multiplier4Q
from jalquad.blocks.squaring import SquaringLoop
from jalquad.build import multiplier
from jalquad.prim import CentroidArray, Mos, centroid
from jalquad.prim.multimirror import MultiMirror
from jalquad.prim.tracking import TrackingMirror


@pytest.fixture(scope="module")
def sky130():
    return kit.load("sky130")


@pytest.fixture(scope="module")
def sg13g2():
    return kit.load("sg13g2")


@pytest.fixture(scope="module")
def loop(sky130):
    table = sizes.MUL4Q["sky130"]
    return SquaringLoop(sky130, ib=10e-6, wn=table["loop_n"][1], ln=table["loop_n"][2], wp=table["loop_p"][1],
                        lp=table["loop_p"][2], nfingers=1, pfingers=1)


def flat(text, cell="mul4q"):
    """The summed W / L of the transistors of cell between each pair of nets, through the subcircuits, keyed by model,
    drain and source, gate and body, with each instance's nets mapped to the top's. Dummies and spare legs with drain
    and source on one net are left out, and devices in parallel add, as LVS merges them. A size in microns may carry
    the unit u, as SG13G2's do."""
    ports, bodies, lines = {}, {}, []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == ".subckt":
            ports[words[1]] = words[2:]
            lines = bodies.setdefault(words[1], [])
        elif words and words[0] != ".ends":
            lines.append(words)
    ratios = collections.Counter()

    def walk(name, nets, path):
        for words in bodies[name]:
            if words[-1] in bodies:
                inner = ports[words[-1]]
                walk(words[-1], {port: nets.get(net, path + net) for port, net in zip(inner, words[1:-1])}, path + words[0] + "/")
                continue
            drain, gate, source, body = (nets.get(net, path + net) for net in words[1:5])
            if drain != source:
                sizes = dict(word.split("=") for word in words[6:])
                ratios[(words[5], frozenset((drain, source)), gate, body)] += float(sizes["w"].rstrip("u")) / float(sizes["l"].rstrip("u"))
    walk(cell, {}, "")
    return ratios


def test_the_users_lines_give_mul4q(sky130, loop, tmp_path):
    mul = Multiplier4Q(sky130, loop=loop, bias=BiasTree(sky130, outputs=5))
    written = mul.write(tmp_path)
    kinds = ["gds", "lef", "spice", "sym"] + (["va"] if mul.behaviour() is not None else [])
    assert sorted(path.name for path in tmp_path.iterdir()) == [f"mul4q.{kind}" for kind in kinds]
    assert all(path.is_file() for path in written.values())
    text = written["spice"].read_text()
    assert ".subckt mul4q ix iy iout iref vdd vss" in text
    assert not re.search(r"\bm\s*=", text)


def test_a_tree_too_small_names_the_count(sky130, loop):
    with pytest.raises(ValueError, match="at least 2 outputs"):
        Multiplier4Q(sky130, loop=loop, bias=BiasTree(sky130, outputs=1))
    Multiplier4Q(sky130, loop=loop, bias=BiasTree(sky130, outputs=2))


@pytest.mark.parametrize("outputs", [0, 65, 2.0, True, "5"], ids=["zero", "too_many", "float", "bool", "string"])
def test_tree_refuses_an_unusable_count(sky130, outputs):
    with pytest.raises(ValueError, match="BiasTree.outputs"):
        BiasTree(sky130, outputs=outputs)


def test_spare_outputs_stand_on_vss(sky130, loop):
    text = Multiplier4Q(sky130, loop=loop, bias=BiasTree(sky130, outputs=5)).spice()
    assert "Xbias_array iref vss iref gp feed iout vss vss vss centroid_nmos_w3_l4_u4x4x1x1x1x1x1_r2" in text


def test_no_ideal_element_inside(sky130):
    text = multiplier(sky130).spice()
    devices = {line.split()[0][0].upper() for line in text.splitlines() if line and not line.startswith(".")}
    assert devices == {"X"}


def test_the_block_holds_the_sizing_schematics_devices(sky130):
    block = flat(multiplier(sky130).spice())
    study, _ = schematic.multiplier(sky130, sizes.MUL4Q["sky130"])
    # the study names path B's feed pr
    expected = flat(re.sub(r"\bpr\b", "feed", study))

    # The block's copies are fingers on the kit's grid with a diode trimmed by length, where the study's carry the
    # exact ratio in their widths, so W / L agrees to within 0.5 % between each pair of nets.
    assert set(block) == set(expected)
    for key, ratio in expected.items():
        assert block[key] == pytest.approx(ratio, rel=5e-3), key


def test_multimirror_legs(sky130):
    mirror = MultiMirror(sky130, "pmos", w=2.785e-6, l=4e-6, diode=2, legs=(2, 1), l_trim=4.575e-6)
    assert mirror.pins == ("in", "out1", "out2", "rail")

    # W / L of each drain, in units of one finger's: 4 + 2 x 4 / 4.575 in the diode, 4 and 2 in the legs
    ratios = collections.Counter()
    for element in mirror.elements():
        size = dict(element.params)
        ratios[element.nodes[0]] += float(size["w"]) / float(size["l"]) / (2.785 / 4)
    assert ratios["in"] == pytest.approx(4 + 8 / 4.575) and ratios["out1"] == pytest.approx(4) and ratios["out2"] == pytest.approx(2)


@pytest.mark.parametrize("changes, message", [
    ({"legs": ()}, "legs"), ({"legs": (0,)}, r"legs\[0\]"), ({"legs": [1]}, "legs"), ({"diode": 0}, "diode"),
    ({"diode": 33}, "diode"), ({"l_trim": 4.5713e-6}, "grid"), ({"l_trim": 3.99e-6}, "l_trim"),
    ({"polarity": "nokit"}, "polarity"),
], ids=["no_legs", "zero_leg", "list", "no_diode", "too_many", "off_grid", "narrow", "polarity"])
def test_multimirror_refuses(sky130, changes, message):
    arguments = dict(polarity="nmos", w=4e-6, l=4e-6, diode=2, legs=(2, 1)) | changes
    with pytest.raises(ValueError, match=message):
        MultiMirror(sky130, **arguments)


def test_tracking_mirror_holds_twice_its_input(sky130):
    mirror = TrackingMirror(sky130, w=12e-6, l=2e-6, w_cascode=4e-6, l_cascode=0.5e-6, w_source=4e-6, l_source=2e-6,
                            units=2, cascode_units=4, replica_units=2)
    cells = {name: (cell, nets) for name, cell, nets in mirror.cells()}
    array, nets = cells["mirror"]
    assert nets["d1"] == "x" and nets["d2"] == "out" and nets["g"] == "in"
    assert array.counts == (2, 4) and array.w == pytest.approx(6e-6)
    assert cells["cascode"][1] == {"d": "in", "g": "vc", "s": "x", "b": "vss"}
    assert cells["replica"][1] == {"d": "vc", "g": "vc", "s": "out", "b": "vss"}


@pytest.mark.parametrize("tied, pins", [(True, ("d", "g", "s")), (False, ("d", "g", "s", "b"))])
def test_mos_takes_its_body_on_s_or_on_b(sky130, tied, pins):
    device = Mos(sky130, "nmos", w=8e-6, l=1e-6, fingers=2, tied=tied)
    assert device.pins == pins
    assert {element.nodes[3] for element in device.elements()} == {pins[-1]}


@pytest.mark.parametrize("tied", ["no", 0, None])
def test_mos_refuses_a_body_flag_that_is_no_bool(sky130, tied):
    with pytest.raises(ValueError, match="Mos.tied"):
        Mos(sky130, "nmos", w=8e-6, l=1e-6, tied=tied)


@pytest.mark.parametrize("outputs", [15, 64])
def test_tree_of_more_outputs_than_its_array_holds_is_refused_when_made(sky130, outputs):
    with pytest.raises(ValueError) as error:
        BiasTree(sky130, outputs=outputs)
    assert str(error.value).startswith(f"BiasTree.outputs = {outputs} is above its limit 14: the tree is one CentroidArray")


def test_tree_of_as_many_outputs_as_its_array_holds_is_written(sky130, tmp_path):
    written = BiasTree(sky130, outputs=14).write(tmp_path)
    assert sorted(path.name for path in written.values()) == ["biastree_o14.gds", "biastree_o14.lef", "biastree_o14.spice", "biastree_o14.sym"]
    # the array holds the diode, the pair's leg and the outputs, and CentroidArray refuses one device more
    with pytest.raises(ValueError, match="CentroidArray.counts"):
        CentroidArray(sky130, "nmos", w=3e-6, l=4e-6, counts=(1,) * 17)


def test_tree_limit_follows_the_arrays_own(sky130, monkeypatch):
    monkeypatch.setattr(centroid, "DEVICES", 10)
    BiasTree(sky130, outputs=8)
    with pytest.raises(ValueError, match="BiasTree.outputs = 9 is above its limit 8"):
        BiasTree(sky130, outputs=9)
    with pytest.raises(ValueError, match="CentroidArray.counts"):
        CentroidArray(sky130, "nmos", w=3e-6, l=4e-6, counts=(1,) * 11)


def test_tree_of_unwhole_sink_names_the_sizes_not_the_count(sky130, monkeypatch):
    table = dict(sizes.MUL4Q["sky130"], sink=("nmos", 13e-6, 4e-6))
    monkeypatch.setitem(sizes.MUL4Q, "sky130", table)
    with pytest.raises(ValueError, match="no whole number of outputs"):
        BiasTree(sky130, outputs=5)


def test_tree_on_a_kit_without_mul4q_names_the_kits_with_sizes(sg13g2, monkeypatch):
    monkeypatch.delitem(sizes.MUL4Q, "sg13g2")
    with pytest.raises(ValueError) as error:
        BiasTree(sg13g2, outputs=5)
    text = str(error.value)
    assert text.startswith("BiasTree has no sizes for kit sg13g2")
    assert f"sizes for {', '.join(sizes.MUL4Q)} only" in text and "mul4q is not built on sg13g2 yet" in text


def one_line(make):
    with pytest.raises(ValueError) as error:
        make()
    text = str(error.value)
    assert "\n" not in text and len(text) < 200, text
    return text


def test_loop_of_the_other_kit_is_named_in_one_line(sky130, sg13g2, loop):
    other = SquaringLoop(sg13g2, ib=10e-6, wn=1.5e-6, ln=0.9e-6, wp=9e-6, lp=0.9e-6, pfingers=2)
    text = one_line(lambda: Multiplier4Q(sky130, loop=other, bias=BiasTree(sky130, outputs=5)))
    assert text.startswith("Multiplier4Q.loop is a SquaringLoop of kit sg13g2, and the multiplier's kit is sky130")


def test_tree_of_the_other_kit_is_named_in_one_line(sky130, sg13g2):
    other = SquaringLoop(sg13g2, ib=10e-6, wn=1.5e-6, ln=0.9e-6, wp=9e-6, lp=0.9e-6, pfingers=2)
    text = one_line(lambda: Multiplier4Q(sg13g2, loop=other, bias=BiasTree(sky130, outputs=5)))
    assert text.startswith("Multiplier4Q.bias is a BiasTree of kit sky130, and the multiplier's kit is sg13g2")


@pytest.mark.parametrize("field", ["loop", "bias"])
def test_part_of_the_wrong_type_is_named_in_one_line(sky130, loop, field):
    parts = {"loop": loop, "bias": BiasTree(sky130, outputs=5), field: sky130}
    text = one_line(lambda: Multiplier4Q(sky130, **parts))
    assert text.startswith(f"Multiplier4Q.{field} = a Kit named sky130 is not a ")
