# ----------------------------------------------------------------------------
# test_top.py   whole-circuit expectations and supply current
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from twbench import top
from twbench.waves import MeasureError

ROOT = Path(__file__).resolve().parents[2]


def test_debounce_sets_on_eighth_lo():
    state = (0, 0, 0)
    for step in range(7):
        state = top.debounce(state, 0, 1)
        assert state[0] == 0
    assert top.debounce(state, 0, 1) == (1, 0, 0)


def test_hi_inside_count_restarts_it():
    state = (0, 0, 0)
    for _ in range(5):
        state = top.debounce(state, 0, 1)
    state = top.debounce(state, 1, 0)
    assert state == (0, 0, 0)
    state = top.debounce(state, 1, 1)
    assert state == (0, 0, 0)


def test_window_clears_only_when_set():
    assert top.debounce((0, 3, 0), 0, 0) == (0, 0, 0)
    state = (1, 0, 0)
    for _ in range(8):
        state = top.debounce(state, 0, 0)
    assert state == (0, 0, 0)


def test_overload_clears_los_of_pd_only():
    by_input, by_pd = (1, 0, 0), top.RESET_STATE
    for _ in range(7):
        by_input, by_pd = top.debounce(by_input, 1, 0), top.debounce(by_pd, 1, 0)
    assert by_pd == (1, 7, 1)
    assert top.debounce(by_pd, 1, 1) == (0, 0, 0)
    assert top.debounce(by_input, 1, 0) == (1, 0, 0)
    assert top.debounce(by_pd, 0, 1) == (1, 0, 0)


def test_dark_hands_los_of_pd_to_the_input():
    state = top.debounce(top.RESET_STATE, 0, 1)
    assert state == (1, 0, 0)
    for _ in range(8):
        state = top.debounce(state, 1, 0)
    assert state == (1, 0, 0)


def test_expected_los_never_falls_while_dark():
    rows = top.expected(1.2)
    steps = top.decisions(1.2)
    first_light = next(index for index, step in enumerate(steps) if step["vin"] > step["th_lo"])
    assert all(los == 1 for _, _, los in rows[:first_light + 7 + top.LATENCY])
    assert rows[first_light + 7 + top.LATENCY][2] == 0


def test_expected_outputs_follow_the_stimulus():
    steps = top.decisions(1.08)
    judged = 0
    for index, (step, (hi, lo, _)) in enumerate(zip(steps, top.expected(1.08))):
        if step["pd"] or (index + 1 < len(steps) and steps[index + 1]["pd"]):
            continue
        if hi is not None:
            assert hi == int(step["vin"] > step["th_hi"])
            judged += 1
        if lo is not None:
            assert lo == int(step["vin"] < step["th_lo"])
            judged += 1
    assert judged >= 170


def test_overload_at_highest_reference():
    steps, rows = top.decisions(1.08), top.expected(1.08)
    last = steps[-1]
    assert last["vref"] == pytest.approx(1.03)
    assert last["th_hi"] == pytest.approx(1.03)
    assert rows[-1][0] == 1


def test_select_change_judges_the_channel_that_stays():
    steps = top.decisions(1.2)
    moves = {"hi": [], "lo": []}
    for index in range(1, len(steps)):
        step, before = steps[index], steps[index - 1]
        if step["pd"] or before["pd"]:
            continue
        moved = [name for name in ("hi", "lo") if step[f"sel_{name}"] != before[f"sel_{name}"]]
        if len(moved) == 1:
            moves[moved[0]].append(index)
    assert moves["hi"] and moves["lo"]
    for name, other in (("hi", "lo"), ("lo", "hi")):
        for index in moves[name]:
            assert [steps[index + offset][f"judged_{name}"] for offset in range(top.INVALID_MOVED + 1)] \
                == [False] * top.INVALID_MOVED + [True]
            assert [steps[index + offset][f"judged_{other}"] for offset in range(top.INVALID_UNMOVED + 1)] \
                == [False] * top.INVALID_UNMOVED + [True]


def test_ignored_decisions_leave_the_count(monkeypatch):
    # LOS clear, six counted below-LO decisions, a select change that the
    # decision in progress and SELECT_SKIP more are ignored for, then two
    # more below-LO decisions set LOS
    rows = [(3, 0.5, 1.0, 0, 0, 1), (30, 0.5, 1.0, 0, 0, 0), (7, ("lo", -0.005), 1.0, 0, 0, 0),
            (top.SELECT_SKIP + 4, ("lo", -0.005), 1.0, 0, 1, 0)]
    monkeypatch.setattr(top, "schedule", lambda: rows)
    steps, expected = top.decisions(1.2), top.expected(1.2)
    change = 40
    assert steps[change]["select_moved"] and not steps[change - 1]["select_moved"]
    levels = [los for _, _, los in expected]
    assert levels[change - 1] == 0
    first_set = change + top.SELECT_SKIP + 1 + top.LATENCY
    assert levels[first_set - 1] == 0 and levels[first_set] == 1


