import importlib.util
from pathlib import Path

import pytest

spec = importlib.util.spec_from_file_location("gap", Path(__file__).resolve().parent.parent / "benches" / "gap.py")
gap = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gap)


def test_gap_is_zero_at_the_best_code():
    assert gap.best_gap({6: 30.0, 7: 31.0, 8: 33.0, 9: 32.0, 10: 29.0}, 8) == 0


@pytest.mark.parametrize("efficiencies", [{7: 30.0, 8: 31.0, 9: 34.5}, {7: 34.5, 8: 31.0, 9: 30.0}])
def test_gap_finds_the_better_neighbour_either_side(efficiencies):
    assert gap.best_gap(efficiencies, 8) == pytest.approx(3.5)


def test_gap_without_the_calibrated_code_fails():
    with pytest.raises(ValueError):
        gap.best_gap({7: 30.0, 9: 31.0}, 8)
