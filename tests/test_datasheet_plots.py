import json
import math
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import numpy as np
import pytest

from cases.datasheet import made_up
from jalquad import datasheet, plots

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
KINDS = ("dc", "ac", "thd", "mc")


@pytest.fixture
def run(tmp_path):
    return made_up.write_run(tmp_path / "run")


def write(monkeypatch, config, folder, sheet):
    monkeypatch.chdir(ROOT)
    return datasheet.main([str(config), str(folder), "--out", str(sheet)])


def made(config, folder):
    corners, _ = datasheet.limits_of(config)
    _, values = datasheet.read_run(folder)
    found = plots.plots(folder, datasheet.configuration(config), values, lambda where: datasheet.place(where, corners))
    return {plot.name: plot for plot in found}


def line(axes, label):
    return next(drawn for drawn in axes.get_lines() if drawn.get_label().startswith(label))


def test_made_up_run_gives_each_plot(capsys, monkeypatch, run, tmp_path):
    sheet = tmp_path / "doc" / "mul4q_sky130.md"
    assert write(monkeypatch, made_up.CONFIG, run, sheet) == 0
    assert capsys.readouterr() == ("", "")
    text = sheet.read_text()
    identity = "one whole run of signoff 1.6c with the verdict SIGNOFF OPEN, on the layout build/sky130/mul4q.gds (sha256 abababababab)"
    assert "\n## Plots\n" in text
    for kind in KINDS:
        image = sheet.with_name(f"mul4q_sky130_{kind}.svg")
        assert f"](mul4q_sky130_{kind}.svg)" in text
        assert image.stat().st_size < 60_000
        first = image.read_text().splitlines()[0]
        assert first == f"<?generated-by python -m jalquad.datasheet {made_up.CONFIG} {run} --out {sheet}; do not edit.?>"
        assert ElementTree.parse(image).getroot().tag.endswith("svg")
    assert text.count(f", from {identity}.") == len(KINDS)
    assert sorted(path.name for path in sheet.parent.iterdir()) == sorted(
        ["mul4q_sky130.md"] + [f"mul4q_sky130_{kind}.svg" for kind in KINDS])


def test_equal_run_gives_equal_bytes(monkeypatch, run, tmp_path):
    sheet = tmp_path / "doc" / "mul4q_sky130.md"
    assert write(monkeypatch, made_up.CONFIG, run, sheet) == 0
    first = {path.name: path.read_bytes() for path in sheet.parent.iterdir()}
    assert write(monkeypatch, made_up.CONFIG, run, sheet) == 0
    assert {path.name: path.read_bytes() for path in sheet.parent.iterdir()} == first


def test_datasheet_on_standard_output_has_no_plots(capsys, monkeypatch, run):
    monkeypatch.chdir(ROOT)
    assert datasheet.main([str(made_up.CONFIG), str(run)]) == 0
    assert "## Plots" not in capsys.readouterr().out


def test_squaring_loop_gives_its_law_plot(monkeypatch, tmp_path):
    sheet = tmp_path / "sqloop_sky130.md"
    assert write(monkeypatch, CASES / "law.toml", CASES / "good", sheet) == 0
    assert "](sqloop_sky130_law.svg)" in sheet.read_text()
    assert sorted(path.name for path in tmp_path.iterdir()) == ["sqloop_sky130.md", "sqloop_sky130_law.svg"]
    assert ElementTree.parse(tmp_path / "sqloop_sky130_law.svg").getroot().tag.endswith("svg")


@pytest.mark.parametrize("verdict", ["FAIL", "ERROR"])
def test_refused_run_leaves_committed_plots_alone(capsys, monkeypatch, tmp_path, verdict):
    folder = made_up.write_run(tmp_path / "run", verdict=verdict)
    doc = tmp_path / "doc"
    doc.mkdir()
    committed = {"mul4q_sky130.md": "sheet of an earlier run\n"}
    committed.update({f"mul4q_sky130_{kind}.svg": f"<svg>{kind} of an earlier run</svg>\n" for kind in KINDS})
    for name, text in committed.items():
        (doc / name).write_text(text)
    assert write(monkeypatch, made_up.CONFIG, folder, doc / "mul4q_sky130.md") == 1
    assert f"ended SIGNOFF {verdict}" in capsys.readouterr().err
    assert {path.name: path.read_text() for path in doc.iterdir()} == committed


