# ----------------------------------------------------------------------------
# test_staircase.py   staircase stimulus and decision count
# ----------------------------------------------------------------------------

import re
from pathlib import Path

import pytest

from twbench import staircase
from twbench.waves import MeasureError

ROOT = Path(__file__).resolve().parents[2]


def synthetic(tmp_path, bits, supply=1.2, clock_shift=0.0):
    """A wrdata table whose output holds each bit from its edge plus 2 ns to the next."""
    rows = []
    steps = staircase.sequence()
    for index in range(len(steps)):
        start = staircase.edge(index)
        bit = bits[index - staircase.LEAD] if index >= staircase.LEAD else 0
        for offset, clock in ((-1e-9, 0), (clock_shift - 50e-12, 0), (clock_shift + 50e-12, supply), (2e-9, supply),
                              (2.1e-9, supply), (12e-9, 0)):
            rows.append((start + offset, clock, bit * supply if offset >= 2e-9 else None))
    rows.sort()
    last = 0.0
    lines = ["time clk out inp inn d1 d2"]
    for time, clock, out in rows:
        last = last if out is None else out
        lines.append(f"{time:.6e} {clock} {last} 0.1 0.1 0.1 0.1")
    lines.append(f"{staircase.stop_time():.6e} 0 {last} 0.1 0.1 0.1 0.1")
    path = tmp_path / "staircase.dat"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_expected_decisions_from_pairs():
    wanted = staircase.expected(1.2)
    assert len(wanted) == 48
    assert wanted[:6] == [1, 1, 1, 0, 0, 0]
    assert wanted[6:12] == [0, 0, 0, 1, 1, 1]
    assert wanted[-6:] == [1, 1, 1, 0, 0, 0]


def test_near_supply_pair_follows_vdd():
    assert staircase.volts("vdd-0.005", 1.08) == pytest.approx(1.075)


def test_right_decisions_count_zero(tmp_path, capsys):
    path = synthetic(tmp_path, staircase.expected(1.2))
    assert staircase.main(["--data", str(path), "--vdd", "1.2"]) == 0
    assert "errors = 0" in capsys.readouterr().out


def test_inverted_output_counts_every_decision(tmp_path, capsys):
    path = synthetic(tmp_path, [1 - bit for bit in staircase.expected(1.2)])
    assert staircase.main(["--data", str(path), "--vdd", "1.2"]) == 0
    assert "errors = 48" in capsys.readouterr().out


def test_two_wrong_decisions(tmp_path, capsys):
    bits = staircase.expected(1.2)
    bits[5], bits[40] = 1 - bits[5], 1 - bits[40]
    assert staircase.main(["--data", str(synthetic(tmp_path, bits)), "--vdd", "1.2"]) == 0
    assert "errors = 2" in capsys.readouterr().out


def test_shifted_clock_fails(tmp_path):
    path = synthetic(tmp_path, staircase.expected(1.2), clock_shift=1.5e-9)
    assert staircase.main(["--data", str(path), "--vdd", "1.2"]) == 1


def test_missing_data_fails(tmp_path):
    assert staircase.main(["--data", str(tmp_path / "none.dat"), "--vdd", "1.2"]) == 1


def test_missing_supply_fails(tmp_path):
    path = synthetic(tmp_path, staircase.expected(1.2))
    assert staircase.main(["--data", str(path)]) == 1


def test_committed_stimulus_is_current(tmp_path):
    staircase.write_stimulus(tmp_path / "stimulus.inc")
    assert (tmp_path / "stimulus.inc").read_text() == (ROOT / "benches/staircase_stimulus.inc").read_text()


def test_deck_runs_to_the_last_strobe():
    deck = (ROOT / "benches/staircase.sp").read_text()
    stop = float(re.search(r"(?m)^tran \S+ (\d+)n", deck)[1]) * 1e-9
    assert stop >= staircase.edge(len(staircase.sequence()) - 1) + staircase.STROBE


def test_kick_finds_step():
    start = staircase.edge(staircase.LEAD + 3)
    times = [0.0, start, start + 0.5e-9, start + 1e-9, staircase.stop_time()]
    table = {"time": times, "up": [0.1, 0.1, 0.35, 0.1, 0.1], "down": [0.1, 0.1, -0.15, 0.1, 0.1]}
    assert staircase.kick(table, "up") == pytest.approx(0.25)
    assert staircase.kick(table, "down") == pytest.approx(0.25)


def test_mismatched_count_fails():
    with pytest.raises(MeasureError):
        staircase.errors([1, 0], [1])
