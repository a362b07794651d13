# ----------------------------------------------------------------------------
# test_fit.py   delay law and offset fit of the channel model
# ----------------------------------------------------------------------------

import math

import pytest

from twbench.fit import fit_delay, fit_floor, fit_offsets
from twbench.waves import MeasureError

T  = 0.113e-9
VA = 2349.0


def table(t=T, va=VA, ripple=0.0):
    """Delays of the law at three common modes and both signs, each off by +-ripple in turn."""
    rows = []
    for mode in (0.05, 0.6, 1.15):
        for overdrive in (0.5e-3, 5e-3, 50e-3):
            for sign in (1, -1):
                delay = t * math.log(va / overdrive) * (1 + sign * ripple)
                rows.append((mode, sign * overdrive, delay))
    return rows


def test_known_law():
    law = fit_delay(table())
    assert law.t == pytest.approx(T, rel=1e-9)
    assert law.va == pytest.approx(VA, rel=1e-6)


def test_known_law_with_rise_and_fall_apart():
    law = fit_delay(table(ripple=0.02))
    assert law.t == pytest.approx(T, rel=0.03)
    assert law.va == pytest.approx(VA, rel=0.03)


def test_other_law():
    law = fit_delay(table(t=2 * T, va=30.0))
    assert law.t == pytest.approx(2 * T, rel=1e-9)
    assert law.va == pytest.approx(30.0, rel=1e-6)


def test_either_order_same_fit():
    rows = table(ripple=0.02)
    forward, backward = fit_delay(rows), fit_delay(rows[::-1])
    assert forward.t == pytest.approx(backward.t, rel=1e-12)
    assert forward.va == pytest.approx(backward.va, rel=1e-9)


@pytest.mark.parametrize("rows", [
    None,
    [],
    [(0.6, 5e-3)],
    [(0.6, 5e-3, "fast"), (0.6, 50e-3, 1.2e-9)],
    [(0.6, 5e-3, float("nan")), (0.6, 50e-3, 1.2e-9)],
    [(0.6, 5e-3, 1.5e-9, 0.0), (0.6, 50e-3, 1.2e-9, 0.0)],
])
def test_missing_or_garbled_table_raises(rows):
    with pytest.raises(MeasureError):
        fit_delay(rows)


@pytest.mark.parametrize("rows", [
    [(0.05, 5e-3, 1.5e-9), (0.6, -5e-3, 1.4e-9), (1.15, 5e-3, 1.6e-9)],
    [(0.6, 5e-3, 1.5e-9), (0.6, 50e-3, 0.0)],
    [(0.6, 5e-3, 1.5e-9), (0.6, 50e-3, -1.2e-9)],
    [(0.6, 0.0, 1.5e-9), (0.6, 50e-3, 1.2e-9)],
    [(0.6, 5e-3, 1.2e-9), (0.6, 50e-3, 1.5e-9)],
])
def test_law_that_cannot_be_made_raises(rows):
    with pytest.raises(MeasureError):
        fit_delay(rows)


def test_offsets_sorted_in_either_order():
    trips = [(1.15, 0.53e-3), (0.05, 0.61e-3), (0.6, -0.57e-3)]
    expected = [(0.05, 0.61e-3), (0.6, -0.57e-3), (1.15, 0.53e-3)]
    assert fit_offsets(trips) == expected
    assert fit_offsets(trips[::-1]) == expected


@pytest.mark.parametrize("trips", [
    None,
    [],
    [(0.6, 0.5e-3)],
    [(0.6, 0.5e-3), (0.6, 0.6e-3)],
    [(0.05, "low"), (0.6, 0.6e-3)],
    [(0.05, float("inf")), (0.6, 0.6e-3)],
])
def test_offsets_that_cannot_be_made_raise(trips):
    with pytest.raises(MeasureError):
        fit_offsets(trips)


def test_floor_is_the_mean():
    assert fit_floor([1.07e-9, 1.02e-9]) == pytest.approx(1.045e-9)


@pytest.mark.parametrize("delays", [None, [], [1.0e-9, 0.0], [1.0e-9, float("nan")]])
def test_floor_that_cannot_be_made_raises(delays):
    with pytest.raises(MeasureError):
        fit_floor(delays)
