# ----------------------------------------------------------------------------
# test_ripple.py   ripple phases and the parallel searches
# ----------------------------------------------------------------------------

import pytest

from twbench import ripple
from twbench.waves import MeasureError


@pytest.mark.parametrize("hertz", [1e7, 2.5e8])
def test_eight_distinct_phases(hertz):
    assert len(set(ripple.phases_at_edges(1.2, hertz, ripple.AMPLITUDE))) == ripple.SLOTS


def test_plain_sine_at_250_mhz_meets_one_phase():
    # the case the slot shift exists for: 250 MHz is five cycles a clock period
    import math
    phases = {round(math.sin(2 * math.pi * 2.5e8 * ripple.judged_edge(slot)), 6) for slot in range(ripple.SLOTS)}
    assert len(phases) == 1


class Comparator:
    """Known trip per channel and slot, in volts, as the deck would decide."""

    def __init__(self, hi, lo):
        self.trips = {"hi": hi, "lo": lo}
        self.calls = 0

    def __call__(self, hi_levels, lo_levels):
        self.calls += 1
        levels = {"hi": hi_levels, "lo": lo_levels}
        return {channel: [int(level > self.trips[channel][slot]) for slot, level in enumerate(levels[channel])]
                for channel in levels}


def test_reference_search_finds_known_trip():
    comparator = Comparator([0.5633] * 8, [0.0611] * 8)
    found = ripple.reference(comparator, {"hi": 0.5625, "lo": 0.0625})
    assert found["hi"] == pytest.approx(0.5633, abs=ripple.RESOLUTION)
    assert found["lo"] == pytest.approx(0.0611, abs=ripple.RESOLUTION)
    assert comparator.calls <= 4


def test_ripple_search_per_phase_both_signs():
    hi = [0.5625 + shift for shift in (0.0, 1e-3, -2.5e-3, 0.3e-3, 0.0, -1e-3, 2.5e-3, 0.0)]
    lo = [0.0625 - shift for shift in (0.0, 1e-3, -2.5e-3, 0.3e-3, 0.0, -1e-3, 2.5e-3, 0.0)]
    found = ripple.with_ripple(Comparator(hi, lo), {"hi": 0.5625, "lo": 0.0625})
    for got, want in zip(found["hi"] + found["lo"], hi + lo):
        assert got == pytest.approx(want, abs=ripple.RESOLUTION)


def test_shift_beyond_window_fails():
    hi = [0.5625] * 7 + [0.5625 + 2 * ripple.RIPPLE_SPAN]
    with pytest.raises(MeasureError):
        ripple.with_ripple(Comparator(hi, [0.0625] * 8), {"hi": 0.5625, "lo": 0.0625})


def test_reference_outside_window_fails():
    with pytest.raises(MeasureError):
        ripple.reference(Comparator([0.7] * 8, [0.0625] * 8), {"hi": 0.5625, "lo": 0.0625})
