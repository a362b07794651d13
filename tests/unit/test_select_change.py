# ----------------------------------------------------------------------------
# test_select_change.py   select-change schedule and judging
# ----------------------------------------------------------------------------

import re
import tomllib
from pathlib import Path

import pytest

from twbench import select_change as select
from twbench.waves import MeasureError

ROOT = Path(__file__).resolve().parents[2]
VDD  = 1.2


# ------------------------------------------------------------ schedule

def test_thresholds_known_answer():
    assert select.threshold("hi", 0) == pytest.approx(0.5625)
    assert select.threshold("hi", 7) == pytest.approx(1.0)
    assert select.threshold("lo", 0) == pytest.approx(0.0625)
    assert select.threshold("lo", 7) == pytest.approx(0.5)
    with pytest.raises(MeasureError):
        select.threshold("lo", 8)


@pytest.mark.parametrize("moved", ["lo", "hi"])
def test_every_change_moves_one_channel(moved):
    plan = select.segments(moved)
    judged = [segment for segment in plan if segment["judged"]]
    assert len(judged) == 2 * len(select.WALK)
    assert {segment["watched"] for segment in judged} == {"lo", "hi"}
    held = select.other(moved)
    for before, after in zip(plan, plan[1:]):
        assert after["moved"] == moved
        if not after["judged"]:
            continue
        assert after[moved] != before[moved]
        assert after[held] == before[held] == select.HELD[held]
    with pytest.raises(MeasureError):
        select.segments("mid")


def test_full_jumps_get_one_decision_more():
    plan = select.segments("hi")
    for before, after in zip(plan, plan[1:]):
        if after["judged"]:
            jump = abs(after["hi"] - before["hi"]) > 1
            assert after["count"] == select.PER_CHANGE + jump


def test_walk_covers_single_steps_and_full_jumps():
    steps = set(zip([0] + select.WALK, select.WALK))
    assert {(code, code + 1) for code in range(7)} <= steps
    assert {(code + 1, code) for code in range(7)} <= steps
    assert {(0, 7), (7, 0)} <= steps


def test_vin_on_the_chosen_side():
    below, above = select.decisions("lo", -1), select.decisions("lo", +1)
    first = select.segments("lo")[0]
    watched = select.threshold(first["watched"], first[first["watched"]])
    assert below[0]["vin"] == pytest.approx(watched - 0.005)
    assert above[0]["vin"] == pytest.approx(watched + 0.005)
    with pytest.raises(MeasureError):
        select.decisions("lo", 0)


@pytest.mark.parametrize("moved", ["lo", "hi"])
def test_committed_stimulus_is_current(tmp_path, moved):
    select.write_stimulus(tmp_path / "stimulus.inc", moved)
    assert (tmp_path / "stimulus.inc").read_text() == (ROOT / f"benches/select_{moved}_stimulus.inc").read_text()


