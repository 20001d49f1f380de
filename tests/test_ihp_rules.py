import subprocess
import sys

import pytest

from cases import ihp_drawings as cases
from jalquad.rules.ihp import check, main, read

# Every limit and layer below comes from the kit's rule document through cases, never from the checker.
PASS = "PASS block: no violation of LU.b, M1.wide, M1.wide10, Mx.wide, Mx.wide10, TM2.wide\n"
DRAWN_ON = {"M1.wide": "Metal1", "M1.wide10": "Metal1", "Mx.wide": "Metal2", "Mx.wide10": "Metal5", "TM2.wide": "TopMetal2"}


def run(capsys, *argv):
    code = main([str(arg) for arg in argv])
    out, err = capsys.readouterr()
    return code, out, err


def place(x0, y0, x1, y1):
    return f"from ({x0 / 1000:.3f}, {y0 / 1000:.3f}) to ({x1 / 1000:.3f}, {y1 / 1000:.3f}) um"


def too_far(x0, y0, x1, y1):
    return f"FAIL block LU.b: N+ Activ farther than 20 um from every substrate tie, {place(x0, y0, x1, y1)}\n"


def too_close(name, layer, space, length, box):
    rule = cases.RULES[name]
    return (f"FAIL block {name}: {layer} space of {space / 1000:.3f} um beside a line wider than {rule.width:g} um "
            f"over a run of {length / 1000:.3f} um is below {rule.space:g} um, {place(*box)}\n")


def just_past(name, layer, y=0):
    """The FAIL line for cases.lines just past the limits of the rule."""
    rule = cases.RULES[name]
    space, width, length = cases.units(rule.space) - 1, cases.units(rule.width) + 1, cases.units(rule.run) + 1
    return too_close(name, layer, space, length, (cases.MARGIN, y + width, cases.MARGIN + length, y + width + space))


def test_nplus_at_the_reach_passes(capsys, tmp_path):
    assert run(capsys, cases.axis(tmp_path, 0)) == (0, PASS, "")


def test_nplus_one_step_beyond_the_reach_fails(capsys, tmp_path):
    reach = cases.units(cases.TIE_REACH)
    assert run(capsys, cases.axis(tmp_path, 1)) == (1, "", too_far(reach, -cases.SIDE, reach + 1, 0))


def test_nplus_at_the_reach_on_a_diagonal_passes(capsys, tmp_path):
    assert run(capsys, cases.diagonal(tmp_path)) == (0, PASS, "")


def test_nplus_beyond_the_reach_on_a_diagonal_fails(capsys, tmp_path):
    code, out, err = run(capsys, cases.diagonal(tmp_path, 1, 1))
    assert code == 1
    assert err.startswith("FAIL block LU.b: N+ Activ farther than")


@pytest.mark.xfail(strict=True, reason="a part beyond the reach thinner than one grid step vanishes in the boolean")
def test_nplus_less_than_a_step_beyond_on_a_diagonal_fails(capsys, tmp_path):
    code, out, err = run(capsys, cases.diagonal(tmp_path, 1, 0))
    assert code == 1


@pytest.mark.parametrize("beyond, code", [(0, 0), (1, 1)])
def test_slanted_tie_reaches_as_far(capsys, tmp_path, beyond, code):
    assert run(capsys, cases.slanted(tmp_path, beyond))[0] == code


def test_tie_without_contact_ties_nothing(capsys, tmp_path):
    code, out, err = run(capsys, cases.latchup(tmp_path, cases.SIDE * 5, 0, contact=False))
    assert (code, err) == (1, too_far(cases.SIDE * 4, -cases.SIDE, cases.SIDE * 5, 0))