def rewrite(path, change):
    path.write_text(change(path.read_text()))


def replace_line(path, number, text):
    lines = path.read_text().splitlines()
    lines[number] = text
    path.write_text("\n".join(lines) + "\n")


def scale_values(run, row, corner, factor):
    path = run / "spec" / "values.csv"
    lines = path.read_text().splitlines()
    for index, text in enumerate(lines):
        if text.startswith(f"{row},{corner},") or text.startswith(f"{row},\"{corner},"):
            head, value, unit, netlist = text.rsplit(",", 3)
            lines[index] = f"{head},{float(value) * factor!r},{unit},{netlist}"
    path.write_text("\n".join(lines) + "\n")


SPEC = Path("spec")
DAMAGE = {
    "dc_missing": (lambda run: (run / SPEC / "dc/tt/dc_family.txt").unlink(), "dc_family.txt: no such file"),
    "dc_garbled": (lambda run: replace_line(run / SPEC / "dc/tt/dc_family.txt", 3, "-5.0e-06 abc -1.0e-05"), "is not Ix, Iout and Iy"),
    "dc_two_columns": (lambda run: replace_line(run / SPEC / "dc/tt/dc_family.txt", 0, "-1.0e-05 1.0e-06"), "is not Ix, Iout and Iy"),
    "dc_curve_returns": (lambda run: replace_line(run / SPEC / "dc/tt/dc_family.txt", 14, "1.1e-05 1.0e-06 -1.0e-05"), "comes back"),
    "dc_falling_ix": (lambda run: replace_line(run / SPEC / "dc/tt/dc_family.txt", 2, "-9.0e-06 0 -1.0e-05"), "no sweep of rising Ix"),
    "dc_one_curve": (lambda run: rewrite(run / SPEC / "dc/tt/dc_family.txt", lambda text: "\n".join(text.splitlines()[:5]) + "\n"),
                     "holds 1 of the 2 or more curves"),
    "dc_empty": (lambda run: (run / SPEC / "dc/tt/dc_family.txt").write_text(""), "holds 0 of the 2 or more curves"),
    "ac_missing": (lambda run: (run / SPEC / "ac/tt/ac_x_neg.txt").unlink(), "ac_x_neg.txt: no such file"),
    "ac_garbled": (lambda run: replace_line(run / SPEC / "ac/tt/ac_y_pos.txt", 7, "1e6 nan 0"), "not three finite numbers"),
    "ac_no_reference": (lambda run: rewrite(run / SPEC / "ac/tt/ac_x_pos.txt", lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith(" 1.0000000000e+06")) + "\n"), "ac_x_pos.txt and ac_x_neg.txt: the two responses are not on one frequency sweep"),
    "ac_no_reference_in_both": (lambda run: [rewrite(run / SPEC / f"ac/tt/ac_x_{sign}.txt", lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith(" 1.0000000000e+06")) + "\n") for sign in ("pos", "neg")],
        "no single point at 1e+06 Hz"),
    "thd_missing": (lambda run: (run / SPEC / "thd/tt/thd.txt").unlink(), "no such file"),
    "thd_garbled": (lambda run: replace_line(run / SPEC / "thd/tt/thd.txt", 5, "2.2e-06"), "is not a time and a current"),
    "thd_short": (lambda run: rewrite(run / SPEC / "thd/tt/thd.txt", lambda text: "\n".join(text.splitlines()[:40]) + "\n"),
                  "holds 40 samples"),
    "thd_other_figure": (lambda run: scale_values(run, "thd", "tt", 1 + 2e-5), "not the"),
    "thd_no_figure": (lambda run: rewrite(run / SPEC / "values.csv", lambda text: "\n".join(
        line for line in text.splitlines() if not line.startswith("thd,tt,")) + "\n"), "no thd figure at tt"),
    "mc_missing": (lambda run: (run / SPEC / "mc/ss_cold_sample_3/run.log").unlink(), "ss_cold_sample_3/run.log: no such file"),
    "mc_twice": (lambda run: rewrite(run / SPEC / "mc/ss_cold_sample_2/run.log", lambda text: text + "offset_ua = 0.1\n"),
                 "offset_ua is printed more than once"),
    "mc_absent": (lambda run: rewrite(run / SPEC / "mc/ss_cold_sample_2/run.log", lambda text: text.replace("gain_pp", "gain")),
                  "no line 'gain_pp = number'"),
    "mc_garbled": (lambda run: rewrite(run / SPEC / "mc/ss_cold_sample_1/run.log",
                                       lambda text: text.replace("offset_ua = ", "offset_ua = x")), "which is no number"),
    "mc_other_statistic": (lambda run: scale_values(run, "offset", "ss_cold", 1 + 2e-9), "not values.csv's"),
}


