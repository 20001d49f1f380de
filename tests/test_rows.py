from pathlib import Path

import pytest

from jalquad import kit
from jalquad.analysis import rows, schematic, study

CASES = Path(__file__).parent / "cases" / "candidates"
SG13G2 = kit.load("sg13g2")
CORNERS = ["tt", "ss_cold"]
MISMATCH = ("offset", "gain_mismatch_pp", "gain_mismatch_pm", "gain_mismatch_mp", "gain_mismatch_mm")


def nominal_values():
    found = []
    for corner, shift in zip(CORNERS, (0.0, 0.05)):
        found += [("gain", corner, 0.90 + shift), ("gain", corner, 1.05 - shift), ("thd", corner, 1.2 + shift),
                  ("thd_stretch", corner, 1.2 + shift), ("bandwidth", corner, 90.0 - 100 * shift),
                  ("supply_current", corner, 94.0 + 10 * shift), ("rin_flatness", corner, 0.95),
                  ("rin_flatness", corner, 1.04)]
        found += [(f"bandwidth_{name}", corner, 90.0) for name in ("x_pos", "x_neg", "y_pos", "y_neg", "x_product",
                                                                     "y_product")]
    return found


def mismatch_values(samples, spread):
    found = []
    for corner in CORNERS:
        found += [(name, f"{corner}, 3sigma of {samples} samples", centre + sign * spread) for name in MISMATCH
                  for centre in ((0.0,) if name == "offset" else (1.0,)) for sign in (-1, 1)]
    return found + [("offset_stretch", f"tt, 3sigma of {samples} samples", sign * spread) for sign in (-1, 1)]


def write_run(folder, values, netlist="schematic"):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f'{name},"{where}",{value},1,{netlist}' for name, where, value in values]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    return folder


@pytest.fixture
def runs(tmp_path):
    first = {"run": str(write_run(tmp_path / "schematic", nominal_values() + mismatch_values(30, 2.5))),
             "made_by": "make schematic KIT=sg13g2"}
    second = {"run": str(tmp_path / "mc300"), "values": [(name, where, value) for name, where, value in mismatch_values(300, 3.0)]}
    return first, second


def test_every_row_at_every_corner_with_both_sample_counts(runs):
    first, second = runs
    lines = rows.rows_section("sg13g2", CORNERS, *runs)
    assert lines[0] == "## Rows on the schematic"
    assert f"from `make schematic KIT=sg13g2` ({first['run']})" in lines[2] and f"({second['run']})" in lines[2]
    assert "| gain | at least 0.8 and at most 1.2 | 0.9 to 1.05 | 0.95 to 1 | 0.9, met at tt |" in lines
    assert "| offset, 30 samples | at least -1 and at most 1 | -2.5 to 2.5 | -2.5 to 2.5 | -2.5, missed at tt |" in lines
    assert "| offset, 300 samples | at least -1 and at most 1 | -3 to 3 | -3 to 3 | -3, missed at tt |" in lines
    assert ("| offset_stretch (stretch), 300 samples | at least -0.25 and at most 0.25 | -3 to 3 | not taken | "
            "-3, missed at tt |") in lines
    assert lines[-2] == "area is taken on the layout, which the study does not take."


def test_a_row_the_run_lacks_is_no_pass(tmp_path, runs):
    _, second = runs
    values = [one for one in nominal_values() + mismatch_values(30, 2.5) if not one[0].startswith("thd")]
    first = {"run": str(write_run(tmp_path / "short", values)), "made_by": "make schematic KIT=sg13g2"}
    with pytest.raises(study.StudyError, match="holds no values of thd, thd_stretch"):
        rows.rows_section("sg13g2", CORNERS, first, second)


def test_a_run_of_two_sample_counts_is_refused(tmp_path, runs):
    _, second = runs
    values = nominal_values() + mismatch_values(30, 2.5) + [("offset", "ss_cold, 3sigma of 100 samples", 2.0)]
    first = {"run": str(write_run(tmp_path / "mixed", values)), "made_by": "make schematic KIT=sg13g2"}
    with pytest.raises(study.StudyError, match="at 30, 100 samples"):
        rows.rows_section("sg13g2", CORNERS, first, second)