def test_overlapping_nplus_is_one_piece(capsys, tmp_path):
    code, out, err = run(capsys, cases.untied_in_two(tmp_path))
    assert (code, err) == (1, too_far(cases.SIDE, -cases.SIDE, 2 * cases.SIDE + cases.SIDE // 2, 0))


def test_tie_in_nwell_ties_nothing(capsys, tmp_path):
    code, out, err = run(capsys, cases.latchup(tmp_path, cases.SIDE * 5, 0, tie_well=True))
    assert (code, err) == (1, too_far(cases.SIDE * 4, -cases.SIDE, cases.SIDE * 5, 0))


@pytest.mark.parametrize("well", ["NWell", "nBuLay"])
def test_nplus_in_a_well_needs_no_tie(capsys, tmp_path, well):
    assert run(capsys, cases.axis(tmp_path, cases.SIDE, well=well)) == (0, PASS, "")


@pytest.mark.parametrize("name", cases.RULES)
def test_space_just_past_every_limit_fails(capsys, tmp_path, name):
    layer = DRAWN_ON[name]
    assert run(capsys, cases.pair(tmp_path, name, layer)) == (1, "", just_past(name, layer))


@pytest.mark.parametrize("name", cases.RULES)
@pytest.mark.parametrize("limit", [{"space": 0}, {"width": 0}, {"run": 0}], ids=["space", "width", "run"])
def test_space_at_each_limit_passes(capsys, tmp_path, name, limit):
    assert run(capsys, cases.pair(tmp_path, name, DRAWN_ON[name], **limit)) == (0, PASS, "")


@pytest.mark.parametrize("layer", ["Metal2", "Metal3", "Metal4", "Metal5"])
def test_every_middle_metal_is_checked(capsys, tmp_path, layer):
    assert run(capsys, cases.pair(tmp_path, "Mx.wide", layer)) == (1, "", just_past("Mx.wide", layer))


def test_metal2_on_its_gds_layer_just_past_mx_wide_fails(capsys, tmp_path):
    # Metal2 is GDS layer 10, datatype 0, by the SG13G2 Layout Rules, Rev. 0.4, section 2 "Layer Table". Mn.e of
    # section 5.17 "Metal(n=2-5)" asks 0.24 um beside a line wider than 0.39 um over a run of more than 1.0 um: the
    # line is 1 nm, one database unit, wider than 0.39, the run 1 nm longer than 1.0 and the space 1 nm short of 0.24.
    path = cases.drawn(tmp_path, (10, 0), space=239, width=391, run=1001)
    expected = ("FAIL block Mx.wide: Metal2 space of 0.239 um beside a line wider than 0.39 um over a run of 1.001 um "
                "is below 0.24 um, from (1.000, 0.391) to (2.001, 0.630) um\n")
    assert run(capsys, path) == (1, "", expected)


@pytest.mark.parametrize("width, expected", [
    (10001, (1, "", "FAIL block M1.wide10: Metal1 space of 0.599 um beside a line wider than 10 um over a run of "
                    "10.001 um is below 0.6 um, from (1.000, 10.001) to (11.001, 10.600) um\n")),
    (10000, (0, PASS, "")),
], ids=["wider_than_10", "at_10"])
def test_metal1_beside_a_line_of_ten_microns(capsys, tmp_path, width, expected):
    # M1.f of the SG13G2 Layout Rules, Rev. 0.4, section 5.16 "Metal1", asks 0.60 um beside a line wider than 10.0 um
    # over a run of more than 10.0 um. The run is 1 nm, one database unit, longer than 10.0 and the space 1 nm short
    # of 0.60, so the line's width alone decides: 1 nm wider than 10.0 fails, exactly 10.0 is not wider and passes.
    # The space of 0.599 um is well above M1.e's 0.22 um, so only M1.wide10 can fire.
    assert run(capsys, cases.drawn(tmp_path, (8, 0), space=599, width=width, run=10001)) == expected


def test_notch_between_wide_arms_fails_once(capsys, tmp_path):
    gap = cases.units(cases.RULES["M1.wide"].space) - 1
    arm, length = cases.ARM, 3 * cases.SIDE
    expected = too_close("M1.wide", "Metal1", gap, length, (arm, arm, arm + gap, arm + length))
    assert run(capsys, cases.notch(tmp_path, gap)) == (1, "", expected)


def test_notch_at_the_limit_passes(capsys, tmp_path):
    assert run(capsys, cases.notch(tmp_path, cases.units(cases.RULES["M1.wide"].space)))[0] == 0


@pytest.mark.parametrize("beyond, code", [(0, 0), (1, 1)])
def test_run_counts_only_beside_the_wide_part(capsys, tmp_path, beyond, code):
    length = cases.units(cases.RULES["M1.wide"].run) + beyond
    assert run(capsys, cases.bulge(tmp_path, length))[0] == code


def test_shapes_merge_before_their_width_is_taken(capsys, tmp_path):
    assert run(capsys, cases.halves(tmp_path)) == (1, "", just_past("M1.wide", "Metal1"))


@pytest.mark.parametrize("reverse", [False, True])
def test_two_violations_are_listed_in_order_of_place(capsys, tmp_path, reverse):
    expected = just_past("M1.wide", "Metal1") + just_past("M1.wide", "Metal1", cases.APART)
    assert run(capsys, cases.two_pairs(tmp_path, reverse)) == (1, "", expected)


def test_tie_in_a_subcell_counts_and_only_top_cells_are_checked(capsys, tmp_path):
    assert run(capsys, cases.tie_in_subcell(tmp_path)) == (0, PASS, "")


def test_check_returns_the_violations(tmp_path):
    layout = read(cases.axis(tmp_path, 1))
    assert [violation.rule for violation in check(layout.cell("block"))] == ["LU.b"]


@pytest.mark.parametrize("build, problem", [
    (lambda tmp_path: tmp_path / "absent.gds", "no such file"),
    (cases.garbled, "not a GDS stream"),
    (cases.empty, "not a GDS stream"),
    (cases.truncated, "unreadable GDS"),
    (cases.nothing_to_check, "cell block holds no Activ and no metal"),
    (cases.coarse_grid, "does not resolve 0.195 um"),
], ids=["missing", "garbled", "empty", "truncated", "nothing", "coarse grid"])
def test_bad_input_is_refused(capsys, tmp_path, build, problem):
    path = build(tmp_path)
    code, out, err = run(capsys, path)
    assert (code, out) == (2, "")
    assert err.startswith(f"ihp: {path}") and problem in err


def test_unknown_cell_is_refused(capsys, tmp_path):
    code, out, err = run(capsys, cases.axis(tmp_path, 0), "block", "nocell")
    assert (code, out) == (2, "")
    assert "no cell nocell" in err


def test_command_reports_and_exits(tmp_path):
    done = subprocess.run([sys.executable, "-m", "jalquad.rules.ihp", str(cases.axis(tmp_path, 1))], capture_output=True, text=True)
    assert (done.returncode, done.stdout) == (1, "")
    assert done.stderr.startswith("FAIL block LU.b")
