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


@pytest.mark.parametrize("sequence, changes", [("walk", len(select.WALK)), ("jumps", 8)])
@pytest.mark.parametrize("moved", ["lo", "hi"])
def test_every_change_moves_one_channel(moved, sequence, changes):
    plan = select.segments(moved, sequence)
    judged = [segment for segment in plan if segment["judged"]]
    assert len(judged) == 2 * changes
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
    with pytest.raises(MeasureError):
        select.segments(moved, "random")


def test_full_jumps_and_late_changes_get_one_decision_more():
    for sequence in select.SEQUENCES:
        plan = select.segments("hi", sequence)
        for before, after in zip(plan, plan[1:]):
            if after["judged"]:
                jump = abs(after["hi"] - before["hi"]) > 1
                late = after["phase"] in ("before_edge", "falling_edge")
                assert after["count"] == select.PER_CHANGE[sequence] + jump + late


def test_walk_covers_single_steps_and_full_jumps_at_every_phase():
    steps = set(zip([0] + select.WALK, select.WALK))
    assert {(code, code + 1) for code in range(7)} <= steps
    assert {(code + 1, code) for code in range(7)} <= steps
    assert {(0, 7), (7, 0)} <= steps
    assert {phase for _, phase in select.changes("walk")} == set(select.PHASES)


def test_jumps_make_both_full_jumps_at_every_phase():
    found = set()
    codes = [0] + [code for code, _ in select.changes("jumps")]
    for (code, phase), before in zip(select.changes("jumps"), codes):
        found.add((before, code, phase))
    assert found == {(0, 7, phase) for phase in select.PHASES} | {(7, 0, phase) for phase in select.PHASES}


def test_phases_known_answer():
    # change instants against the first decision after them, and which
    # decision before them is in progress
    assert select.PHASES["before_edge"] == pytest.approx(-0.3e-9)
    assert select.PHASES["falling_edge"] == pytest.approx(-10e-9)
    assert select.PHASES["after_edge"] == pytest.approx(-18e-9)
    assert select.PHASES["in_decision"] == pytest.approx(-19.7e-9)
    assert [select.in_progress(phase) for phase in select.PHASES] == [False, False, True, True]
    assert [select.late(phase) for phase in select.PHASES] == [True, True, False, False]


@pytest.mark.parametrize("sequence", select.SEQUENCES)
def test_selects_move_at_their_phase_and_vin_at_the_falling_edge(sequence):
    rows = select.decisions("lo", -1, sequence)
    starts = [index for index in range(1, len(rows)) if rows[index]["lo"] != rows[index - 1]["lo"]]
    assert len(starts) == 2 * len(select.changes(sequence))
    code = [row["lo"] for row in rows]
    corners = select.select_pwl(rows, code)
    for index in starts:
        when = select.edge(index) + select.PHASES[rows[index]["phase"]]
        assert (pytest.approx(when), code[index - 1]) in [(pytest.approx(time), value) for time, value in corners]
        assert select.edge(index - 1) < when < select.edge(index)
    vins = [row["vin"] for row in rows]
    for time, _ in select.vin_pwl(vins)[1::2]:
        assert (time - select.FIRST_EDGE) % select.PERIOD == pytest.approx(select.PERIOD / 2)


def test_vin_on_the_chosen_side():
    below, above = select.decisions("lo", -1), select.decisions("lo", +1)
    first = select.segments("lo")[0]
    watched = select.threshold(first["watched"], first[first["watched"]])
    assert below[0]["vin"] == pytest.approx(watched - 0.005)
    assert above[0]["vin"] == pytest.approx(watched + 0.005)
    with pytest.raises(MeasureError):
        select.decisions("lo", 0)


@pytest.mark.parametrize("sequence", select.SEQUENCES)
@pytest.mark.parametrize("moved", ["lo", "hi"])
def test_committed_stimulus_is_current(tmp_path, moved, sequence):
    select.write_stimulus(tmp_path / "stimulus.inc", moved, sequence)
    name = select.stimulus_name(moved, sequence)
    assert (tmp_path / "stimulus.inc").read_text() == (ROOT / "benches" / name).read_text()