@pytest.mark.parametrize("name", DAMAGE)
def test_damaged_bench_output_fails_and_writes_nothing(capsys, monkeypatch, run, tmp_path, name):
    damage, words = DAMAGE[name]
    damage(run)
    doc = tmp_path / "doc"
    assert write(monkeypatch, made_up.CONFIG, run, doc / "mul4q_sky130.md") == 1
    out, err = capsys.readouterr()
    assert out == "" and words in err
    assert not doc.exists() or list(doc.iterdir()) == []


@pytest.mark.parametrize("name, factor", [("thd", 1 + 0.5e-5), ("offset", 1 + 0.5e-9)], ids=["thd", "mc"])
def test_figures_just_inside_their_match_pass(monkeypatch, run, tmp_path, name, factor):
    scale_values(run, name, "tt" if name == "thd" else "ss_cold", factor)
    assert write(monkeypatch, made_up.CONFIG, run, tmp_path / "doc" / "mul4q_sky130.md") == 0


def test_thd_bench_without_periods_fails(run, tmp_path):
    config = tmp_path / "plots.toml"
    config.write_text(made_up.CONFIG.read_text().replace(' --periods 3 --samples 64"', '"'))
    with pytest.raises(plots.PlotError, match="gives no --periods and --samples"):
        made(config, run)


def law_run(tmp_path, change):
    folder = tmp_path / "run"
    (folder / "spec").mkdir(parents=True)
    (folder / "report.json").write_text((CASES / "good" / "report.json").read_text())
    (folder / "spec" / "values.csv").write_text(change((CASES / "good" / "spec" / "values.csv").read_text()))
    return folder


def test_law_plot_keeps_a_corner_without_a_value_empty(monkeypatch, tmp_path):
    folder = law_run(tmp_path, lambda text: text.replace("quiescent,ss_cold,0.801952,1,layout\n", ""))
    monkeypatch.chdir(ROOT)
    axes = made(CASES / "law.toml", folder)["law"].figure.axes[1]
    assert [text.get_text() for text in axes.get_xticklabels()] == ["tt", "ss_cold"]
    points = [(drawn.get_xdata()[0], drawn.get_ydata()[0]) for drawn in axes.get_lines()
              if drawn.get_linestyle() == "None" and len(drawn.get_xdata())]
    assert points == [(0, pytest.approx(0.971617))]


def test_law_plot_keeps_a_row_without_values_empty(monkeypatch, tmp_path):
    folder = law_run(tmp_path, lambda text: "".join(line for line in text.splitlines(True) if not line.startswith("quiescent,")))
    monkeypatch.chdir(ROOT)
    axes = made(CASES / "law.toml", folder)["law"].figure.axes
    assert [each.get_title() for each in axes] == ["square_law", "quiescent"]
    assert [drawn for drawn in axes[1].get_lines() if drawn.get_linestyle() == "None" and len(drawn.get_xdata())] == []