def test_beside_sets_both_sample_counts_beside_sky130(runs):
    lines = rows.beside_section("sg13g2", *runs, CASES, CASES / "layout")
    assert lines[0] == "## SG13G2 beside SKY130"
    assert "which is one whole run of signoff 1.6c with the verdict SIGNOFF OPEN" in lines[2]
    assert "The SKY130 benches hold iout at 0.30 V on a supply of 1.8 V at tt, and the SG13G2 benches at 0.60 V on 3.3 V." in lines[2]
    assert ("| offset | at least -1 and at most 1 | -2.5 | missed at tt, 3sigma of 30 samples | -3 | missed at tt, 3sigma of "
            "300 samples | 5.38 | missed at ff_cold, 3sigma of 30 samples | -0.93 | met at ss_cold, 3sigma of 30 samples |") in lines
    assert ("| gain | at least 0.8 and at most 1.2 | 0.9 | met at tt | not taken |  | 0.49 | missed at sf | 1.21 | missed "
            "at ss_hot |") in lines


def sky130_runs(tmp_path, extra):
    """The case's SKY130 runs with one more value in each."""
    found = []
    for name, netlist in (("spec", "schematic"), ("layout/spec", "layout")):
        folder = tmp_path / "sky130" / name
        folder.mkdir(parents=True)
        text = (CASES / name / "values.csv").read_text()
        (folder / "values.csv").write_text(text + f"{extra},\"fs temp=-40 vdd=1.71\",2.7,%,{netlist}\n")
    (tmp_path / "sky130" / "layout" / "report.json").write_text((CASES / "layout" / "report.json").read_text())
    return tmp_path / "sky130", tmp_path / "sky130" / "layout"


def test_a_row_that_only_sky130_holds_is_left_out(tmp_path, runs):
    assert "thd_fs_cold" in study_rows("sky130") and "thd_fs_cold" not in study_rows("sg13g2")
    lines = rows.beside_section("sg13g2", *runs, *sky130_runs(tmp_path, "thd_fs_cold"))
    assert not any(line.startswith("| thd_fs_cold") for line in lines)
    assert any(line.startswith("| thd |") for line in lines)


def test_a_row_both_hold_at_other_limits_fails(runs):
    limits = dict(study_rows("sg13g2"), thd=(None, 2.0, False))
    with pytest.raises(study.StudyError, match="set different limits on thd"):
        rows.beside_section("sg13g2", *runs, CASES, CASES / "layout", limits)


def study_rows(kit_name):
    return rows.row_limits(rows.config_of(kit_name))


def netlist_run(tmp_path, text):
    (tmp_path / "run" / "netlists").mkdir(parents=True)
    (tmp_path / "run" / "netlists" / "mul4q.schematic.spice").write_text("* mul4q\n" + text)
    return tmp_path / "run"


def test_the_run_must_have_taken_the_studys_schematic(tmp_path):
    design = study.table("sg13g2")
    text, _ = schematic.multiplier(SG13G2, design)
    rows.check_netlist(netlist_run(tmp_path, text), SG13G2, design, "make schematic KIT=sg13g2")
    other = dict(design, cascode_units=8)
    with pytest.raises(study.StudyError, match="run `make schematic KIT=sg13g2` again"):
        rows.check_netlist(tmp_path / "run", SG13G2, other, "make schematic KIT=sg13g2")
    with pytest.raises(study.StudyError, match="mul4q.schematic.spice is missing"):
        rows.check_netlist(tmp_path / "nowhere", SG13G2, design, "make schematic KIT=sg13g2")


def test_a_mismatch_run_of_other_samples_is_refused(tmp_path, monkeypatch):
    def judged(netlist, out, workers, config, benches, samples):
        assert (config, benches, samples) == ("signoff/mul4q_sg13g2.toml", ("mc",), 300)
        return write_run(Path(out), mismatch_values(30, 2.5)) / "spec"
    monkeypatch.setattr(rows, "judge_schematic", judged)
    with pytest.raises(study.StudyError, match="holds rows of 30 samples, not 300"):
        rows.mismatch_run(SG13G2, study.table("sg13g2"), tmp_path)
    assert (tmp_path / "rows" / "mul4q.spice").read_text() == schematic.multiplier(SG13G2, study.table("sg13g2"))[0]
