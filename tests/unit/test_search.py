# ----------------------------------------------------------------------------
# test_search.py   trip-point bisection
# ----------------------------------------------------------------------------

import pytest

from twbench.search import bisect_trip
from twbench.waves import MeasureError


@pytest.mark.parametrize("trip", [3.3e-3, -3.3e-3, 0.0, 12e-3])
def test_known_trip_both_signs(trip):
    found = bisect_trip(lambda x: int(x > trip), -25e-3, 25e-3, 0.05e-3)
    assert found == pytest.approx(trip, abs=0.05e-3)


def test_inverted_comparator_fails():
    with pytest.raises(MeasureError):
        bisect_trip(lambda x: int(x < 1e-3), -25e-3, 25e-3, 0.05e-3)


def test_trip_outside_range_fails():
    with pytest.raises(MeasureError):
        bisect_trip(lambda x: int(x > 40e-3), -25e-3, 25e-3, 0.05e-3)


def test_unclear_decision_fails():
    with pytest.raises(MeasureError):
        bisect_trip(lambda x: None if abs(x) < 5e-3 else int(x > 0), -25e-3, 25e-3, 0.05e-3)


def test_bad_range_fails():
    with pytest.raises(MeasureError):
        bisect_trip(lambda x: int(x > 0), 1e-3, -1e-3, 0.05e-3)
