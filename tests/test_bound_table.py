import dataclasses
import json
import math
import pickle
from pathlib import Path
from types import SimpleNamespace

import pytest

from jalquad.analysis import bound, bound_table, schematic
from jalquad.analysis.study import POINTS

CASE = Path(__file__).resolve().parent / "cases" / "bound_table" / "redesign_tt.json"
KN = {"nmos": 1.2e18, "pmos": 7e17}


def real_case():
    """Inputs from a run of the study on the redesign at tt, as the sizing study hands them over."""
    case = json.loads(CASE.read_text())
    design = {key: tuple(value) if isinstance(value, list) else value for key, value in case["design"].items()}
    instances = [schematic.Instance(name, group, schematic.Unit(polarity, w, l), "", "", "", "")
                 for name, group, polarity, w, l in case["instances"]]
    op = {"tt": {"iout": case["op"]["iout"], "idd": case["op"]["idd"], "devices": [case["op"]["devices"]]}}
    return design, op, instances, {"tt": case["sens"]}, case["slopes"], min(case["bands"])


def synthetic(design, drop=()):
    """Every instance of the design's schematic, less those named by a prefix in drop, each with a bias and an
    arbitrary sensitivity at zero input and the four points."""
    kit = SimpleNamespace(device=lambda role: SimpleNamespace(name=role), length_suffix="")
    _, instances = schematic.multiplier(kit, design)
    instances = [one for one in instances if not one.name.startswith(tuple(drop))]
    devices = {one.name: {"gm": 5e-5 + 1e-7 * index, "id": 5e-6} for index, one in enumerate(instances)}
    sens = [{one.name: 1e-4 * (1 + 0.01 * index + 0.1 * point) for index, one in enumerate(instances)}
            for point in range(1 + len(POINTS))]
    op = {"tt": {"iout": [1e-8] + [0.0] * len(POINTS), "idd": [60e-6] * (1 + len(POINTS)), "devices": [devices]}}
    return op, instances, {"tt": sens}, {"nmos": 5e-9, "pmos": 1e-8}


@pytest.fixture(scope="module")
def design():
    return real_case()[0]


# -- the required-pole rules


@pytest.mark.parametrize("rule, pole", [("one path", 50e6 / 0.21), ("matched paths", 50e6 / 0.57), ("common", 100e6)])
def test_required_pole_rules(rule, pole):
    assert bound_table.required_pole(rule, 50e6) == pytest.approx(pole)


def test_one_path_rule_gives_the_plans_240_mhz():
    # plan, Signal path: a direct path A needs the output mirror pole at 240 MHz or more for 50 MHz
    assert 235e6 < bound_table.required_pole("one path", 50e6) < 240e6


@pytest.mark.parametrize("rule, band", [("two paths", 50e6), ("one path", 0), ("one path", -1.0), ("one path", math.nan),
                                        ("one path", True)])
def test_required_pole_refuses_an_unknown_rule_or_band(rule, band):
    with pytest.raises(bound_table.BoundTableError):
        bound_table.required_pole(rule, band)


# -- the least share at one stage against a hand calculation


def hand_measured(design, diode_share, leg_share):
    """Made-up parts of the present structure: path B's mirror with its areas in the ratio of its currents (diode
    sigma(VTH) 2 mV, leg sqrt(2) mV at gm/ID 10), the rest at the same figures."""
    part = {"instances": ["m1"], "offset": 1e-8, "gain": [1e-3] * 4, "sigma_vt": 2e-3, "gm_id": 10.0,
            "current": 5e-6, "area": 1e-12}
    parts = {}
    present = bound_table.candidates(design, 5e-6)[0]
    for stage in present.stages:
        for role in stage.roles():
            parts[f"{stage.name}/{role}"] = dict(part)
    parts["path B mirror/diode"] = dict(part, offset=diode_share[0], gain=list(diode_share[1:]), current=10e-6)
    parts["path B mirror/leg 1"] = dict(part, offset=leg_share[0], gain=list(leg_share[1:]), sigma_vt=2e-3 / math.sqrt(2),
                                        current=20e-6)
    parts["replica source and sink"] = dict(part, current=10e-6)
    return {"parts": parts, "groups": {}, "replica_current": 5e-6, "replica_branch": 2.5e-6, "mean": 0.0, "idd": 0.0}


