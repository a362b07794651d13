# ----------------------------------------------------------------------------
# test_top.py   whole-circuit expectations and supply current
# ----------------------------------------------------------------------------

from pathlib import Path

import pytest

from twbench import top
from twbench.waves import MeasureError

ROOT = Path(__file__).resolve().parents[2]


def test_debounce_sets_on_eighth_lo():
    state = (0, 0)
    for step in range(7):
        state = top.debounce(state, 0, 1)
        assert state[0] == 0
    assert top.debounce(state, 0, 1) == (1, 0)


def test_hi_inside_count_restarts_it():
    state = (0, 0)
    for _ in range(5):
        state = top.debounce(state, 0, 1)
    state = top.debounce(state, 1, 0)
    assert state == (0, 0)
    state = top.debounce(state, 1, 1)
    assert state == (0, 0)


def test_window_clears_only_when_set():
    assert top.debounce((0, 3), 0, 0) == (0, 0)
    state = (1, 0)
    for _ in range(8):
        state = top.debounce(state, 0, 0)
    assert state == (0, 0)


def test_expected_los_never_falls_while_dark():
    rows = top.expected(1.2)
    steps = top.decisions(1.2)
    first_light = next(index for index, step in enumerate(steps) if step["vin"] > step["th_lo"])
    assert all(los == 1 for _, _, los in rows[:first_light + 7])
    assert rows[first_light + 7][2] == 0


def test_expected_outputs_follow_the_stimulus():
    for step, (hi, lo, _) in zip(top.decisions(1.08), top.expected(1.08)):
        if hi is not None and not step["pd"]:
            assert hi == int(step["vin"] > step["th_hi"])
            assert lo == int(step["vin"] < step["th_lo"])


def test_overload_at_highest_reference():
    last = top.decisions(1.08)[-1]
    assert last["vref"] == pytest.approx(1.03)
    assert last["th_hi"] == pytest.approx(1.03)
    assert top.expected(1.08)[-1][0] == 1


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


def dark_table(right_from, settled_from=1):
    """HI low throughout, LO high from one decision after the release and the gates settled from another.

    Decision number 1 is the first after the release. A gate moves until
    just before the edge of its first settled decision.
    """
    steps = top.decisions(1.2)
    release = top.release_index(steps)
    times, lo, gate = [], [], []
    for index in range(len(steps)):
        number = index - release + 1
        for when in (top.edge(index) - 1e-9, top.edge(index), top.edge(index) + top.STROBE + 1e-9):
            times.append(when)
            lo.append(1.2 if number >= right_from else 0.0)
            gate.append(0.69 if number >= settled_from else 1.2)
    return {"time": times, "hi": [0.0] * len(times), "lo": lo, "ibnh": gate, "ibnl": list(gate)}


@pytest.mark.parametrize("right_from", [1, 4, 10])
def test_wakeup_counts_decisions_after_release(right_from):
    assert top.wakeup_outputs(dark_table(right_from), 1.2) == right_from


def test_wakeup_never_right_fails():
    with pytest.raises(MeasureError):
        top.wakeup_outputs(dark_table(99), 1.2)


def test_first_counted_matches_debounce():
    text = (ROOT / "rtl/tw_debounce.sv").read_text()
    skip = int(text.split("SETTLE_SKIP")[1].split("=")[1].split(";")[0])
    assert top.FIRST_COUNTED == 2 + skip


@pytest.mark.parametrize("settled_from", [1, 3, 9])
def test_wakeup_bias_counts_settled_gates(settled_from):
    assert top.wakeup_bias(dark_table(1, settled_from), 1.2) == settled_from


def test_wakeup_bias_still_moving_fails():
    release, first_light = top.dark_stretch(1.2)
    with pytest.raises(MeasureError):
        top.wakeup_bias(dark_table(1, first_light - release + 1), 1.2)


def test_wakeup_bias_gate_stuck_at_supply_fails():
    with pytest.raises(MeasureError):
        top.wakeup_bias(dark_table(1, 99), 1.2)
