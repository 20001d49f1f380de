import numpy
import pytest

from jalquad import build, kit
from jalquad.blocks import SquaringLoop, sizes
from jalquad.prim import GuardRing, Mirror, Mos, Pocket, TLPair

KIT = kit.load("sky130")
PAIR = {"wn": 0.5e-6, "ln": 0.35e-6, "wp": 3.2e-6, "lp": 0.35e-6}
LOOP = {"ib": 10e-6, **PAIR, "pfingers": 2}


def refusal(make):
    with pytest.raises(ValueError) as error:
        make()
    return str(error.value)


def assert_names(text, *parts):
    assert [part for part in parts if part not in text] == [], text


@pytest.mark.parametrize("make, parts", [
    (lambda: Mos(KIT, "xmos", w=0.42e-6, l=1e-6), ("Mos.polarity", "'xmos'", "nmos, pmos")),
    (lambda: Mirror(KIT, "xmos", w=4e-6, l=2e-6), ("Mirror.polarity", "'xmos'", "nmos, pmos")),
], ids=["mos", "mirror"])
def test_unknown_polarity_is_refused(make, parts):
    assert_names(refusal(make), *parts)


@pytest.mark.parametrize("fingers", [0, 65, 1.5])
def test_finger_count_outside_range_is_refused(fingers):
    assert_names(refusal(lambda: Mos(KIT, "nmos", w=26.88e-6, l=1e-6, fingers=fingers)), "Mos.fingers", repr(fingers), "1 to 64")


@pytest.mark.parametrize("fingers", [1, 64])
def test_finger_count_at_range_end_passes(fingers):
    assert Mos(KIT, "nmos", w=26.88e-6, l=1e-6, fingers=fingers).fingers == fingers


@pytest.mark.parametrize("units", [0, 65])
def test_mirror_units_outside_range_are_refused(units):
    assert_names(refusal(lambda: Mirror(KIT, "nmos", w=54.6e-6, l=2e-6, units=units)), "Mirror.units", repr(units), "1 to 64")


@pytest.mark.parametrize("units", [1, 64])
def test_mirror_units_at_range_end_pass(units):
    assert Mirror(KIT, "nmos", w=53.76e-6, l=2e-6, units=units).units == units


@pytest.mark.parametrize("trim, parts", [
    ({"trim": 1}, ("Mirror.w_trim", "0 µm", "0.42 µm")),
    ({"w_trim": 0.8e-6}, ("Mirror.w_trim", "0.8 µm", "without trim fingers")),
    ({"trim": 1, "w_trim": 12.5e-6}, ("Mirror.w_trim", "12.5 µm", "12 µm")),
    ({"trim": 1, "w_trim": 0.8013e-6}, ("Mirror.w_trim", "0.8013 µm", "5 nm")),
    ({"trim": -1, "w_trim": 0.8e-6}, ("Mirror.trim", "-1", "0 to 64")),
    ({"trim": 1.0, "w_trim": 0.8e-6}, ("Mirror.trim", "1.0", "0 to 64")),
], ids=["no_width", "no_fingers", "wider_than_leg", "off_grid", "negative", "float"])
def test_mirror_trim_out_of_range_is_refused(trim, parts):
    assert_names(refusal(lambda: Mirror(KIT, "nmos", w=24e-6, l=4e-6, **trim)), *parts)


def test_mirror_trim_adds_leg_fingers():
    mirror = Mirror(KIT, "nmos", w=24e-6, l=4e-6, trim=numpy.int64(1), w_trim="1.45 um")
    legs = [line.split() for line in mirror.spice().splitlines() if line.split()[1:2] == ["out"]]
    assert [words[-2:] for words in legs] == [["w=12", "l=4"], ["w=12", "l=4"], ["w=1.45", "l=4"]]
    assert type(mirror.trim) is int and mirror.name == "mirror_nmos_w24_l4_u1_t1w1p45"


def test_pair_fingers_true_is_refused():
    assert_names(refusal(lambda: TLPair(KIT, **PAIR, nfingers=True)), "TLPair.nfingers", "True", "1 to 64")


def test_pair_isolated_yes_is_refused():
    assert_names(refusal(lambda: TLPair(KIT, **PAIR, isolated="yes")), "TLPair.isolated", "'yes'", "True or False")


