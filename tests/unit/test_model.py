# ----------------------------------------------------------------------------
# test_model.py   transistor measurements and model run of the model bench
# ----------------------------------------------------------------------------

import math

import pytest

from twbench import model
from twbench.search import bisect_trip
from twbench.waves import MeasureError

SUPPLY = 1.2
GRID   = 10e-12


# ------------------------------------------------------------ decision delay

def train_table(changes, count):
    """CLK of the bench and an OUT that takes each (edge index, delay, level) change."""
    times = [index * GRID for index in range(int(model.edge(count) / GRID))]

    def clock(time):
        phase = (time - model.EDGE) % model.PERIOD
        if time < model.EDGE or phase >= model.HALF:
            return 0.0
        return SUPPLY * min(1.0, phase / 100e-12)

    def output(time):
        value = 0.0
        for index, delay, wanted in changes:
            if time >= model.edge(index) + delay:
                value = SUPPLY * wanted
        return value

    return {"time": times, "clk": [clock(time) for time in times], "out": [output(time) for time in times]}


def test_known_delays_both_orders():
    one = train_table([(1, 1.5e-9, 1), (2, 1.1e-9, 0)], 3)
    assert model.decision_delay(one, 1, 1, SUPPLY) == pytest.approx(1.45e-9, abs=20e-12)
    assert model.decision_delay(one, 2, 0, SUPPLY) == pytest.approx(1.05e-9, abs=20e-12)
    other = train_table([(1, 1.1e-9, 1), (2, 1.5e-9, 0)], 3)
    assert model.decision_delay(other, 1, 1, SUPPLY) == pytest.approx(1.05e-9, abs=20e-12)
    assert model.decision_delay(other, 2, 0, SUPPLY) == pytest.approx(1.45e-9, abs=20e-12)


def test_wrong_direction_raises():
    table = train_table([(1, 1.5e-9, 1)], 3)
    with pytest.raises(MeasureError):
        model.decision_delay(table, 1, 0, SUPPLY)


def test_no_decision_raises():
    table = train_table([(1, 1.5e-9, 1)], 3)
    with pytest.raises(MeasureError):
        model.decision_delay(table, 2, 0, SUPPLY)


def test_decision_after_half_a_period_raises():
    table = train_table([(1, 12e-9, 1)], 3)
    with pytest.raises(MeasureError):
        model.decision_delay(table, 1, 1, SUPPLY)


def test_missing_train_file_raises(tmp_path):
    with pytest.raises(MeasureError):
        model.train_delays(str(tmp_path), [[model.Decision(0.0, SUPPLY, None)]], SUPPLY)


# ------------------------------------------------------------ trip searches

def printed_trips(trips, levels=None):
    """Trial lines as the control section prints them, for cores with known trip points."""
    lines = []
    for index, trip in enumerate(trips):
        def decide(dvin):
            out = SUPPLY if dvin > trip else 6.9e-08
            if levels and len(lines) in levels:
                out = levels[len(lines)]
            lines.append(f"trip_trial {len(lines)} {index} {dvin:G} {out:G}")
            return model.level(out, SUPPLY)
        try:
            bisect_trip(decide, model.LOW, model.HIGH, model.RESOLUTION)
        except MeasureError:
            pass
    return "\n".join(lines) + "\n"


def test_known_trips_both_signs():
    found = model.trips_from(printed_trips([0.61e-3, -3.7e-3]), [0.05, 0.3], SUPPLY)
    assert found == pytest.approx([0.61e-3, -3.7e-3], abs=model.RESOLUTION)
    found = model.trips_from(printed_trips([-3.7e-3, 0.61e-3]), [0.05, 0.3], SUPPLY)
    assert found == pytest.approx([-3.7e-3, 0.61e-3], abs=model.RESOLUTION)


def test_trip_outside_the_window_raises():
    with pytest.raises(MeasureError):
        model.trips_from(printed_trips([0.5e-3, 14e-3]), [0.05, 0.3], SUPPLY)


def test_unclear_trip_level_raises():
    with pytest.raises(MeasureError):
        model.trips_from(printed_trips([0.5e-3], levels={4: 0.6}), [0.05], SUPPLY)


def test_garbled_or_short_trip_record_raises():
    text = printed_trips([0.5e-3, 0.7e-3])
    with pytest.raises(MeasureError):
        model.trips_from(text.replace("trip_trial 3 0 ", "trip_trial 3 0 x"), [0.05, 0.3], SUPPLY)
    with pytest.raises(MeasureError):
        model.trips_from("\n".join(text.splitlines()[:-1]), [0.05, 0.3], SUPPLY)
    with pytest.raises(MeasureError):
        model.trips_from(text, [0.05, 0.3, 0.6], SUPPLY)
    with pytest.raises(MeasureError):
        model.trips_from(text, [0.05], SUPPLY)


# ------------------------------------------------------------ trains

def test_every_judged_decision_moves_out():
    trips = {mode: 0.5e-3 for mode in model.all_modes(SUPPLY)}
    for run in model.trains(trips, SUPPLY):
        state = None
        for step in run:
            above = int(step.plus - step.minus > trips.get(step.minus, 0.0))
            if step.judged:
                assert above == 1 - state
                assert above == int(step.judged.overdrive > 0)
            state = above


