import pytest

from jalquad.analysis import study, supply


@pytest.mark.parametrize("values, where, expected", [
    ([1.0, 2.0], ["a", "b"], (2.0, "b")), ([2.0, 1.0], ["a", "b"], (2.0, "a")),
    ([-3.0, -1.0], ["a", "b"], (-1.0, "b")), ([-1.0, -3.0], ["a", "b"], (-1.0, "a"))],
    ids=["rising", "falling", "negative_rising", "negative_falling"])
def test_worst_picks_the_greatest_in_either_order(values, where, expected):
    assert supply.worst(values, where) == expected


@pytest.mark.parametrize("values, where", [([], []), ([1.0, 2.0], ["a"]), ([1.0], ["a", "b"])],
                         ids=["empty", "more_values", "more_places"])
def test_worst_fails_for_empty_or_mismatched_inputs(values, where):
    with pytest.raises(study.StudyError):
        supply.worst(values, where)