def test_least_share_of_path_b_against_a_hand_calculation(design):
    diode, leg = (0.6e-6, 0.1, 0.02, 0.02, 0.12), (0.4e-6, 0.07, 0.01, 0.01, 0.08)
    measured = hand_measured(design, diode, leg)
    scales = bound_table.design_scales(design)
    present = bound_table.candidates(design, 5e-6)[0]
    stage = next(one for one in present.stages if one.name == "path B mirror")
    found = bound_table.stage_bound(present, stage, measured, KN, {"nmos": 5e-9, "pmos": 1e-8}, 50e6, scales, present)

    # the hand calculation: a ratio-2 mirror has G = 2 + 2 + 1/2 = 4.5, at its 10 uA input, gm/ID 10 and B / 0.21
    pole = 50e6 / 0.21
    least = math.sqrt(pole * 10 * 4.5 / (1.2e18 * 10e-6))
    present_sigma = 10 * math.sqrt(2e-3 ** 2 + (2e-3 / math.sqrt(2)) ** 2)
    assert found["least_sigma"] == pytest.approx(least, rel=1e-9)
    assert found["present_sigma"] == pytest.approx(present_sigma, rel=1e-9)
    # best share = present share times least sigma over present sigma, for a mirror whose areas follow its currents
    assert found["offset"] == pytest.approx(math.hypot(diode[0], leg[0]) * least / present_sigma, rel=1e-9)
    for index in range(4):
        assert found["gain"][index] == pytest.approx(math.hypot(diode[1 + index], leg[1 + index]) * least / present_sigma,
                                                     rel=1e-9)
    # gate area: the input's (gm/ID Avt / sigma)^2 (1 + 1/r), with the leg's r times it
    assert found["area"] == pytest.approx((10 * 5e-9 / least) ** 2 * 1.5 * 3, rel=1e-9)


def test_least_share_halves_with_four_times_the_current(design):
    # sigma goes as one over the root of the current: twice it would be the factor of 2 that a slip in G or I leaves
    scales = bound_table.design_scales(design)
    present = bound_table.candidates(design, 5e-6)[0]
    stage = next(one for one in present.stages if one.name == "path B mirror")
    figures = []
    for current in (10e-6, 40e-6):
        measured = hand_measured(design, (0.6e-6, 0.1, 0.1, 0.1, 0.1), (0.4e-6, 0.1, 0.1, 0.1, 0.1))
        measured["parts"]["path B mirror/diode"]["current"] = current
        figures.append(bound_table.stage_bound(present, stage, measured, KN, {"nmos": 5e-9, "pmos": 1e-8}, 50e6, scales,
                                               present)["offset"])
    assert figures[1] == pytest.approx(figures[0] / 2, rel=1e-9)


def test_copy_stage_uses_the_geometry_of_a_diode_with_two_legs(design):
    measured = hand_measured(design, (1e-7,) * 5, (1e-7,) * 5)
    scales = bound_table.design_scales(design)
    present = bound_table.candidates(design, 5e-6)[0]
    stage = next(one for one in present.stages if one.name == "copies of X, PMOS")
    found = bound_table.stage_bound(present, stage, measured, KN, {"nmos": 5e-9, "pmos": 1e-8}, 50e6, scales, present)
    r = design["input_scale"] * design["trim"]
    assert found["least_sigma"] == pytest.approx(
        math.sqrt(2 * 50e6 * 10 * bound.geometry((r, r / 2), 0) / (7e17 * 5e-6)), rel=1e-9)


# -- the pick of the best and the worst


@pytest.mark.parametrize("order", [("a", "b", "c"), ("c", "b", "a"), ("b", "c", "a")])
def test_rank_picks_the_least_and_the_greatest_in_any_order(order):
    values = {"a": (0.4, True), "b": (0.9, True), "c": (0.6, True)}
    assert bound_table.rank({name: values[name] for name in order}) == ("a", "b")