def test_law_plot_without_any_value_fails_and_writes_nothing(capsys, monkeypatch, tmp_path):
    folder = law_run(tmp_path, lambda text: "row,where,value,unit,netlist\nother,tt,1.0,1,layout\n")
    doc = tmp_path / "doc"
    assert write(monkeypatch, CASES / "law.toml", folder, doc / "sqloop_sky130.md") == 1
    assert "no value of a row from the law bench" in capsys.readouterr().err
    assert not doc.exists() or list(doc.iterdir()) == []


def test_law_plot_of_a_garbled_value_fails_and_writes_nothing(capsys, monkeypatch, tmp_path):
    folder = law_run(tmp_path, lambda text: text.replace("0.801952", "0.80x"))
    doc = tmp_path / "doc"
    assert write(monkeypatch, CASES / "law.toml", folder, doc / "sqloop_sky130.md") == 1
    assert "holds no number" in capsys.readouterr().err
    assert not doc.exists() or list(doc.iterdir()) == []


def values_at(rows):
    return [{"row": "offset", "where": where, "value": str(value), "unit": "uA", "netlist": "layout"} for where, value in rows]


def corner_of(where):
    return datasheet.place(where, ["tt", "ss_cold"])


OFFSET = {"name": "offset", "min": -1.0, "max": 1.0}


@pytest.mark.parametrize("rows, corner", [
    ([("tt, 3sigma of 4 samples", -0.5), ("tt, 3sigma of 4 samples", 0.6),
      ("ss_cold, 3sigma of 4 samples", -0.9), ("ss_cold, 3sigma of 4 samples", 0.7)], "ss_cold"),
    ([("ss_cold, 3sigma of 4 samples", -0.9), ("ss_cold, 3sigma of 4 samples", 0.7),
      ("tt, 3sigma of 4 samples", -0.5), ("tt, 3sigma of 4 samples", 0.6)], "ss_cold"),
    ([("tt, 3sigma of 4 samples", -0.5), ("tt, 3sigma of 4 samples", 1.2),
      ("ss_cold, 3sigma of 4 samples", -1.1), ("ss_cold, 3sigma of 4 samples", 0.7)], "tt"),
    ([("ss_cold, 3sigma of 4 samples", -1.1), ("ss_cold, 3sigma of 4 samples", 0.7),
      ("tt, 3sigma of 4 samples", -0.5), ("tt, 3sigma of 4 samples", 1.2)], "tt"),
], ids=["low_end_second", "low_end_first", "high_end_first", "high_end_second"])
def test_worst_corner_is_the_one_nearest_or_farthest_past_a_limit(rows, corner):
    assert plots.worst_corner(OFFSET, values_at(rows), corner_of) == (corner, 4)


def test_worst_corner_with_one_limit():
    rows = [("tt, 3sigma of 4 samples", 0.95), ("ss_cold, 3sigma of 4 samples", 0.85)]
    assert plots.worst_corner({"name": "offset", "min": 0.8}, values_at(rows), corner_of) == ("ss_cold", 4)
    assert plots.worst_corner({"name": "offset", "max": 1.0}, values_at(rows), corner_of) == ("tt", 4)


def test_worst_corner_needs_a_limit():
    with pytest.raises(plots.PlotError, match="no limit"):
        plots.worst_corner({"name": "offset"}, values_at([("tt, 3sigma of 4 samples", 0.5)]), corner_of)


@pytest.mark.parametrize("spreads, corner", [({"tt": 0.1, "ss_cold": 0.3}, "ss_cold"), ({"tt": 0.3, "ss_cold": 0.1}, "tt")],
                         ids=["ss_cold_wider", "tt_wider"])
