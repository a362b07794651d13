# ----------------------------------------------------------------------------
# test_search.py   trip-point bisection
# ----------------------------------------------------------------------------

import pytest

from twbench.search import Recorded, bisect_trip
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


# ------------------------------------------------------------ recorded trials


def recorded_run(trip, low=-25e-3, high=25e-3, resolution=0.05e-3):
    """The trials that a search of a comparator with a known trip asks for."""
    trials = []

    def decide(x):
        trials.append(((x,), int(x > trip)))
        return int(x > trip)

    bisect_trip(decide, low, high, resolution)
    return trials


def replay(trials, tolerance=1e-9):
    recorded = Recorded(trials, tolerance)
    found = bisect_trip(lambda x: recorded.take([x]), -25e-3, 25e-3, 0.05e-3)
    recorded.close()
    return found


@pytest.mark.parametrize("trip", [7.7e-3, -11.1e-3])
def test_replay_gives_the_trip(trip):
    assert replay(recorded_run(trip)) == pytest.approx(trip, abs=0.05e-3)


def test_replay_of_another_input_raises():
    trials = recorded_run(3e-3)
    inputs, answer = trials[4]
    trials[4] = ((inputs[0] + 1e-6,), answer)
    with pytest.raises(MeasureError):
        replay(trials)


def test_replay_of_a_stopped_run_raises():
    with pytest.raises(MeasureError):
        replay(recorded_run(3e-3)[:-1])


def test_replay_with_trials_left_over_raises():
    trials = recorded_run(3e-3)
    with pytest.raises(MeasureError):
        replay(trials + [trials[-1]])