@pytest.mark.parametrize("make, parts", [
    pytest.param(lambda: Mos(KIT, "nmos", w=1.005e-6, l=1e-6, fingers=2), ("Mos.w", "1.005 µm", "2 fingers", "5 nm"), id="mos"),
    pytest.param(lambda: Mirror(KIT, "nmos", w=4.005e-6, l=2e-6), ("Mirror.w", "4.005 µm", "2 fingers", "5 nm"), id="mirror"),
    pytest.param(lambda: TLPair(KIT, **{**PAIR, "wp": 3.205e-6}), ("TLPair.wp", "3.205 µm", "2 fingers", "5 nm"), id="pair"),
    pytest.param(lambda: SquaringLoop(KIT, **{**LOOP, "wp": 3.205e-6}), ("SquaringLoop.wp", "3.205 µm", "2 fingers", "5 nm"), id="loop"),
])
def test_width_not_splitting_into_fingers_is_refused(make, parts):
    assert_names(refusal(make), *parts)


def test_width_splitting_into_fingers_passes():
    assert Mos(KIT, "nmos", w=1.01e-6, l=1e-6, fingers=2).finger_width() == 505


@pytest.mark.parametrize("make, parts", [
    pytest.param(lambda: Mos(KIT, "nmos", w=0.7013e-6, l=1e-6), ("Mos.w", "0.7013 µm", "5 nm"), id="mos"),
    pytest.param(lambda: Mirror(KIT, "nmos", w=4.0013e-6, l=2e-6), ("Mirror.w", "4.0013 µm", "5 nm"), id="mirror"),
    pytest.param(lambda: TLPair(KIT, **{**PAIR, "wn": 0.7013e-6}), ("TLPair.wn", "0.7013 µm", "5 nm"), id="pair"),
    pytest.param(lambda: SquaringLoop(KIT, **{**LOOP, "wn": 0.7013e-6}), ("SquaringLoop.wn", "0.7013 µm", "5 nm"), id="loop"),
    pytest.param(lambda: GuardRing(KIT, width=5.0013e-6, height=4e-6), ("GuardRing.width", "5.0013 µm", "5 nm"), id="guardring"),
    pytest.param(lambda: Pocket(KIT, width=3.0013e-6, height=2e-6), ("Pocket.width", "3.0013 µm", "5 nm"), id="pocket"),
])
def test_width_off_grid_is_refused(make, parts):
    assert_names(refusal(make), *parts)


@pytest.mark.parametrize("make, parts", [
    (lambda: GuardRing(KIT, width=0, height=4e-6), ("GuardRing.width", "0 µm", "1 µm")),
    (lambda: GuardRing(KIT, width=-5e-6, height=4e-6), ("GuardRing.width", "-5 µm", "1 µm")),
    (lambda: GuardRing(KIT, width=0.995e-6, height=4e-6), ("GuardRing.width", "0.995 µm", "1 µm")),
    (lambda: Pocket(KIT, width=0, height=2e-6), ("Pocket.width", "0 µm", "0.26 µm")),
    (lambda: Pocket(KIT, width=-3e-6, height=2e-6), ("Pocket.width", "-3 µm", "0.26 µm")),
], ids=["ring_zero", "ring_negative", "ring_below", "pocket_zero", "pocket_negative"])
def test_outline_below_least_is_refused(make, parts):
    assert_names(refusal(make), *parts)


def test_least_ring_passes():
    assert GuardRing(KIT, width=1e-6, height=1e-6).width == 1e-6


@pytest.mark.parametrize("make", [
    lambda: Mos("sky130", "nmos", w=0.42e-6, l=1e-6),
    lambda: Mirror("sky130", "nmos", w=4e-6, l=2e-6),
    lambda: TLPair("sky130", **PAIR),
    lambda: GuardRing("sky130", width=5e-6, height=4e-6),
    lambda: Pocket("sky130", width=3e-6, height=2e-6),
    lambda: SquaringLoop("sky130", **LOOP),
], ids=["mos", "mirror", "pair", "guardring", "pocket", "loop"])
def test_kit_name_for_kit_is_refused(make):
    assert_names(refusal(make), ".kit", "'sky130'", "jalquad.kit.load")


def test_unknown_kit_name_is_refused():
    assert_names(refusal(lambda: kit.load("nokit")), "kit", "'nokit'", "sky130")


def test_build_needs_ngspice(monkeypatch, tmp_path):
    monkeypatch.setattr(build.shutil, "which", lambda tool: None if tool == "ngspice" else f"/usr/bin/{tool}")
    with pytest.raises(SystemExit) as stop:
        build.main(["--out", str(tmp_path / "out")])
    assert "ngspice" in str(stop.value.code)
    assert not (tmp_path / "out").exists()