@pytest.mark.parametrize("sequence", select.SEQUENCES)
@pytest.mark.parametrize("moved", ["lo", "hi"])
@pytest.mark.parametrize("side, word", [(-1, "below"), (+1, "above")])
def test_decks_run_to_the_end_on_their_side(moved, side, word, sequence):
    deck = f"benches/select_{moved}_{word}.sp" if sequence == "walk" else f"benches/select_{moved}_{sequence}_{word}.sp"
    text = (ROOT / deck).read_text()
    stop = float(re.search(r"^tran \S+ (\S+)n", text, re.M).group(1)) * 1e-9
    assert stop >= select.stop_time(moved, sequence)
    assert int(re.search(r"^\.param side=([-+]?\d+)", text, re.M).group(1)) == side
    assert select.stimulus_name(moved, sequence) in text
    with open(ROOT / "signoff/tetrel_window.toml", "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    post = next(bench["post"] for bench in benches if bench.get("deck") == deck)
    assert int(re.search(r"--side ([-+]?\d+)", post).group(1)) == side
    assert re.search(r"--moved (\w+)", post).group(1) == moved
    found = re.search(r"--sequence (\w+)", post)
    assert (found.group(1) if found else "walk") == sequence


# ------------------------------------------------------------ settling

def test_settled_from_known_answer():
    assert select.settled_from([0.010, 0.004, 0.0009, 0.0002, 0.0], 0.0, 1e-3) == 3
    assert select.settled_from([0.0, 0.0, 0.0], 0.0, 1e-3) == 1
    assert select.settled_from([0.0, 0.002, 0.0], 0.0, 1e-3) == 3


# ------------------------------------------------------------ judging

def run_table(moved="lo", side=-1, tap_offsets=None, flips=None, vin_shift=0.0, sequence="walk"):
    """A run in which every output is right and every tap ideal, unless told.

    tap_offsets maps a decision index to (TH_HI, TH_LO) offsets in volts at
    its edge, and flips lists (decision index, channel) whose output is
    inverted at its strobe.
    """
    tap_offsets, flips = tap_offsets or {}, set(flips or [])
    rows = select.decisions(moved, side, sequence)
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


def change_decisions(moved, watched, sequence="walk", phase=None, skip=0):
    """Decision indices after one judged change of a sequence, by watched channel and phase."""
    rows, plan = select.decisions(moved, -1, sequence), select.segments(moved, sequence)
    numbers = [number for number, segment in enumerate(plan)
               if segment["judged"] and segment["watched"] == watched and phase in (None, segment["phase"])]
    return [index for index, row in enumerate(rows) if row["segment"] == numbers[skip]]


def first_change(moved, watched):
    """Decision index of the first decision after the first judged change of a sequence."""
    return change_decisions(moved, watched)[0]


def test_clean_run_has_no_wrong_decision():
    for sequence in select.SEQUENCES:
        figures, notes = select.judge(run_table(sequence=sequence), VDD, "lo", -1, sequence)
        assert figures["wrong_unmoved"] == figures["wrong_moved"] == 0
        assert figures["wrong_in_progress_unmoved"] == figures["wrong_in_progress_moved"] == 0
        assert figures["valid_unmoved"] == figures["valid_moved"] == 1
        assert all(figures[f"valid_moved_{phase}"] == 1 for phase in select.PHASES)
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


def test_valid_per_phase_in_both_orders():
    early = change_decisions("hi", "lo", "jumps", "falling_edge")[0]
    late = change_decisions("hi", "lo", "jumps", "before_edge")[0]
    for first, second in (("before_edge", "falling_edge"), ("falling_edge", "before_edge")):
        starts = {"before_edge": late, "falling_edge": early}
        flips = [(starts[first], "lo"), (starts[second], "lo"), (starts[second] + 1, "lo")]
        figures, _ = select.judge(run_table("hi", flips=flips, sequence="jumps"), VDD, "hi", -1, "jumps")
        assert figures[f"valid_unmoved_{first}"] == 2
        assert figures[f"valid_unmoved_{second}"] == 3
        assert figures["valid_unmoved"] == 3
        assert figures["valid_unmoved_after_edge"] == figures["valid_unmoved_in_decision"] == 1


def test_decision_in_progress_is_judged_apart():
    for phase in ("in_decision", "after_edge"):
        before = change_decisions("lo", "hi", "jumps", phase)[0] - 1
        figures, notes = select.judge(run_table(flips=[(before, "hi")], sequence="jumps"), VDD, "lo", -1, "jumps")
        assert figures["wrong_in_progress_unmoved"] == 1
        assert figures["wrong_unmoved"] == 0
        assert figures["valid_unmoved"] == 1
        assert "in progress" in notes[0]
    # a change that lands after the decision has been made leaves it alone
    before = change_decisions("lo", "hi", "jumps", "falling_edge")[0] - 1
    figures, _ = select.judge(run_table(flips=[(before, "hi")], sequence="jumps"), VDD, "lo", -1, "jumps")
    assert figures["wrong_in_progress_unmoved"] == 0
    assert figures["wrong_unmoved"] == 1


def test_settle_worst_in_both_orders():
    first = first_change("lo", "hi")
    second = change_decisions("lo", "hi", skip=1)[0]
    for small, large in ((first, second), (second, first)):
        offsets = {small: (-0.0008, 0.0), large: (-0.010, 0.0)}
        figures, _ = select.judge(run_table(tap_offsets=offsets), VDD, "lo", -1)
        assert figures["settle_unmoved"] == 2
        assert figures["settle_moved"] == 1
        assert figures["excursion_unmoved_mv"] == pytest.approx(10.0)


def test_excursion_takes_the_second_decision_after_a_late_change():
    indices = change_decisions("lo", "hi", "jumps", "before_edge")
    offsets = {indices[0]: (-0.002, 0.0), indices[1]: (-0.012, 0.0)}
    figures, _ = select.judge(run_table(tap_offsets=offsets, sequence="jumps"), VDD, "lo", -1, "jumps")
    assert figures["excursion_unmoved_mv"] == pytest.approx(12.0)
    assert figures["settle_unmoved"] == 3


def test_moved_tap_settling_counts_separately():
    start = first_change("hi", "hi")
    figures, _ = select.judge(run_table("hi", tap_offsets={start: (0.004, 0.0)}), VDD, "hi", -1)
    assert figures["settle_moved"] == 2
    assert figures["settle_unmoved"] == 1


def test_tap_error_at_segment_end_near_and_far():
    indices = change_decisions("lo", "lo")
    for near, far in ((-0.0007, 0.0025), (0.0025, -0.0007)):
        figures, _ = select.judge(run_table(tap_offsets={index: (far, near) for index in indices}), VDD, "lo", -1)
        assert figures["tap_error_mv"] == pytest.approx(abs(near) * 1e3)
        assert figures["tap_error_far_mv"] == pytest.approx(abs(far) * 1e3)


def test_tap_mean_error_over_the_last_period():
    indices = change_decisions("hi", "hi")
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
    indices = change_decisions("lo", "hi")
    offsets = {index: (0.002, 0.0) for index in indices[:-1]}
    with pytest.raises(MeasureError):
        select.judge(run_table(tap_offsets=offsets), VDD, "lo", -1)


def test_wrong_side_fails():
    with pytest.raises(MeasureError):
        select.judge(run_table(side=+1), VDD, "lo", -1)
    with pytest.raises(MeasureError):
        select.judge(run_table("hi"), VDD, "lo", -1)
    with pytest.raises(MeasureError):
        select.judge(run_table(sequence="jumps"), VDD, "lo", -1, "walk")


def test_missing_column_fails(tmp_path):
    path = tmp_path / "select.dat"
    path.write_text("time clk hi lo thh vin\n0 0 0 0 0 0\n1e-9 0 0 0 0 0\n")
    assert select.main(["--data", str(path), "--vdd", "1.2", "--moved", "lo", "--side", "-1"]) == 1


def test_missing_side_or_channel_fails(tmp_path):
    path = tmp_path / "select.dat"
    path.write_text("time clk hi lo thh thl vin\n0 0 0 0 0 0 0\n1e-9 0 0 0 0 0 0\n")
    assert select.main(["--data", str(path), "--vdd", "1.2", "--moved", "lo"]) == 1
    assert select.main(["--data", str(path), "--vdd", "1.2", "--side", "-1"]) == 1
