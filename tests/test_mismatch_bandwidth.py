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