def test_build_needs_pdk_root(monkeypatch, tmp_path):
    monkeypatch.setattr(build.shutil, "which", lambda tool: f"/usr/bin/{tool}")
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SystemExit) as stop:
        build.main(["--out", str(tmp_path / "out")])
    assert "PDK_ROOT" in str(stop.value.code)
    assert not (tmp_path / "out").exists()


@pytest.mark.parametrize("make, field", [
    (lambda count: Mos(KIT, "nmos", w=26.88e-6, l=1e-6, fingers=count), "fingers"),
    (lambda count: TLPair(KIT, **PAIR, pfingers=count), "pfingers"),
    (lambda count: Mirror(KIT, "nmos", w=4e-6, l=2e-6, units=count), "units"),
    (lambda count: SquaringLoop(KIT, **{**LOOP, "pfingers": count}), "pfingers"),
], ids=["mos", "pair", "mirror", "loop"])
def test_numpy_whole_number_passes_as_plain_int(make, field):
    made = make(numpy.int64(2))
    assert made == make(2)
    assert type(getattr(made, field)) is int
    assert "np." not in made.name + made.spice()


@pytest.mark.parametrize("count", [numpy.float64(2.0), 2.0, numpy.bool_(True), False], ids=["numpy_float", "float", "numpy_bool", "bool"])
def test_finger_count_of_other_type_is_refused(count):
    assert_names(refusal(lambda: Mos(KIT, "nmos", w=26.88e-6, l=1e-6, fingers=count)), "Mos.fingers", repr(count), "1 to 64")


def built_loops():
    """The squaring loops of the signed-off designs, as the build makes them: (design, kit name, loop)."""
    found = []
    for name in kit.known():
        for block in build.blocks(kit.load(name)):
            found.append((block.name, name, block if isinstance(block, SquaringLoop) else block.loop))
    return found


def test_the_users_lines_without_finger_counts_name_the_signed_off_counts():
    # the user's lines: mul4q's unit pair at the sizes of the sizing study, with no finger counts
    table = sizes.MUL4Q["sky130"]
    text = refusal(lambda: SquaringLoop(KIT, ib=10e-6, wn=table["loop_n"][1], ln=table["loop_n"][2], wp=table["loop_p"][1],
                                        lp=table["loop_p"][2]))
    assert_names(text, "SquaringLoop.pfingers")
    loops = built_loops()
    by_kit = " and ".join(f"{loop.pfingers} on {name}" for design, name, loop in loops if design == "sqloop")
    units = " and ".join(f"{loop.pfingers} on {name}" for design, name, loop in loops if design == "mul4q")
    assert_names(text, f"sqloop uses {by_kit}", f"mul4q's unit pair uses {units}")


def test_the_one_default_finger_count_fits_every_signed_off_design():
    default = SquaringLoop.__dataclass_fields__["nfingers"].default
    assert {loop.nfingers for _, _, loop in built_loops()} == {default}


@pytest.mark.parametrize("name, loop", [
    ("sky130", LOOP),
    ("sg13g2", {"wn": 1.5e-6, "ln": 0.9e-6, "wp": 9e-6, "lp": 0.9e-6, "pfingers": 2}),
], ids=["sky130", "sg13g2"])
@pytest.mark.parametrize("current, shown", [(20e-6, "20 µA"), (1e-3, "1000 µA"), ("20 uA", "'20 uA', that is 20 µA,"),
                                            (0.1e-6, "0.1 µA")], ids=["20uA", "1mA", "string", "100nA"])
def test_bias_current_the_sizes_were_not_solved_for_is_refused(name, loop, current, shown):
    text = refusal(lambda: SquaringLoop(kit.load(name), **{**loop, "ib": current}))
    assert_names(text, f"SquaringLoop.ib = {shown} is not 10 µA", "the only value allowed", f"the {name} sizes",
                 "jalquad/blocks/sizes.py", "solved for 10 µA", "no transistor view changes with ib")


def test_bias_current_of_each_signed_off_design_is_the_one_its_sizes_were_solved_for():
    assert all(loop.ib == sizes.SQLOOP[name]["ib"] for _, name, loop in built_loops())
    assert all(table["ib"] == sizes.SQLOOP[name]["ib"] for name, table in sizes.MUL4Q.items())
