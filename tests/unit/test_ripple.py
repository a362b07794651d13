# ----------------------------------------------------------------------------
# test_ripple.py   ripple phases and the parallel searches
# ----------------------------------------------------------------------------

import math

import pytest

from twbench import ripple
from twbench.ngspice import evaluate
from twbench.waves import MeasureError


@pytest.mark.parametrize("hertz", [1e7, 2.5e8])
def test_eight_distinct_phases(hertz):
    assert len(set(ripple.phases_at_edges(1.2, hertz, ripple.AMPLITUDE))) == ripple.SLOTS


@pytest.mark.parametrize("hertz", [1e7, 2.5e8])
def test_behavioural_ripple_is_the_stepped_phase_sine(hertz):
    cosine, sine = ripple.weight_points(hertz, math.cos), ripple.weight_points(hertz, math.sin)

    def held(points, time):
        return [value for when, value in points if when <= time][-1]

    for step in range(4000):
        time = ripple.stop_time() * (step + 0.5) / 4000
        if any(-2e-12 < time - ripple.slot_start(slot) < ripple.RAMP + 2e-12 for slot in range(1, ripple.SLOTS)):
            continue
        wave = 2 * math.pi * hertz * time
        built = ripple.AMPLITUDE * (held(cosine, time) * math.sin(wave) + held(sine, time) * math.cos(wave))
        assert built == pytest.approx(ripple.ripple(time, 0.0, hertz, ripple.AMPLITUDE), abs=1e-9)


def test_plain_sine_at_250_mhz_meets_one_phase():
    # the case the slot shift exists for: 250 MHz is five cycles a clock period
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
    hi = [0.5625 + shift for shift in (0.0, 1e-3, -1.2e-3, 0.3e-3, 0.0, -1e-3, 1.2e-3, 0.0)]
    lo = [0.0625 - shift for shift in (0.0, 1e-3, -1.2e-3, 0.3e-3, 0.0, -1e-3, 1.2e-3, 0.0)]
    found = ripple.with_ripple(Comparator(hi, lo), {"hi": 0.5625, "lo": 0.0625})
    for got, want in zip(found["hi"] + found["lo"], hi + lo):
        assert got == pytest.approx(want, abs=ripple.RIPPLE_RESOLUTION / 2 * 1.001)


def test_shift_inside_the_limit_but_beyond_the_range_fails():
    # The ripple search resolves 0.5 mV, so its last intervals at the window
    # edges cannot tell 1.6 mV from a trip beyond the window.
    hi = [0.5625] * 7 + [0.5625 + 1.6e-3]
    with pytest.raises(MeasureError):
        ripple.with_ripple(Comparator(hi, [0.0625] * 8), {"hi": 0.5625, "lo": 0.0625})


def test_shift_beyond_window_fails():
    hi = [0.5625] * 7 + [0.5625 + 2 * ripple.RIPPLE_SPAN]
    with pytest.raises(MeasureError):
        ripple.with_ripple(Comparator(hi, [0.0625] * 8), {"hi": 0.5625, "lo": 0.0625})


def test_reference_outside_window_fails():
    with pytest.raises(MeasureError):
        ripple.reference(Comparator([0.7] * 8, [0.0625] * 8), {"hi": 0.5625, "lo": 0.0625})


# ------------------------------------------------------------ one ngspice process

SUPPLY = 1.2


def printed(still, shifts, unclear=None):
    """Trial lines as the control section prints them, for both settings in turn.

    still holds the trip of each setting and channel without ripple, shifts
    the move of each slot under ripple. unclear = (trial, position) puts a
    mid-rail output there.
    """
    lines = []

    def run(name, rippled):
        def trial(hi_levels, lo_levels):
            outputs = []
            for channel, levels in (("hi", hi_levels), ("lo", lo_levels)):
                for slot, signal in enumerate(levels):
                    trip = still[name][channel] + (shifts[channel][slot] if rippled else 0.0)
                    above = signal > trip
                    outputs.append(SUPPLY if above == (channel == "hi") else 2e-7)
            if unclear and unclear[0] == len(lines):
                outputs[unclear[1]] = 0.55
            words = [f"{value:G}" for value in list(hi_levels) + list(lo_levels) + outputs]
            lines.append(f"ripple_trial {len(lines)} " + " ".join(words))
            return ripple.decisions(outputs, SUPPLY)
        return trial

    try:
        for name, vref_text, sel_hi, sel_lo, _ in ripple.SETTINGS:
            centres = dict(zip(ripple.CHANNELS, ripple.thresholds(evaluate(vref_text, SUPPLY), sel_hi, sel_lo)))
            found = ripple.reference(run(name, False), centres)
            ripple.with_ripple(run(name, True), found)
    except MeasureError:
        pass
    return "\n".join(lines) + "\n"


STILL = {"mid_and_ground": {"hi": 0.5644, "lo": 0.0631}, "supply_and_mid": {"hi": 1.1457, "lo": 0.5727}}
SHIFTS = {"hi": [0.0, 0.6e-3, -1.3e-3, 0.3e-3, 0.0, -0.2e-3, 1.1e-3, 0.0],
          "lo": [0.2e-3, -0.9e-3, 0.0, 1.2e-3, 0.0, 0.4e-3, -0.5e-3, 0.0]}