@pytest.mark.parametrize("first, second", [((0.3, True), (0.7, True)), ((0.7, True), (0.3, True))])
def test_rank_of_two_unequal_figures_both_ways(first, second):
    best, worst = bound_table.rank({"one": first, "two": second})
    assert (best, worst) == (("one", "two") if first[0] < second[0] else ("two", "one"))


def test_rank_leaves_open_what_a_lower_bound_leaves_open():
    # a lower bound below the rest might rise above them: neither pick is sure
    assert bound_table.rank({"fold": (0.2, False), "present": (0.5, True), "both": (0.8, True)}) == (None, None)
    # a lower bound above the rest is the worst whatever the terms left out, and the least complete figure the best
    assert bound_table.rank({"fold": (0.9, False), "present": (0.5, True)}) == ("present", "fold")


def test_rank_of_nothing_raises():
    with pytest.raises(bound_table.BoundTableError):
        bound_table.rank({})


# -- a missing group, instance or constant


def test_measure_adds_up_to_the_studys_own_total(design):
    op, instances, sens, slopes = synthetic(design)
    measured = bound_table.measure(design, op, instances, sens, slopes)
    assert set(measured["groups"]) == {"L1", "L2", "L3", "L4", "bias pair", "bias sink", "conveyors",
                                       "path B cascode and replica"}


@pytest.mark.parametrize("drop, message", [(("mpair",), "no group 'bias pair'"),
                                           (("mcas", "mrep", "mrs"), "the replica source and sink"),
                                           (("mbin",), "no instance of the design is path B mirror, diode"),
                                           (("mhyn",), "copies of Y, NMOS, leg 2")])
def test_a_missing_share_group_or_stage_raises(design, drop, message):
    op, instances, sens, slopes = synthetic(design, drop)
    with pytest.raises(bound_table.BoundTableError, match=message):
        bound_table.measure(design, op, instances, sens, slopes)


def test_an_instance_of_no_stage_or_group_raises(design):
    op, instances, sens, slopes = synthetic(design)
    present = bound_table.candidates(design, 0.0)[0]
    reduced = dataclasses.replace(present, kept=tuple(one for one in present.kept if one.name != "conveyors"))
    with pytest.raises(bound_table.BoundTableError, match="belong to no stage and no kept group"):
        bound_table.measure(design, op, instances, sens, slopes, reference=reduced)


def test_a_missing_constant_raises(design):
    op, instances, sens, slopes = synthetic(design)
    measured = bound_table.measure(design, op, instances, sens, slopes)
    with pytest.raises(bound_table.BoundTableError, match="no constant Kn for the pmos"):
        bound_table.evaluate(design, measured, {"nmos": 1e18}, slopes, (50e6,))
    with pytest.raises(bound_table.BoundTableError, match="needs the mirror constants: .* no constants for kit 'nokit'"):
        bound_table.bound_data(SimpleNamespace(name="nokit"), design, op, instances, sens, slopes, 50e6)


# -- the terms not computed


def test_a_term_not_computed_is_never_summed_as_zero():
    rows = [{"offset": 0.2e-6, "gain": [0.05] * 4, "area": 1e-12},
            {"offset": None, "gain": None, "area": None}]
    found = bound_table.totals(rows, 0.1e-6)
    assert found["complete"] is False
    assert found["sigma"] == pytest.approx(0.2e-6)
    # a figure that left a term out may miss but never meet
    assert bound_table.verdict(True, found["complete"]) != "meets"
    assert bound_table.verdict(False, found["complete"]).startswith("misses")
    assert bound_table.verdict(True, True) == "meets"


def test_the_fold_keeps_its_drain_voltage_terms_open(design):
    measured = bound_table.measure(design, *synthetic(design))
    kept = bound_table.candidates(design, 5e-6)[2].kept
    row = bound_table.kept_row(next(one for one in kept if one.name.startswith("drain-voltage")), measured)
    assert row["offset"] is None and row["gain"] is None
    assert "finding 35" in row["note"]


