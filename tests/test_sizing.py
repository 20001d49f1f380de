import pickle
import shutil
from pathlib import Path

import numpy as np
import pytest

from jalquad import kit
from jalquad.analysis import mismatch_bandwidth, ngspice, schematic, sizing, study
from jalquad.blocks import sizes

CASES = Path(__file__).resolve().parent / "cases" / "sizing"
KIT = kit.load("sky130")
TT = KIT.corner("tt")


def divider(*control):
    return "\n".join(["divider", "V1 in 0 1", "R1 in out 1k", "R2 out 0 3k", ".control", *control, ".endc", ".end"]) + "\n"


def stand_in(tmp_path, monkeypatch, script):
    tools = tmp_path / "tools"
    tools.mkdir()
    shutil.copy(CASES / script, tools / "ngspice")
    monkeypatch.setenv("PATH", f"{tools}:/usr/bin:/bin")


def test_run_reads_plain_and_padded_figures(tmp_path):
    # meas pads its figure as 'half                =  6.666667e-01'
    found = ngspice.run(KIT, divider("op", "let vout = v(out)", 'echo "vout = $&vout"', "dc V1 0 1 0.1",
                                     "meas dc half when v(out)=0.5"), tmp_path / "run")
    assert found == {"vout": [pytest.approx(0.75)], "half": [pytest.approx(2 / 3, rel=1e-6)]}
    assert "Compatibility modes selected: hs a" in (tmp_path / "run" / "run.log").read_text()


def test_run_gathers_a_repeated_name_into_a_list(tmp_path):
    found = ngspice.run(KIT, divider("op", 'echo "vout = $&v(out)"', "alter R2 1k", "op", 'echo "vout = $&v(out)"'),
                        tmp_path / "run")
    assert found["vout"] == pytest.approx([0.75, 0.5])


def test_run_fails_on_a_nonzero_exit(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="exited 3"):
        ngspice.run(KIT, divider("op", 'echo "vout = $&v(out)"', "quit 3"), tmp_path / "run")


def test_run_fails_when_ngspice_crashes(tmp_path, monkeypatch):
    stand_in(tmp_path, monkeypatch, "ngspice_crash")
    with pytest.raises(ngspice.SimulationError, match="exited -11"):
        ngspice.run(KIT, divider("op"), tmp_path / "run")


def test_run_fails_on_an_error_line(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="reported 'Error: argument out of range for divide'"):
        ngspice.run(KIT, divider("op", "let zero = 0", "let broken = 1/zero"), tmp_path / "run")


@pytest.mark.parametrize("text", ["1.2.3", "volts"])
def test_run_fails_on_a_figure_that_is_no_number(tmp_path, text):
    with pytest.raises(ngspice.SimulationError, match="is no number"):
        ngspice.run(KIT, divider("op", f'echo "vout = {text}"'), tmp_path / "run")


@pytest.mark.parametrize("text", ["nan", "inf", "-inf"])
def test_run_fails_on_a_figure_that_is_not_finite(tmp_path, text):
    with pytest.raises(ngspice.SimulationError, match=f"vout = {text}"):
        ngspice.run(KIT, divider("op", f'echo "vout = {text}"'), tmp_path / "run")