def test_shifts_from_printed_trials():
    shifts, trials = ripple.shifts_from(printed(STILL, SHIFTS), SUPPLY)
    assert trials == 2 * (ripple.reference_trials() + ripple.ripple_trials())
    for name in STILL:
        assert shifts[f"{name}_hi"] == pytest.approx(1.3e-3, abs=ripple.RIPPLE_RESOLUTION)
        assert shifts[f"{name}_lo"] == pytest.approx(1.2e-3, abs=ripple.RIPPLE_RESOLUTION)


def test_phase_shifts_keep_their_sign():
    phases, _ = ripple.phase_shifts_from(printed(STILL, SHIFTS), SUPPLY)
    for name in STILL:
        for channel in ripple.CHANNELS:
            for got, want in zip(phases[f"{name}_{channel}"], SHIFTS[channel]):
                assert got == pytest.approx(want, abs=ripple.RIPPLE_RESOLUTION)
    assert phases["mid_and_ground_hi"][2] < -1e-3 < 1e-3 < phases["mid_and_ground_lo"][3]


def test_worst_shift_in_both_orders():
    assert ripple.worst_shifts({"a": [0.1e-3, -0.6e-3, 0.4e-3]}) == {"a": pytest.approx(0.6e-3)}
    assert ripple.worst_shifts({"a": [0.4e-3, -0.6e-3, 0.1e-3][::-1]}) == {"a": pytest.approx(0.6e-3)}
    assert ripple.worst_shifts({"a": [-0.1e-3, 0.6e-3]}) == {"a": pytest.approx(0.6e-3)}


def test_main_prints_each_phase_and_the_same_worst(monkeypatch, capsys):
    class Context:
        vdd = SUPPLY

        def parameter(self, name):
            return 1e7

    text = printed(STILL, SHIFTS)
    monkeypatch.setattr(ripple, "Context", Context)
    monkeypatch.setattr(ripple, "session", lambda context, body, name: text)
    assert ripple.main() == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    worst, _ = ripple.shifts_from(text, SUPPLY)
    assert float(figures["shift_mv"]) == pytest.approx(max(worst.values()) * 1e3, abs=1e-4)
    for name in worst:
        phases = [float(figures[f"shift_{name}_phase{slot}_mv"]) for slot in range(ripple.SLOTS)]
        assert max(map(abs, phases)) == pytest.approx(float(figures[f"shift_{name}_mv"]), abs=1e-4)
    assert float(figures["shift_mid_and_ground_hi_phase2_mv"]) == pytest.approx(-1.3, abs=0.5)


def test_unclear_output_raises():
    with pytest.raises(MeasureError):
        ripple.shifts_from(printed(STILL, SHIFTS, unclear=(5, 11)), SUPPLY)


def test_stopped_run_raises():
    lines = printed(STILL, SHIFTS).splitlines()
    with pytest.raises(MeasureError):
        ripple.shifts_from("\n".join(lines[:-1]), SUPPLY)


def test_unparsed_line_raises():
    text = printed(STILL, SHIFTS).replace("ripple_trial 4 ", "ripple_trial 4 0.5 ")
    with pytest.raises(MeasureError):
        ripple.shifts_from(text, SUPPLY)


def test_reference_beyond_window_in_printed_run_raises():
    still = dict(STILL, supply_and_mid={"hi": 1.1457 + 2 * ripple.REFERENCE_SPAN, "lo": 0.5727})
    with pytest.raises(MeasureError):
        ripple.shifts_from(printed(still, SHIFTS), SUPPLY)


def test_no_trials_raise():
    with pytest.raises(MeasureError):
        ripple.shifts_from("Note: Simulation executed from .control section\n", SUPPLY)


def test_control_runs_as_many_transients_as_the_searches_need():
    script = ripple.control(SUPPLY, 1e7)
    trials = 2 * (ripple.reference_trials() + ripple.ripple_trials())
    assert trials == len(printed(STILL, SHIFTS).splitlines())
    assert script.count("\n  tran ") == trials
    echoes = [line.split() for line in script.splitlines() if line.strip().startswith("echo ripple_trial")]
    assert [int(words[2]) for words in echoes] == list(range(trials))
    assert all(len(words) == 3 + 4 * ripple.SLOTS for words in echoes)


def test_control_turns_lo_round():
    script = ripple.control(SUPPLY, 1e7)
    assert f"if lo_out_3 ge {0.7 * SUPPLY!r}\n    let lo_bit_3 = 0" in script
    assert f"if hi_out_3 ge {0.7 * SUPPLY!r}\n    let hi_bit_3 = 1" in script


def test_no_figure_when_the_search_fails(monkeypatch, capsys):
    class Context:
        vdd = SUPPLY

        def parameter(self, name):
            return 2.5e8

    lines = printed(STILL, SHIFTS).splitlines()
    monkeypatch.setattr(ripple, "Context", Context)
    monkeypatch.setattr(ripple, "session", lambda context, body, name: "\n".join(lines[:-3]))
    assert ripple.main() == 1
    assert "shift" not in capsys.readouterr().out
