import pytest

from jalquad.analysis import copy_trim, study


def test_trim_factor_centres_the_extremes_on_the_rows_middle():
    factor = copy_trim.trim_factor({"tt": [0.81, 1.0], "ss": [1.21, 1.1]})
    assert factor == pytest.approx((0.96 / (0.81 * 1.21)) ** 0.25)

    # equal room to each limit in proportion: 0.81 f^2 / 0.8 = 1.2 / (1.21 f^2)
    assert 0.81 * factor ** 2 / 0.8 == pytest.approx(1.2 / (1.21 * factor ** 2))


@pytest.mark.parametrize("gains", [{}, {"tt": []}, {"tt": [1.0, -0.1]}], ids=["empty", "no_values", "negative"])
def test_trim_factor_refuses_gains_it_cannot_centre(gains):
    with pytest.raises(study.StudyError):
        copy_trim.trim_factor(gains)