def test_histograms_are_drawn_at_the_worst_corner(tmp_path, monkeypatch, spreads, corner):
    folder = made_up.write_run(tmp_path / "run", spreads=spreads)
    monkeypatch.chdir(ROOT)
    figure = made(made_up.CONFIG, folder)["mc"].figure
    assert [axes.get_title() for axes in figure.axes] == [f"offset at {corner}", f"gain_mismatch_pp at {corner}"]
    offset = figure.axes[0]
    printed = sorted(float(row["value"]) for row in datasheet.read_run(folder)[1]
                     if row["row"] == "offset" and row["where"].startswith(f"{corner},"))
    dotted = sorted(drawn.get_xdata()[0] for drawn in offset.get_lines() if drawn.get_linestyle() == ":")
    assert dotted == pytest.approx(printed, rel=1e-12)
    heights = offset.patches[0].get_path().vertices[:, 1]
    assert heights.max() >= 1 and set(np.round(heights)) <= set(range(len(made_up.SHAPE) + 1))


def test_dc_plot_at_one_point(run, monkeypatch):
    monkeypatch.chdir(ROOT)
    axes = made(made_up.CONFIG, run)["dc"].figure.axes[0]
    curve = line(axes, "Iy = +10 uA")
    record = np.loadtxt(run / "spec" / "dc" / "tt" / "dc_family.txt")
    source = record[(record[:, 0] == 10e-6) & (record[:, 2] == 10e-6), 1][0]
    assert curve.get_xdata()[-1] == pytest.approx(10.0)
    assert curve.get_ydata()[-1] == pytest.approx(source * 1e6, rel=1e-12)
    assert source * 1e6 == pytest.approx(10 * 10 / 80 + 0.1, rel=1e-9)


def test_ac_product_part_at_1_mhz_is_half_the_difference(run, monkeypatch):
    monkeypatch.chdir(ROOT)
    axes = made(made_up.CONFIG, run)["ac"].figure.axes[0]
    curve = line(axes, "product part")
    at = np.flatnonzero(np.isclose(curve.get_xdata(), 1.0))[0]
    responses = [np.loadtxt(run / "spec" / "ac" / "tt" / f"ac_x_{sign}.txt") for sign in ("pos", "neg")]
    one, two = [data[data[:, 0] == 1e6][0] for data in responses]
    half = ((one[1] - two[1]) + 1j * (one[2] - two[2])) / 2
    assert curve.get_ydata()[at] == pytest.approx(20 * math.log10(abs(half)), abs=1e-9)
    assert abs(half) == pytest.approx(made_up.PRODUCT / abs(1 + 1j / 8), rel=1e-9)
    assert curve.get_label().startswith("product part, 8.")


def test_thd_plot_marks_each_harmonic_at_its_level(run, monkeypatch):
    monkeypatch.chdir(ROOT)
    plot = made(made_up.CONFIG, run)["thd"]
    axes = plot.figure.axes[0]
    marks = line(axes, "harmonics")
    levels = dict(zip(np.round(marks.get_xdata()).astype(int), marks.get_ydata()))
    assert levels[3] == pytest.approx(20 * math.log10(made_up.HARMONICS[3]), abs=1e-6)
    spectrum = line(axes, "spectrum")
    assert spectrum.get_ydata()[np.isclose(spectrum.get_xdata(), 3.0)] == pytest.approx([levels[3]], abs=1e-9)
    assert levels[5] < -150
    assert axes.get_title() == f"THD {made_up.THD_PERCENT:.3g} %"


def test_law_plot_at_one_point(monkeypatch):
    monkeypatch.chdir(ROOT)
    axes = made(CASES / "law.toml", CASES / "good")["law"].figure.axes
    assert [each.get_title() for each in axes] == ["square_law", "quiescent"]
    at_cold = [drawn.get_ydata()[0] for drawn in axes[1].get_lines() if drawn.get_xdata()[0] == 1 and drawn.get_linestyle() == "None"]
    assert at_cold == [pytest.approx(0.801952)]


def test_a_bench_without_a_kind_of_plot_gives_none(monkeypatch, run, tmp_path):
    config = tmp_path / "plots.toml"
    config.write_text(made_up.CONFIG.read_text() + '\n[[bench]]\nname = "other"\ndeck = "benches/other.sp"\n')
    monkeypatch.chdir(ROOT)
    assert list(made(config, run)) == list(KINDS)
