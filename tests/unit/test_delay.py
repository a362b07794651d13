# ----------------------------------------------------------------------------
# test_delay.py   decision delay measurement
# ----------------------------------------------------------------------------

import pytest

from twbench import delay
from twbench.waves import MeasureError

SUPPLY = 1.2


def table_with(delays, wrong=()):
    """A 50 ps grid with the bench clock; each output flips at its judged edge after the given delay."""
    times = [index * 50e-12 for index in range(int(delay.edge(max(case[2] for case in delay.CASES) + 1) / 50e-12))]

    def clock(time):
        phase = (time - delay.FIRST_EDGE) % delay.PERIOD
        return SUPPLY if time >= delay.FIRST_EDGE and phase < delay.PERIOD / 2 else 0.0

    def output(name, time):
        # the first case of an output sets its level up to the second case's edge
        cases = [case for case in delay.CASES if case[1] == name]
        level = 1 - cases[0][3]
        for case_name, _, index, wanted in cases:
            after = wanted if case_name not in wrong else 1 - wanted
            if time >= delay.edge(index) + delays.get(case_name, 1e-9):
                level = after
            elif time >= delay.edge(index) - 10e-9:
                level = 1 - wanted
        return SUPPLY * level

    table = {"time": times, "clk": [clock(time) for time in times]}
    for name in ("out_hi", "out_lo"):
        table[name] = [output(name, time) for time in times]
    return table


def test_known_delays_both_orders():
    one = table_with({"hi_ground": 1.5e-9, "lo_supply": 3.0e-9})
    assert delay.delay(one, "out_hi", 4, 0, SUPPLY) == pytest.approx(1.5e-9, abs=0.11e-9)
    assert delay.delay(one, "out_lo", 9, 0, SUPPLY) == pytest.approx(3.0e-9, abs=0.11e-9)
    other = table_with({"hi_ground": 3.0e-9, "lo_supply": 1.5e-9})
    assert delay.delay(other, "out_hi", 4, 0, SUPPLY) == pytest.approx(3.0e-9, abs=0.11e-9)
    assert delay.delay(other, "out_lo", 9, 0, SUPPLY) == pytest.approx(1.5e-9, abs=0.11e-9)


def test_wrong_decision_costs_a_period():
    table = table_with({}, wrong=("hi_supply",))
    assert delay.delay(table, "out_hi", 9, 1, SUPPLY) == delay.PERIOD


def test_output_already_at_new_level_fails():
    table = table_with({})
    with pytest.raises(MeasureError):
        delay.delay(table, "out_hi", 9, 0, SUPPLY)


def test_missing_clock_edge_fails():
    table = table_with({})
    table["clk"] = [0.0] * len(table["time"])
    with pytest.raises(MeasureError):
        delay.delay(table, "out_hi", 4, 0, SUPPLY)


def test_main_reports_worst(tmp_path, capsys):
    table = table_with({"hi_ground": 1.2e-9, "lo_ground": 2.4e-9, "hi_supply": 0.8e-9, "lo_supply": 1.0e-9})
    path = tmp_path / "delay.dat"
    names = ["time", "clk", "out_hi", "out_lo"]
    rows = [" ".join(names)] + [" ".join(f"{table[name][row]:.6e}" for name in names) for row in range(len(table["time"]))]
    path.write_text("\n".join(rows) + "\n")
    assert delay.main(["--data", str(path), "--vdd", str(SUPPLY)]) == 0
    out = capsys.readouterr().out
    worst = float(out.split("delay_ns = ")[1])
    assert worst == pytest.approx(2.4, abs=0.11)


def test_garbled_data_fails(tmp_path):
    path = tmp_path / "delay.dat"
    path.write_text("time clk out_hi\n0 0 x\n")
    assert delay.main(["--data", str(path), "--vdd", "1.2"]) == 1
