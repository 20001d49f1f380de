import pytest

from jalquad import kit
from jalquad.analysis import poles, study

def extracted(tmp_path, text):
    path = tmp_path / "mul4q.spice"
    path.write_text(".subckt mul4q ix iy iout iref vdd vss\n" + text + ".ends\n")
    return path


def test_wiring_reads_capacitors_in_the_studys_names(tmp_path):
    path = extracted(tmp_path, "X0 gp gp s s sky130_fd_pr__pfet_01v8_lvt w=7.8 l=2.8\nCw0 b iout 1.2e-14\nCw1 feed vdd 3e-16\n")
    found = poles.wiring(path)
    assert found == [("b", "iout", pytest.approx(1.2e-14)), ("pr", "vdd", pytest.approx(3e-16))]
    assert poles.node_wiring(found, ["b", "pr", "x"]) == {"b": pytest.approx(1.2e-14), "pr": pytest.approx(3e-16), "x": 0}


def test_node_wiring_sums_both_ends():
    found = poles.node_wiring([("b", "iout", 2e-15), ("x", "b", 1e-15)], ["b", "iout"])
    assert found == {"b": pytest.approx(3e-15), "iout": pytest.approx(2e-15)}


@pytest.mark.parametrize("text, message", [
    ("Cw0 b iout\n", "line 2"), ("Cw0 b iout ten\n", "line 2"), ("Cw0 b iout -1e-15\n", "line 2"),
    ("Cw0 b iout nan\n", "line 2"), ("X0 gp gp s s sky130_fd_pr__pfet_01v8_lvt w=7.8 l=2.8\n", "no capacitors"),
], ids=["no_value", "word", "negative", "nan", "none"])
def test_wiring_refuses_what_it_cannot_read(tmp_path, text, message):
    with pytest.raises(study.StudyError, match=message):
        poles.wiring(extracted(tmp_path, text))


def test_wiring_of_a_missing_netlist_fails(tmp_path):
    with pytest.raises(study.StudyError, match="is missing"):
        poles.wiring(tmp_path / "absent.spice")


def test_poles_refuse_wiring_to_a_net_the_study_lacks(tmp_path):
    with pytest.raises(study.StudyError, match="nowhere"):
        poles.node_poles(kit.load("sky130"), study.table(), tmp_path, capacitors=[("b", "nowhere", 1e-15)])


def point(figures):
    devices = {"mbin1": dict(figures, gm=40e-6), "mbout1": dict(figures, gm=80e-6), "mcas1": figures, "ml3p1": figures}
    return {"tt": {"devices": [devices]}}


def test_node_b_takes_psp_overlaps_and_junctions_on_sg13g2():
    figures = {"cgg": 10e-15, "cgsol": 1e-15, "cgdol": 2e-15, "cdd": -1e-18, "cjd": 3e-15}
    gm, capacitance = poles.node_b(point(figures), "sg13g2")
    assert gm == pytest.approx(40e-6)
    assert capacitance == pytest.approx(2 * 13e-15 + 2 * 5.001e-15)
    assert poles.node_b(point(figures), "sky130")[1] == pytest.approx(2 * 10e-15 + 2 * 1e-18)


def test_sg13g2_poles_name_the_junctions_and_the_missing_wiring():
    figures = {"cgg": 10e-15, "cgsol": 1e-15, "cgdol": 2e-15, "cdd": -1e-18, "cjd": 3e-15}
    found = {"tt": {node: 2e8 for node in poles.NODES}}
    lines = poles.pole_section(point(figures), found, {"tt": [1e8] * 6}, ["tt"], "sg13g2")
    assert lines[-2].endswith("so the schematic carries junction capacitance but no wiring, and every pole here is high "
                              "by the wiring's part.")
    wiring = poles.no_wiring_section("sg13g2")
    assert wiring[0] == "### Wiring" and wiring[2].startswith("The study takes no extracted layout on SG13G2")