def test_ignored_window_follows_the_phase_of_the_change(monkeypatch):
    # a change 2 ns after an edge meets the decision before it in progress,
    # and one 0.3 ns before an edge comes after that decision's falling edge
    for phase, first in (("after_edge", 39), ("before_edge", 40)):
        rows = [(3, 0.5, 1.0, 0, 0, 1), (37, 0.5, 1.0, 0, 0, 0), (10, 0.5, 1.0, 0, 1, 0, phase)]
        monkeypatch.setattr(top, "schedule", lambda: rows)
        assert top.ignored(top.decisions(1.2)) == set(range(first, first + top.SELECT_SKIP + 1))


def test_selects_move_at_both_phases():
    symbolic = top.decisions_symbolic()
    steps = top.decisions(1.2)
    changes = [index for index, step in enumerate(steps) if index and step["select_moved"]
               and not step["pd"] and not steps[index - 1]["pd"]]
    assert {steps[index]["phase"] for index in changes} == set(top.SELECT_PHASES)
    late = [index for index in changes if steps[index]["phase"] == "before_edge"]
    assert late
    for index in late:
        when = top.select_change_time(index, "before_edge")
        assert top.edge(index) - 1e-9 < when < top.edge(index)
        for name in ("sel_hi", "sel_lo"):
            codes = symbolic[name]
            if codes[index] != codes[index - 1]:
                points = top.pwl_points(codes, (), symbolic["phase"])
                assert (pytest.approx(when), codes[index - 1]) in points


def test_other_channel_judged_only_after_the_invalid_decisions():
    steps = top.decisions(1.2)
    late = next(index for index, step in enumerate(steps) if step["select_moved"] and step["phase"] == "before_edge")
    assert steps[late]["sel_lo"] != steps[late - 1]["sel_lo"]
    assert [steps[late + offset]["judged_hi"] for offset in range(3)] == [False, False, True]


def test_released_above_hi_keeps_los_for_the_held_decisions():
    steps, rows = top.decisions(1.2), top.expected(1.2)
    name, release, end, hi, lo = top.stretches(1.2)[1]
    assert (name, hi, lo) == ("above_hi", 1, 0)
    assert all(rows[index][2] == 1 for index in range(release, end + 1))
    assert rows[release + top.VALID_AFTER_RELEASE - 1][:2] == (1, 0)
    assert rows[release + top.VALID_AFTER_RELEASE - 2][:2] == (None, None)


def test_stretches_after_each_release():
    found = top.stretches(1.2)
    assert [name for name, *_ in found] == ["dark", "above_hi", "below_lo"]
    steps = top.decisions(1.2)
    for name, release, end, hi, lo in found:
        assert end - release >= top.FIRST_COUNTED
        assert steps[release - 1]["pd"] and not steps[release]["pd"]
        assert end == len(steps) or not steps[end]["pd"] or end == release + top.FIRST_COUNTED


def test_deck_runs_to_the_last_decision():
    text = (ROOT / "benches/top.sp").read_text()
    stop = next(line.split()[2] for line in text.splitlines() if line.startswith("tran "))
    assert float(stop.rstrip("n")) * 1e-9 == pytest.approx(top.stop_time())


def test_select_skip_matches_debounce():
    text = (ROOT / "rtl/tw_debounce.sv").read_text()
    skip = int(text.split("SELECT_SKIP =")[1].split(";")[0])
    assert top.SELECT_SKIP == skip
    assert top.INVALID_MOVED <= skip
    assert top.INVALID_UNMOVED <= skip


def test_committed_stimulus_is_current(tmp_path):
    top.write_stimulus(tmp_path / "stimulus.inc")
    assert (tmp_path / "stimulus.inc").read_text() == (ROOT / "benches/top_stimulus.inc").read_text()


def test_supply_current_known_answer():
    table = {"time": [0.0, 1e-9, 2e-9, 3e-9], "ivdd": [-10e-6, -30e-6, -10e-6, -30e-6], "ivref": [-20e-6] * 4}
    assert top.supply_current(table, 0.0, 2e-9) == pytest.approx(40e-6)
    table["ivdd"] = [-30e-6, -10e-6, -30e-6, -10e-6]
    assert top.supply_current(table, 0.0, 2e-9) == pytest.approx(40e-6)
    assert top.supply_current(table, 0.5e-9, 1.5e-9) == pytest.approx(35e-6)


