import pytest

from jalquad.analysis import mismatch_bandwidth, study


def test_scaled_keeps_the_ratio_and_grows_the_area():
    design = study.table()
    bigger = mismatch_bandwidth.scaled(design, path=4, copies=16)
    for key, factor in (("path_b", 4), ("copy_p", 16), ("copy_n", 16)):
        _, width, length = design[key]
        _, new_width, new_length = bigger[key]
        assert new_width / new_length == pytest.approx(width / length)
        assert new_width * new_length == pytest.approx(factor * width * length)
    assert bigger["loop_p"] == design["loop_p"]


def options():
    return [{"path": path, "copies": copies, "spread": 0.5, "area": 1e-10 * path * copies, "reach": (0.5, 1.5),
             "offset": 2e-6, "bandwidth": 1e8} for path, copies in mismatch_bandwidth.AREAS]


def shares():
    return {"tt": {group: 0.1e-6 for group in ("L1", "L2", "L3", "L4")}}


@pytest.mark.parametrize("kit_name, text", [
    ("sky130", "The first design took a = 0.5 to halve path B's DC current, and the Distortion section shows what its "
               "input of 2.83 times the bias cost."),
    ("sg13g2", "The first design took a = 1 as well.")])
def test_trade_off_names_the_first_designs_loop_scale(kit_name, text):
    from jalquad.blocks import sizes
    data = {"options": options(), "design": study.table(kit_name)}
    lines = mismatch_bandwidth.trade_off_section(data, shares(), sizes.FIRST[kit_name])
    assert lines[-2].endswith(text)
