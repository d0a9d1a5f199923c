import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("model_bench", Path(__file__).resolve().parent.parent / "benches" / "model.py")
model = importlib.util.module_from_spec(spec)
spec.loader.exec_module(model)


def next_trim(trim, end):
    """The trim search of the datasheet's operating sequence: the trim after a SAR at `trim` that ends at `end`, or None."""
    if trim == 0:
        return 2 if end == 0 else None
    if trim == 2:
        return 3 if end == 0 else 1
    return None


def test_a_sar_sets_its_four_trials_and_the_last_its_end():
    assert model.search_words([(0, 0)]) == [(0, 8), (0, 4), (0, 2), (0, 1), (0, 0)]
    assert model.search_words([(1, 5)]) == [(1, 8), (1, 4), (1, 6), (1, 5)]
    assert model.search_words([(3, 12)]) == [(3, 8), (3, 12), (3, 14), (3, 13)]
    assert model.search_words([(0, 15)]) == [(0, 8), (0, 12), (0, 14), (0, 15)]


def test_a_sar_that_ends_at_0_before_another_trim_never_sets_0():
    words = model.search_words([(0, 0), (2, 0), (3, 0)])
    assert (0, 0) not in words and (2, 0) not in words
    assert words[-1] == (3, 0)


@pytest.mark.parametrize("corner", sorted(model.SEARCHES))
def test_each_corners_searches_follow_the_trim_rule(corner):
    searches = model.SEARCHES[corner]
    assert searches[0][0] == 0
    for (trim, end), (following, _) in zip(searches, searches[1:]):
        assert next_trim(trim, end) == following
    assert next_trim(*searches[-1]) is None
    assert all(0 <= end <= 15 for _, end in searches)


def test_the_rows_words_are_compared_at_every_corner():
    for corner in model.SEARCHES:
        row, searched = model.corner_words(corner)
        assert row == [(1, 4), (1, 8), (1, 12)]
        assert model.SEARCHES[corner][-1] in searched