@pytest.mark.parametrize("moved", ["lo", "hi"])
@pytest.mark.parametrize("side, word", [(-1, "below"), (+1, "above")])
def test_decks_run_to_the_end_on_their_side(moved, side, word):
    deck = f"benches/select_{moved}_{word}.sp"
    text = (ROOT / deck).read_text()
    stop = float(re.search(r"^tran \S+ (\S+)n", text, re.M).group(1)) * 1e-9
    assert stop >= select.stop_time(moved)
    assert int(re.search(r"^\.param side=([-+]?\d+)", text, re.M).group(1)) == side
    assert f"select_{moved}_stimulus.inc" in text
    with open(ROOT / "signoff/tetrel_window.toml", "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    post = next(bench["post"] for bench in benches if bench.get("deck") == deck)
    assert int(re.search(r"--side ([-+]?\d+)", post).group(1)) == side
    assert re.search(r"--moved (\w+)", post).group(1) == moved


# ------------------------------------------------------------ settling

def test_settled_from_known_answer():
    assert select.settled_from([0.010, 0.004, 0.0009, 0.0002, 0.0], 0.0, 1e-3) == 3
    assert select.settled_from([0.0, 0.0, 0.0], 0.0, 1e-3) == 1
    assert select.settled_from([0.0, 0.002, 0.0], 0.0, 1e-3) == 3


# ------------------------------------------------------------ judging

def run_table(moved="lo", side=-1, tap_offsets=None, flips=None, vin_shift=0.0):
    """A run in which every output is right and every tap ideal, unless told.

    tap_offsets maps a decision index to (TH_HI, TH_LO) offsets in volts at
    its edge, and flips lists (decision index, channel) whose output is
    inverted at its strobe.
    """
    tap_offsets, flips = tap_offsets or {}, set(flips or [])
    rows = select.decisions(moved, side)
    times, columns = [], {name: [] for name in ("clk", "hi", "lo", "thh", "thl", "vin")}
    for index, row in enumerate(rows):
        offset_hi, offset_lo = tap_offsets.get(index, (0.0, 0.0))
        hi = int(row["vin"] > select.threshold("hi", row["hi"]))
        lo = int(row["vin"] < select.threshold("lo", row["lo"]))
        hi ^= (index, "hi") in flips
        lo ^= (index, "lo") in flips
        for when in (select.edge(index), select.edge(index) + select.STROBE):
            times.append(when)
            columns["clk"].append(VDD)
            columns["hi"].append(hi * VDD)
            columns["lo"].append(lo * VDD)
            columns["thh"].append(select.threshold("hi", row["hi"]) + offset_hi)
            columns["thl"].append(select.threshold("lo", row["lo"]) + offset_lo)
            columns["vin"].append(row["vin"] + vin_shift)
    return {"time": times, **columns}


def first_change(moved, watched):
    """Decision index of the first decision after the first judged change of a sequence."""
    rows, plan = select.decisions(moved, -1), select.segments(moved)
    number = next(number for number, segment in enumerate(plan)
                  if segment["judged"] and segment["moved"] == moved and segment["watched"] == watched)
    return next(index for index, row in enumerate(rows) if row["segment"] == number)


def test_clean_run_has_no_wrong_decision():
    figures, notes = select.judge(run_table(), VDD, "lo", -1)
    assert figures["wrong_unmoved"] == figures["wrong_moved"] == 0
    assert figures["valid_unmoved"] == figures["valid_moved"] == 1
    assert figures["settle_unmoved"] == figures["settle_moved"] == 1
    assert figures["tap_error_mv"] == figures["tap_error_far_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["tap_mean_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert notes == []


def test_wrong_decisions_per_channel():
    start = first_change("lo", "hi")
    flips = [(start, "hi"), (start + 1, "hi"), (start, "lo")]
    figures, notes = select.judge(run_table(flips=flips), VDD, "lo", -1)
    assert figures["wrong_unmoved"] == 2
    assert figures["wrong_moved"] == 1
    assert figures["valid_unmoved"] == 3
    assert figures["valid_moved"] == 2
    assert len(notes) == 3


def test_settle_worst_in_both_orders():
    first = first_change("lo", "hi")
    second = first + select.PER_CHANGE
    for small, large in ((first, second), (second, first)):
        offsets = {small: (-0.0008, 0.0), large: (-0.010, 0.0)}
        figures, _ = select.judge(run_table(tap_offsets=offsets), VDD, "lo", -1)
        assert figures["settle_unmoved"] == 2
        assert figures["settle_moved"] == 1
        assert figures["excursion_unmoved_mv"] == pytest.approx(10.0)


def test_moved_tap_settling_counts_separately():
    start = first_change("hi", "hi")
    figures, _ = select.judge(run_table("hi", tap_offsets={start: (0.004, 0.0)}), VDD, "hi", -1)
    assert figures["settle_moved"] == 2
    assert figures["settle_unmoved"] == 1


def segment_decisions(moved, watched):
    """Decision indices of the first judged change with VIN near the watched channel."""
    rows, plan = select.decisions(moved, -1), select.segments(moved)
    number = next(number for number, segment in enumerate(plan) if segment["judged"] and segment["watched"] == watched)
    return [index for index, row in enumerate(rows) if row["segment"] == number]


def test_tap_error_at_segment_end_near_and_far():
    indices = segment_decisions("lo", "lo")
    for near, far in ((-0.0007, 0.0025), (0.0025, -0.0007)):
        figures, _ = select.judge(run_table(tap_offsets={index: (far, near) for index in indices}), VDD, "lo", -1)
        assert figures["tap_error_mv"] == pytest.approx(abs(near) * 1e3)
        assert figures["tap_error_far_mv"] == pytest.approx(abs(far) * 1e3)


def test_tap_mean_error_over_the_last_period():
    indices = segment_decisions("hi", "hi")
    figures, _ = select.judge(run_table("hi", tap_offsets={index: (0.001, 0.0) for index in indices}), VDD, "hi", -1)
    assert figures["tap_mean_error_mv"] == pytest.approx(1.0)
    # only the last 5 ns of the period ramp up to the edge value
    figures, _ = select.judge(run_table("hi", tap_offsets={indices[-1]: (0.0, -0.0008)}), VDD, "hi", -1)
    assert figures["tap_mean_error_mv"] == pytest.approx(0.1)
    assert figures["tap_error_far_mv"] == pytest.approx(0.8)


def test_lead_in_is_not_judged():
    figures, _ = select.judge(run_table(tap_offsets={0: (0.004, 0.004), 1: (0.002, 0.002)}), VDD, "lo", -1)
    assert figures["tap_mean_error_mv"] == pytest.approx(0.0, abs=1e-9)
    assert figures["settle_unmoved"] == 1


def test_tap_still_moving_at_the_end_fails():
    start = first_change("lo", "hi")
    offsets = {start + count: (0.002, 0.0) for count in range(select.PER_CHANGE - 1)}
    with pytest.raises(MeasureError):
        select.judge(run_table(tap_offsets=offsets), VDD, "lo", -1)


def test_wrong_side_fails():
    with pytest.raises(MeasureError):
        select.judge(run_table(side=+1), VDD, "lo", -1)
    with pytest.raises(MeasureError):
        select.judge(run_table("hi"), VDD, "lo", -1)


def test_missing_column_fails(tmp_path):
    path = tmp_path / "select.dat"
    path.write_text("time clk hi lo thh vin\n0 0 0 0 0 0\n1e-9 0 0 0 0 0\n")
    assert select.main(["--data", str(path), "--vdd", "1.2", "--moved", "lo", "--side", "-1"]) == 1


def test_missing_side_or_channel_fails(tmp_path):
    path = tmp_path / "select.dat"
    path.write_text("time clk hi lo thh thl vin\n0 0 0 0 0 0 0\n1e-9 0 0 0 0 0 0\n")
    assert select.main(["--data", str(path), "--vdd", "1.2", "--moved", "lo"]) == 1
    assert select.main(["--data", str(path), "--vdd", "1.2", "--side", "-1"]) == 1