def test_current_window_outside_run_fails():
    table = {"time": [0.0, 1e-9], "ivdd": [0.0, 0.0], "ivref": [0.0, 0.0]}
    with pytest.raises(MeasureError):
        top.supply_current(table, 0.0, 2e-9)


def test_missing_los_column_fails(tmp_path):
    path = tmp_path / "top.dat"
    path.write_text("time clk hi lo ivdd ivref\n0 0 0 0 0 0\n1e-9 0 0 0 0 0\n")
    assert top.main(["--data", str(path), "--vdd", "1.2"]) == 1


# ------------------------------------------------------------ block currents

def block_table(hi=(40e-6, 60e-6), lo=(30e-6, 50e-6), string=(18e-6, 18e-6), reference=(2e-6, 2e-6),
                bias=(1e-6, 1e-6), debounce=(0.0, 0.0)):
    """Two samples a column, 1 ns apart, with the bench sources as the blocks' sum."""
    columns = {"idd_hi": hi, "idd_lo": lo, "idd_th": string, "iref_th": reference, "idd_bias": bias, "idd_deb": debounce}
    table = {"time": [0.0, 1e-9], **{name: list(values) for name, values in columns.items()}}
    table["ivref"] = [-value for value in reference]
    table["ivdd"] = [-(hi[i] + lo[i] + string[i] + bias[i] + debounce[i]) for i in range(2)]
    return table


def test_block_currents_known_answer():
    found, error = top.block_currents(block_table(), 0.0, 1e-9)
    assert found["idd_core_hi_ua"] == pytest.approx(50e-6)
    assert found["idd_core_lo_ua"] == pytest.approx(40e-6)
    assert found["idd_thresholds_ua"] == pytest.approx(18e-6)
    assert found["iref_thresholds_ua"] == pytest.approx(2e-6)
    assert found["idd_bias_ua"] == pytest.approx(1e-6)
    assert found["idd_debounce_ua"] == 0.0
    assert error == pytest.approx(0.0, abs=1e-15)


def test_block_currents_cores_in_both_orders():
    found, _ = top.block_currents(block_table(hi=(30e-6, 50e-6), lo=(40e-6, 60e-6)), 0.0, 1e-9)
    assert (found["idd_core_hi_ua"], found["idd_core_lo_ua"]) == pytest.approx((40e-6, 50e-6))


def test_block_currents_half_window():
    found, _ = top.block_currents(block_table(), 0.0, 0.5e-9)
    assert found["idd_core_hi_ua"] == pytest.approx(45e-6)


def test_block_with_its_sign_swapped_fails():
    table = block_table()
    table["idd_bias"] = [-value for value in table["idd_bias"]]
    with pytest.raises(MeasureError):
        top.block_currents(table, 0.0, 1e-9)


def test_block_missing_from_the_sum_fails():
    table = block_table()
    table["ivdd"] = [value - 0.02e-6 for value in table["ivdd"]]
    with pytest.raises(MeasureError):
        top.block_currents(table, 0.0, 1e-9)


def test_missing_block_column_fails(tmp_path, capsys):
    names = ["clk", "hi", "lo", "los", "ivdd", "ivref", "ibnh", "ibnl", "idd_hi", "idd_lo", "idd_th", "iref_th", "idd_bias"]
    path = tmp_path / "top.dat"
    path.write_text("time " + " ".join(names) + "\n" + "\n".join(f"{when:g} " + " ".join(["0"] * len(names))
                                                                for when in (0.0, 1e-9)) + "\n")
    assert top.main(["--data", str(path), "--vdd", "1.2"]) == 1
    assert "idd_deb" in capsys.readouterr().err


# ------------------------------------------------------------ body of tw_top in the bench

def test_committed_blocks_are_current(tmp_path):
    pins = top.write_blocks(ROOT / top.TOP_NETLIST, tmp_path / "blocks.inc")
    assert (tmp_path / "blocks.inc").read_text() == (ROOT / "benches/top_blocks.inc").read_text()
    assert pins[:2] == ["VDD", "VSS"]


def test_subcircuit_joins_continuations():
    text = "* x\n.subckt other A\nR1 A 0 1\n.ends\n.subckt tw_top A B\n+ C\nX1 A B\n+ C cell\n.ends tw_top\n"
    assert top.subcircuit(text, "tw_top") == (["A", "B", "C"], ["X1 A B C cell"])


