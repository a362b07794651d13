# ----------------------------------------------------------------------------
# test_offset.py   offset search read from one ngspice process
# ----------------------------------------------------------------------------

import pytest

from twbench import offset
from twbench.search import bisect_trip
from twbench.waves import MeasureError

SUPPLY = 1.2


def printed(trip, levels=None):
    """Trial lines as the control loop prints them, for a core with a known trip point."""
    lines = []

    def decide(dvin):
        out = SUPPLY if dvin > trip else 7.49959e-08
        if levels and len(lines) in levels:
            out = levels[len(lines)]
        lines.append(f"offset_trial {len(lines)} {dvin:G} {out:G}")
        return offset.level(out, SUPPLY)

    try:
        bisect_trip(decide, offset.LOW, offset.HIGH, offset.RESOLUTION)
    except MeasureError:
        pass
    return "No. of Data Rows : 140\n" + "\n".join(lines) + "\n"


@pytest.mark.parametrize("trip", [4.3e-3, -17.9e-3, 0.05e-3])
def test_known_trip_both_signs(trip):
    found, trials = offset.trip_from(printed(trip), SUPPLY)
    assert found == pytest.approx(trip, abs=offset.RESOLUTION)
    assert trials == 10


def test_trip_beyond_the_window_raises():
    text = printed(75e-3)
    assert text.count("offset_trial") == 2
    with pytest.raises(MeasureError):
        offset.trip_from(text, SUPPLY)


def test_inverted_ends_raise():
    with pytest.raises(MeasureError):
        offset.trip_from(printed(0.0, levels={0: SUPPLY, 1: 0.0}), SUPPLY)


def test_unclear_level_raises():
    with pytest.raises(MeasureError):
        offset.trip_from(printed(2e-3, levels={5: 0.6}), SUPPLY)


def test_stopped_search_raises():
    lines = printed(2e-3).splitlines()
    with pytest.raises(MeasureError):
        offset.trip_from("\n".join(lines[:-1]), SUPPLY)


def test_unparsed_line_raises():
    text = printed(2e-3).replace("offset_trial 3 ", "offset_trial 3 x")
    with pytest.raises(MeasureError):
        offset.trip_from(text, SUPPLY)


def test_no_trials_raise():
    with pytest.raises(MeasureError):
        offset.trip_from("Note: Simulation executed from .control section\n", SUPPLY)


def test_no_figure_when_the_search_fails(monkeypatch, capsys):
    class Context:
        vdd = SUPPLY

        def parameter(self, name):
            return 0.5025

    monkeypatch.setattr(offset, "Context", Context)
    monkeypatch.setattr(offset, "session", lambda context, body, name: printed(75e-3))
    assert offset.main() == 1
    assert "offset_mv" not in capsys.readouterr().out


def test_control_loop_holds_the_search_limits():
    script = offset.control(0.5025, SUPPLY)
    assert f"let lower = {offset.LOW!r}" in script
    assert f"let upper = {offset.HIGH!r}" in script
    assert f"le {offset.RESOLUTION!r}" in script
    assert script.count("alter vsp dc = 0.5025 + dvin") == 2
    assert "alter vsn" not in script
    assert f"let pause = pause + {offset.PERIOD!r}" in script
    assert f"ge {0.7 * SUPPLY!r}" in script and f"le {0.3 * SUPPLY!r}" in script