def test_run_fails_without_ngspice_on_path(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(ngspice.SimulationError, match="ngspice is not on PATH"):
        ngspice.run(KIT, divider("op"), tmp_path / "run")


def test_run_empties_its_folder_first(tmp_path):
    folder = tmp_path / "run"
    folder.mkdir()
    (folder / "stale.txt").write_text("vout = 9\n")
    ngspice.run(KIT, divider("op"), folder)
    assert sorted(path.name for path in folder.iterdir()) == [".spiceinit", "run.log", "run.sp"]


def test_run_all_runs_each_deck_in_its_own_folder(tmp_path):
    decks = {"high": divider("op", 'echo "vout = $&v(out)"'),
             "low": divider("alter R2 1k", "op", 'echo "vout = $&v(out)"')}
    found = ngspice.run_all(KIT, decks, tmp_path, workers=2)
    assert found == {"high": {"vout": [pytest.approx(0.75)]}, "low": {"vout": [pytest.approx(0.5)]}}
    assert (tmp_path / "high" / "run.log").is_file() and (tmp_path / "low" / "run.log").is_file()


def test_run_all_fails_when_one_run_fails(tmp_path):
    decks = {"good": divider("op"), "bad": divider("op", "quit 3")}
    with pytest.raises(ngspice.SimulationError, match="exited 3"):
        ngspice.run_all(KIT, decks, tmp_path, workers=2)


def test_expect_gives_one_value_or_a_list():
    found = {"iout": [1e-6], "idd": [2e-5, 3e-5]}
    assert ngspice.expect(found, "iout") == 1e-6
    assert ngspice.expect(found, "idd", 2) == [2e-5, 3e-5]


@pytest.mark.parametrize("name, count", [("idd", 3), ("idd", 1), ("vgp", 1)], ids=["too_few", "too_many", "missing"])
def test_expect_fails_on_another_count(name, count):
    with pytest.raises(ngspice.SimulationError, match=f"values of {name}, not {count}"):
        ngspice.expect({"idd": [2e-5, 3e-5]}, name, count)


@pytest.mark.parametrize("corner", KIT.corners, ids=lambda corner: corner.name)
def test_header_names_the_corners_process(corner):
    assert ngspice.header(KIT, corner) == [f".lib {KIT.models} {corner.process}", f".temp {corner.temp:g}"]
    assert f".lib {corner.process}\n" in KIT.models.read_text()


@pytest.mark.parametrize("corner", KIT.corners, ids=lambda corner: corner.name)
def test_mismatch_header_names_the_mm_section_and_the_seed(corner):
    lines = ngspice.header(KIT, corner, mismatch=True, seed=7)
    assert lines == [f".lib {KIT.models} {corner.process}_mm", f".temp {corner.temp:g}", ".option seed=7"]
    assert f".lib {corner.process}_mm\n" in KIT.models.read_text()


def test_mismatch_header_without_a_seed_fails():
    with pytest.raises(ValueError, match="needs a seed"):
        ngspice.header(KIT, TT, mismatch=True)


RUNS = Path(__file__).parent / "cases" / "candidates"
COMPARED = ["--redesign-run", str(RUNS), "--layout-run", str(RUNS / "layout"), "--first", str(RUNS / "record.toml")]


def test_reuse_of_a_run_saved_in_an_earlier_form_fails(tmp_path, capsys):
    data = made_up_run()
    del data["layout"]
    (tmp_path / "study.pickle").write_bytes(pickle.dumps(data))
    assert sizing.main(["--reuse", "--root", str(tmp_path), "--out", str(tmp_path / "sizing.md"), *COMPARED]) == 1
    assert "was saved by an earlier form of the study" in capsys.readouterr().err
    assert not (tmp_path / "sizing.md").exists()


def test_reuse_without_a_saved_run_fails(tmp_path, capsys):
    assert sizing.main(["--reuse", "--root", str(tmp_path), "--out", str(tmp_path / "sizing.md"), *COMPARED]) == 1
    assert "study.pickle is missing: run the study without --reuse first" in capsys.readouterr().err
    assert not (tmp_path / "sizing.md").exists()


def made_up_run(kit_name="sky130"):
    """Figures in the shape that collect gives, none of them simulated."""
    design = study.table(kit_name)
    _, instances = schematic.multiplier(kit.load(kit_name), design)
    corners = [corner.name for corner in KIT.corners]
    nodes = ("ix", "cpx", "cnx", "s2", "s3", "b", "x")
    vgs = np.linspace(0.0, 1.8, 181)
    ids = 1e-9 * np.exp(vgs / 0.1)
    tables = {f"{role}_{corner}": np.column_stack([vgs * (1 if role == "nmos" else -1), ids, np.gradient(ids, vgs)])
              for role in KIT.devices for corner in corners}
    figures = {"id": 5e-6, "vds": 0.5, "vdsat": 0.2, "gm": 5e-5, "cgg": 1e-14, "cdd": 1e-15, "cgsol": 1e-16, "cgdol": 1e-16,
               "cjd": 1e-15}
    bias = {name: {figure: figures[figure] for figure in study.device_figures(kit_name)} for name in
            (one.name for one in instances)}
    op = {corner: {"iout": [0.1e-6, 1.35e-6, -1.4e-6, -1.4e-6, 1.07e-6], "idd": [6e-5] * 5, "vgp": [0.3] * 5, "vs": [0.8] * 5,
                   "devices": [bias] * 5} for corner in corners}
    sens = {corner: [{one.name: 1e-4 * (1 + index) for one in instances} for index in range(5)] for corner in corners}
    return {"made": "2026-01-01", "ngspice": "ngspice-45", "root": "build/sizing", "design": design,
            "slopes": {role: 5e-9 for role in KIT.devices}, "measured": {role: 5e-3 for role in KIT.devices},
            "tables": tables, "op": op, "instances": instances, "grid": {corner: [6e-5] * 25 for corner in corners},
            "windows": {corner: (0.1, 0.9) for corner in corners}, "sens": sens,
            "poles": {corner: {node: 1e9 for node in nodes} for corner in corners}, "wiring": [("b", "iout", 1e-15)],
            "extracted": "build/extracted/mul4q.spice (sha256 000000000000)",
            "poles_wired": {corner: {node: 8e8 for node in nodes} for corner in corners},
            "bands": {corner: [2e8] * 6 for corner in corners}, "offsets": [1e-7, -1e-7, 2e-7], "gains": np.ones((3, 4)),
            "thd": {corner: 1.5 for corner in corners},
            "options": [{"path": path, "copies": copies, "spread": 0.2, "area": 1e-10 * path * copies, "reach": (0.8, 1.2),
                         "offset": 1e-6, "bandwidth": 1e8} for path, copies in mismatch_bandwidth.AREAS],
            "rin": {corner: (0.9, 1.1) for corner in corners}, "bias": ["## Decision 1: bias direction", ""],
            "untrimmed": {corner: [0.9, 1.0, 1.0, 1.1] for corner in corners}, "path_b": np.full((3, 2), 1e-5),
            "candidates": {}, "bound": {}, "distortion": {}, "layout": sizing.SAVED_LAYOUT}


def section_stand_in(heading):
    return lambda *arguments: [heading, ""]


def test_reuse_writes_every_section_in_the_documents_order(tmp_path, monkeypatch):
    # the bound table, the distortion and the attempts have their own tests, so stand-ins keep their place here
    monkeypatch.setattr(sizing, "bound_section", section_stand_in("## Bound table"))
    monkeypatch.setattr(sizing, "distortion_section", section_stand_in("## Distortion"))
    monkeypatch.setattr(sizing, "candidates_section", section_stand_in("## Redesign attempts"))
    (tmp_path / "study.pickle").write_bytes(pickle.dumps(made_up_run()))
    out = tmp_path / "sizing.md"
    assert sizing.main(["--reuse", "--root", str(tmp_path), "--out", str(out), *COMPARED]) == 0
    headings = [line for line in out.read_text().splitlines() if line.startswith("#")]
    assert headings == ["# Sizing study of mul4q on SKY130", "## Design", "## Devices", "## Decision 1: bias direction",
                        "## Copy trim", "## Headroom", "## Compliance", "## Supply", "## Offset", "## Gain over mismatch",
                        "## Poles", "### Poles with the extracted wiring", "## Area", "## Decision 2: path A",
                        "## Decision 3: mismatch against bandwidth", "## Distortion", "## Predicted rows", "## Bound table",
                        "## Redesign attempts", "## Redesign on the schematic and after extraction"]


@pytest.mark.parametrize("option, value, message", [
    ("--redesign-run", "nowhere", "run `make schematic KIT=sky130` first"),
    ("--layout-run", "nowhere", "run `make signoff BLOCK=mul4q KIT=sky130` first"),
    ("--redesign-run", "layout", "taken on the layout netlist, not the schematic"),
    ("--layout-run", ".", "taken on the schematic netlist, not the layout"),
    ("--first", "nowhere.toml", "the record {runs}/nowhere.toml is missing"),
    ("--first", "record_extra_row.toml", "holds a row slew_rate that the configuration does not have"),
], ids=["redesign_run_missing", "layout_run_missing", "redesign_run_on_layout", "layout_run_on_schematic",
        "record_missing", "record_with_a_row_the_configuration_lacks"])
def test_a_missing_run_or_record_stops_the_study_before_it_simulates(tmp_path, capsys, monkeypatch, option, value, message):
    monkeypatch.setattr(sizing, "collect", lambda *arguments: pytest.fail("the study simulated"))
    compared = COMPARED.copy()
    compared[compared.index(option) + 1] = str(RUNS / value)
    assert sizing.main(["--root", str(tmp_path), "--out", str(tmp_path / "sizing.md"), *compared]) == 1
    assert message.format(runs=RUNS) in capsys.readouterr().err
    assert not (tmp_path / "sizing.md").exists()


def test_a_layout_run_without_its_report_stops_the_study_before_it_simulates(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sizing, "collect", lambda *arguments: pytest.fail("the study simulated"))
    shutil.copytree(RUNS / "layout" / "spec", tmp_path / "layout" / "spec")
    compared = COMPARED.copy()
    compared[compared.index("--layout-run") + 1] = str(tmp_path / "layout")
    assert sizing.main(["--root", str(tmp_path), "--out", str(tmp_path / "sizing.md"), *compared]) == 1
    assert "report.json is missing; run `make signoff BLOCK=mul4q KIT=sky130` first" in capsys.readouterr().err
    assert not (tmp_path / "sizing.md").exists()


SG13G2 = kit.load("sg13g2")


def sg13g2_runs(tmp_path):
    """The SG13G2 schematic's run, on the study's schematic of its sizes, and the SKY130 runs of the candidates' case."""
    run = tmp_path / "schematic"
    shutil.copytree(RUNS / "spec", run / "spec")
    (run / "netlists").mkdir()
    (run / "netlists" / "mul4q.schematic.spice").write_text("* mul4q\n" + schematic.multiplier(SG13G2, study.table("sg13g2"))[0])
    return ["--kit", "sg13g2", "--redesign-run", str(run), "--sky130-run", str(RUNS), "--layout-run", str(RUNS / "layout")]


def test_sg13g2_reuse_writes_its_sections_in_the_documents_order(tmp_path, monkeypatch):
    for name, heading in (("bound_section", "## Bound table"), ("distortion_section", "## Distortion"),
                          ("candidates_section", "## Sizing attempts")):
        monkeypatch.setattr(sizing, name, section_stand_in(heading))
    monkeypatch.setattr(sizing.rows, "rows_section", section_stand_in("## Rows on the schematic"))
    monkeypatch.setattr(sizing.rows, "beside_section", section_stand_in("## SG13G2 beside SKY130"))
    data = made_up_run("sg13g2")
    for key in ("wiring", "extracted", "poles_wired"):
        del data[key]
    data |= {"bias": sizing.bias_reference(SG13G2), "mismatch_run": {"run": "mc300", "values": []},
             "first": sizes.FIRST["sg13g2"], "others": {}}
    (tmp_path / "study.pickle").write_bytes(pickle.dumps(data))
    out = tmp_path / "sizing.md"
    assert sizing.main(["--reuse", "--root", str(tmp_path), "--out", str(out), *sg13g2_runs(tmp_path)]) == 0
    text = out.read_text()
    headings = [line for line in text.splitlines() if line.startswith("#")]
    assert headings == ["# Sizing study of mul4q on SG13G2", "## Design", "## Devices", "## Operating point",
                        "## Decision 1: bias direction", "## Copy trim", "## Headroom", "## Compliance", "## Supply",
                        "## Offset", "## Gain over mismatch", "## Poles", "### Wiring", "## Area", "## Decision 2: path A",
                        "## Decision 3: mismatch against bandwidth", "## Distortion", "## Predicted rows", "## Bound table",
                        "## Sizing attempts", "## Rows on the schematic", "## SG13G2 beside SKY130"]
    assert "The study takes no extracted layout on SG13G2, so it has no wiring to add to these poles." in text
    assert "The Bias direction study of sqloop on SG13G2 weighs this against the top-fed variants" in text


@pytest.mark.parametrize("option, value, message", [
    ("--redesign-run", "nowhere", "run `make schematic KIT=sg13g2` first"),
    ("--sky130-run", "nowhere", "run `make schematic KIT=sky130` first"),
    ("--layout-run", "nowhere", "run `make signoff BLOCK=mul4q KIT=sky130` first"),
    ("--first", "record.toml", "--first is no run of the study on sg13g2"),
], ids=["schematic_run_missing", "sky130_run_missing", "layout_run_missing", "first_record_refused"])
def test_sg13g2_stops_before_it_simulates_without_its_runs(tmp_path, capsys, monkeypatch, option, value, message):
    monkeypatch.setattr(sizing, "collect", lambda *arguments: pytest.fail("the study simulated"))
    arguments = sg13g2_runs(tmp_path)
    if option in arguments:
        arguments[arguments.index(option) + 1] = str(RUNS / value)
    else:
        arguments += [option, str(RUNS / value)]
    assert sizing.main(["--root", str(tmp_path), "--out", str(tmp_path / "sizing.md"), *arguments]) == 1
    assert message in capsys.readouterr().err
    assert not (tmp_path / "sizing.md").exists()


def test_a_run_of_another_schematic_stops_the_sg13g2_study(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sizing, "collect", lambda *arguments: pytest.fail("the study simulated"))
    arguments = sg13g2_runs(tmp_path)
    netlist = tmp_path / "schematic" / "netlists" / "mul4q.schematic.spice"
    netlist.write_text(netlist.read_text().replace("w=2u l=1u", "w=3u l=1.5u"))
    assert sizing.main(["--root", str(tmp_path), "--out", str(tmp_path / "sizing.md"), *arguments]) == 1
    assert "took another schematic than that of the sizes in jalquad/blocks/sizes.py" in capsys.readouterr().err


def test_a_kit_without_a_study_is_refused(tmp_path, capsys):
    assert sizing.main(["--kit", "nokit", "--root", str(tmp_path), "--out", str(tmp_path / "sizing.md")]) == 1
    assert "kit = 'nokit' is not a known kit" in capsys.readouterr().err
    assert not (tmp_path / "sizing.md").exists()


def test_runs_of_other_sizes_stop_the_study_before_it_simulates(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(sizing, "collect", lambda *arguments: pytest.fail("the study simulated"))
    assert sizing.main(["--root", str(tmp_path), "--out", str(tmp_path / "sizing.md"), *COMPARED]) == 1
    err = capsys.readouterr().err
    assert "the THD step's shift:" in err and "mul4q.schematic.spice is missing" in err
    run = tmp_path / "schematic"
    shutil.copytree(RUNS / "spec", run / "spec")
    (run / "netlists").mkdir()
    (run / "netlists" / "mul4q.schematic.spice").write_text(schematic.multiplier(kit.load("sky130"), study.table("sky130"))[0])
    compared = COMPARED.copy()
    compared[compared.index("--redesign-run") + 1] = str(run)
    assert sizing.main(["--root", str(tmp_path), "--out", str(tmp_path / "sizing.md"), *compared]) == 1
    err = capsys.readouterr().err
    # the case's whole run took a made-up layout, so the project's own file, there or not, is another
    assert "the THD step's shift:" in err and "build/sky130/mul4q.gds" in err
    (run / "netlists" / "mul4q.schematic.spice").write_text("* mul4q\n.subckt mul4q\n.ends mul4q\n")
    assert sizing.main(["--root", str(tmp_path), "--out", str(tmp_path / "sizing.md"), *compared]) == 1
    assert "took another schematic than that of the sizes" in capsys.readouterr().err
    assert not (tmp_path / "sizing.md").exists()