def test_subcircuit_missing_or_open_fails():
    with pytest.raises(MeasureError):
        top.subcircuit(".subckt other A\n.ends\n", "tw_top")
    with pytest.raises(MeasureError):
        top.subcircuit(".subckt tw_top A\nR1 A 0 1\n", "tw_top")


def wake_table(rights, settles=(1, 1, 1)):
    """Outputs right from decision rights[n] after the n-th release, and the gates settled from settles[n].

    Decision number 1 is the first after the release. A gate moves until
    just before the edge of its first settled decision. Outside the
    stretches after the releases, the outputs are right and the gates
    settled.
    """
    steps = top.decisions(1.2)
    found = top.stretches(1.2)
    times, hi, lo, gate = [], [], [], []
    for index in range(len(steps)):
        right, settled, wanted = True, True, (0, 0)
        for position, (_, release, end, *outputs) in enumerate(found):
            if release <= index <= end:
                number = index - release + 1
                right, settled, wanted = number >= rights[position], number >= settles[position], outputs
        for when in (top.edge(index) - 1e-9, top.edge(index), top.edge(index) + top.STROBE + 1e-9):
            times.append(when)
            hi.append(1.2 * (wanted[0] if right else 1 - wanted[0]))
            lo.append(1.2 * (wanted[1] if right else 1 - wanted[1]))
            gate.append(0.69 if settled else 1.2)
    return {"time": times, "hi": hi, "lo": lo, "ibnh": gate, "ibnl": list(gate)}


@pytest.mark.parametrize("which", [0, 1, 2])
@pytest.mark.parametrize("right_from", [1, 4, 10])
def test_wakeup_counts_decisions_after_release(right_from, which):
    rights = [1, 1, 1]
    rights[which] = right_from
    stretch = top.stretches(1.2)[which]
    assert top.wakeup_outputs(wake_table(rights), 1.2, stretch) == right_from


def test_wakeup_never_right_fails():
    with pytest.raises(MeasureError):
        top.wakeup_outputs(wake_table((99, 1, 1)), 1.2, top.stretches(1.2)[0])


def test_wakeup_per_release():
    found = top.wakeups(wake_table((6, 3, 2), (1, 7, 4)), 1.2)
    assert found == [("dark", 6, 1), ("above_hi", 3, 7), ("below_lo", 2, 4)]


def test_worst_wakeup_in_both_orders():
    assert top.worst_wakeup([("dark", 6, 1), ("above_hi", 3, 7)]) == (6, 7, 7)
    assert top.worst_wakeup([("dark", 3, 7), ("above_hi", 6, 1)]) == (6, 7, 7)
    assert top.worst_wakeup([("dark", 2, 5), ("below_lo", 9, 4)]) == (9, 5, 9)
    with pytest.raises(MeasureError):
        top.worst_wakeup([])


def test_first_counted_matches_debounce():
    text = (ROOT / "rtl/tw_debounce.sv").read_text()
    skip = int(text.split("SETTLE_SKIP")[1].split("=")[1].split(";")[0])
    assert top.FIRST_COUNTED == 2 + skip - top.LATENCY


@pytest.mark.parametrize("settled_from", [1, 3, 9])
def test_wakeup_bias_counts_settled_gates(settled_from):
    assert top.wakeup_bias(wake_table((1, 1, 1), (settled_from, 1, 1)), 1.2, top.stretches(1.2)[0]) == settled_from


def test_wakeup_bias_still_moving_fails():
    stretch = top.stretches(1.2)[0]
    with pytest.raises(MeasureError):
        top.wakeup_bias(wake_table((1, 1, 1), (stretch[2] - stretch[1] + 1, 1, 1)), 1.2, stretch)


def test_wakeup_bias_gate_stuck_at_supply_fails():
    with pytest.raises(MeasureError):
        top.wakeup_bias(wake_table((1, 1, 1), (99, 1, 1)), 1.2, top.stretches(1.2)[0])


def test_deck_header_keeps_models_and_options(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.lib /kit/cornerMOSlv.lib mos_tt\n.include /kit/bondpad.lib\n"
                    ".option seed=1 reltol=1e-4\n.temp 27\n.param vdd=1.2\n.include cells.spice\n"
                    ".lib /kit/late.lib x\nXHI a b tw_core\n")
    header = top.deck_header(deck)
    assert header.splitlines() == [".lib /kit/cornerMOSlv.lib mos_tt", ".include /kit/bondpad.lib",
                                   ".option seed=1 reltol=1e-4", ".temp 27"]


def test_deck_header_without_models_fails(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text("* run at tt\n.temp 27\n.include cells.spice\n")
    with pytest.raises(MeasureError):
        top.deck_header(deck)