def test_fitted_and_compared_points():
    trips = {mode: 0.5e-3 for mode in model.all_modes(SUPPLY)}
    judged = [step.judged for run in model.trains(trips, SUPPLY) for step in run if step.judged]
    roles = [point.role for point in judged]
    assert roles.count("law") == 18 and roles.count("floor") == 2
    assert {abs(point.overdrive) for point in judged if point.role == "law"} == set(model.LAW_OVERDRIVES)
    assert {point.mode for point in judged if point.role == "law"} == set(model.fit_modes(SUPPLY))
    assert any(abs(point.overdrive) == SUPPLY for point in judged if point.role == "check")


# ------------------------------------------------------------ comparison

def judged_runs(errors):
    return [[model.Decision(0.0, 0.3, None)] +
            [model.Decision(0.0, 0.3, model.Judged(0.3, 2e-3 * (-1) ** index, "check")) for index in range(len(errors))]]


@pytest.mark.parametrize("errors", [(0.05, 0.10), (0.10, 0.05)])
def test_worst_delay_error_in_either_order(errors):
    runs = judged_runs(errors)
    delays = [1.5e-9] * len(errors)
    made = [(1, 0, -1.0)]
    for index, error in enumerate(errors):
        wanted = int(index % 2 == 0)
        made.append((1 - wanted, wanted, 1.5 * (1 + error)))
    trips = {0.05: 0.5e-3, 0.3: 0.8e-3, 0.6: 0.5e-3}
    _, _, trip_error, delay_error = model.compare(runs, delays, made, trips, [0.5e-3, 0.6e-3, 0.5e-3],
                                                  [0.05, 0.3, 0.6], SUPPLY)
    assert delay_error == pytest.approx(0.10)
    assert trip_error == pytest.approx(0.2e-3)


def test_missing_model_decision_costs_half_a_period():
    assert model.model_delay(0, 0, -1.0, 1) == model.HALF
    assert model.model_delay(1, 0, 1.2, 1) == model.HALF
    assert model.model_delay(0, 1, 1.2, 1) == pytest.approx(1.2e-9)


def test_hold_inputs_give_exactly_zero_overdrive():
    for offset in (0.6054687500000001e-3, -0.7123456e-3):
        fit = model.Fit(0.1e-9, 100.0, 1e-9, [(0.05, offset), (0.6, 0.0), (1.15, 0.0)])
        plus, minus = model.hold_inputs(fit)
        assert plus - minus - offset == 0.0
        assert (plus + minus) / 2 <= 0.05
    with pytest.raises(MeasureError):
        model.hold_inputs(model.Fit(0.1e-9, 100.0, 1e-9, [(0.05, 0.2), (0.6, 0.0), (1.15, 0.0)]))


def test_model_results_that_cannot_be_read_raise():
    good = "model_decision 0 0 1 1.5\nmodel_trip 0 5e-4\nmodel_hold 0 1 1 -1\nmodel_hold 1 0 0 -1\nmodel_done\n"
    assert model.model_results(good, 1, [0.3])[1] == [5e-4]
    for text in (good.replace("model_done\n", ""),
                 good.replace("model_hold 1 0 0 -1", "model_hold 1 0 1 2.1"),
                 good.replace("model_trip 0 5e-4", "model_trip_failed 0"),
                 good.replace("model_decision 0 0 1 1.5", "model_decision 0 0 1 fast")):
        with pytest.raises(MeasureError):
            model.model_results(text, 1, [0.3])
    with pytest.raises(MeasureError):
        model.model_results(good, 2, [0.3])


# ------------------------------------------------------------ model in Icarus

def test_model_follows_its_law_in_icarus(tmp_path):
    t, va, floor = 0.2e-9, 10.0, 0.9e-9
    offsets = [(0.05, 1.0e-3), (0.6, 0.0), (1.15, -1.0e-3)]
    fit = model.Fit(t, va, floor, offsets)
    modes = model.all_modes(SUPPLY)
    trips = {mode: 0.0 for mode in modes}
    runs = model.trains(trips, SUPPLY)
    printed = model.run_model(str(tmp_path), model.testbench(fit, runs, modes))
    made, found = model.model_results(printed, sum(len(run) for run in runs), modes)

    def offset_at(mode):
        (low, first), (middle, second), (high, third) = offsets
        if mode <= middle:
            return first + (second - first) * (mode - low) / (middle - low)
        return second + (third - second) * (mode - middle) / (high - middle)

    position = 0
    for run in runs:
        for step in run:
            previous, after, delay_ns = made[position]
            position += 1
            overdrive = step.plus - step.minus - offset_at((step.plus + step.minus) / 2)
            assert after == int(overdrive > 0)
            if previous != after:
                wanted = max(floor, t * math.log(va / abs(overdrive)))
                assert delay_ns * 1e-9 == pytest.approx(wanted, abs=2e-12)
    assert found == pytest.approx([offset_at(mode) for mode in modes], abs=2e-6)


# ------------------------------------------------------------ bench

def test_no_figure_when_the_trips_cannot_be_read(monkeypatch, capsys):
    class Context:
        vdd = SUPPLY
        folder = "."
        environment = {"SIGNOFF_CORNER": "tt"}

    monkeypatch.setattr(model, "Context", Context)
    monkeypatch.setattr(model, "session", lambda context, body, name: printed_trips([0.5e-3, 14e-3]))
    assert model.main() == 1
    printed = capsys.readouterr()
    assert "=" not in printed.out
    assert "model:" in printed.err