# -- the structures against (4)


def test_every_candidate_multiplies(design):
    scales = bound_table.design_scales(design)
    for candidate in bound_table.candidates(design, 5e-6):
        bound_table.copies_check(candidate, scales)
        bound_table.product_check(candidate, scales)


def test_the_fold_as_first_written_does_not_multiply(design):
    # finding 33: L3 and L4 at half scale fed +Ix/2 and +Iy/2 through a 1:1 fold
    scales = bound_table.design_scales(design)
    fold = bound_table.candidates(design, 5e-6)[2]
    a, r = scales["a"], scales["r"]
    loops = fold.loops[:2] + (bound_table.Loop("L3", a / 2, (("x", r / 2),), "n", -1),
                              bound_table.Loop("L4", a / 2, (("y", r / 2),), "n", -1))
    with pytest.raises(bound_table.BoundTableError, match="not the product"):
        bound_table.product_check(dataclasses.replace(fold, loops=loops), scales)


def test_supply_at_the_corner_point_by_hand():
    # (4) at IB = 10 uA, L1 and L2 at full scale, L3 and L4 at half, conveyors at half, copies at ratio 1, 5 uA of
    # replica: pair 10, conveyor NMOS 22.5, copy PMOS legs 33.75, loop NMOS 10 + 2.5 + 2 x 2.8125
    design = {"pair_units": 4, "loop_units": 4, "conveyor_units": 2, "input_scale": 1.0, "trim": 1.0}
    present, both, fold = bound_table.candidates(design, 5e-6)
    assert present.supply(-10e-6, -10e-6) == pytest.approx(89.375e-6)
    # the fold: its 35 uA source in place of the L3 and L4 NMOS, copy PMOS legs at 1 and 1, and the inverting stage's
    # PMOS diodes and legs at P = 1.25 uA
    assert fold.supply(-10e-6, -10e-6) == pytest.approx((10 + 22.5 + 45 + 5 + 12.5 + 35) * 1e-6)
    assert both.supply(-10e-6, -10e-6) > bound_table.SUPPLY_LIMIT


# -- a whole table from a real run


@pytest.fixture(scope="module")
def table():
    design, op, instances, sens, slopes, reached = real_case()
    # the plan's medians, so that the test does not wait on the committed constants
    return bound_table.bound_data(SimpleNamespace(name="sky130"), design, op, instances, sens, slopes, reached,
                                  kn=bound.PLAN["sky130"])


def test_real_run_gives_a_section_with_every_candidate(table):
    pickle.dumps(table)
    text = "\n".join(bound_table.bound_section(table))
    assert text.startswith("## Bound table")
    for title in ("### 1: path A direct", "### 2: both paths", "### 3: L3 and L4 folded"):
        assert title in text
    assert "not computed" in text
    assert "It is no better than the present structure" in text
    assert "of SKY130, from the section Constants of the Mirror speed-accuracy constant." in text


def test_real_run_fold_never_meets(table):
    fold = next(one for one in table["candidates"] if one["name"] == "fold")
    for at in fold["at"]:
        assert at["complete"] is False
        verdicts = at["verdicts"]["gain_mismatch"] + [at["verdicts"]["offset"], at["verdicts"]["supply_current"]]
        assert "meets" not in verdicts


def test_real_run_present_shares_scale_to_the_bound(table):
    present = next(one for one in table["candidates"] if one["name"] == "present")
    parts = table["measured"]["parts"]
    stage = next(one for one in present["at"][0]["stages"] if one["name"] == "path B mirror")
    measured = math.hypot(parts["path B mirror/diode"]["offset"], parts["path B mirror/leg 1"]["offset"])
    # path B's areas follow its currents, so its share scales by least over present sigma within the legs' gm/ID
    assert stage["offset"] == pytest.approx(measured * stage["least_sigma"] / stage["present_sigma"], rel=0.02)
