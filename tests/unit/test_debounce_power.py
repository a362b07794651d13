# ----------------------------------------------------------------------------
# test_debounce_power.py   routed debounce typed as SPICE, and its currents
# ----------------------------------------------------------------------------

import pytest

from twbench import debounce_power as power
from twbench.waves import MeasureError

# ------------------------------------------------------------ a small library
LIBRARY_SPICE = """* two cells
.subckt sg13g2_inv_1 Y A VDD VSS
XP1 Y A VDD VDD sg13_lv_pmos w=1u l=130n
.ends
.subckt sg13g2_dfrbpq_1 Q CLK D
+ RESET_B VDD VSS
XP1 Q CLK D VDD sg13_lv_pmos w=1u l=130n
.ends
.subckt sg13g2_tiehi L_HI VDD VSS
.ends
"""

LIBRARY_VERILOG = """
module sg13g2_inv_1 (Y, A);
\toutput Y;
\tinput A;
endmodule

module sg13g2_dfrbpq_1 (Q, CLK, D, RESET_B);
\toutput Q;
\tinput CLK, D, RESET_B;
endmodule

module sg13g2_tiehi (L_HI);
\toutput L_HI;
endmodule
"""

PORTS = """module tw_debounce (clk, hi, lo, los, pd, sel_hi, sel_lo);
 input clk;
 input hi;
 input lo;
 output los;
 input pd;
 input [2:0] sel_hi;
 input [2:0] sel_lo;
"""

BODY = """
 wire _000_;
 wire \\count[0] ;
 // a comment
 sg13g2_inv_1 _001_ (.Y(_000_),
    .A(sel_hi[2]));
 sg13g2_dfrbpq_1 \\count[0]$_DFF_PP0_  (.RESET_B(pd),
    .D(_000_),
    .Q(\\count[0] ),
    .CLK(clk));
 sg13g2_inv_1 out (.Y(los), .A(\\count[0] ));
 sg13g2_inv_1 spare1 (.Y(), .A(hi));
 sg13g2_inv_1 spare2 (.Y(), .A(lo));
 sg13g2_inv_1 spare3 (.Y(), .A(sel_hi[1]));
 sg13g2_inv_1 spare4 (.Y(), .A(sel_hi[0]));
 sg13g2_inv_1 spare5 (.Y(), .A(sel_lo[2]));
 sg13g2_inv_1 spare6 (.Y(), .A(sel_lo[1]));
 sg13g2_inv_1 spare7 (.Y(), .A(sel_lo[0]));
endmodule
"""

SPEF = """*SPEF "ieee 1481-1999"
*C_UNIT 1 PF
*R_UNIT 1 OHM

*NAME_MAP
*1 _000_
*2 count\\[0\\]
*3 clk

*PORTS
clk I

*D_NET *1 0.002
*CONN
*END

*D_NET *2 0.0005
*END

*D_NET *3 0.01
*END

*D_NET los 0.003
*END
"""


def typed(verilog=PORTS + BODY, spef=SPEF):
    return power.spice_netlist(power.read_verilog(verilog), power.read_spef(spef),
                               power.cell_pins(LIBRARY_SPICE), power.cell_outputs(LIBRARY_VERILOG))


def lines_of(text):
    return {line.split()[0]: line.split()[1:] for line in text.splitlines() if line.strip()}


# ------------------------------------------------------------ Verilog to SPICE
def test_kit_pin_order_and_outputs_are_read():
    assert power.cell_pins(LIBRARY_SPICE)["sg13g2_dfrbpq_1"] == ["Q", "CLK", "D", "RESET_B", "VDD", "VSS"]
    assert power.cell_outputs(LIBRARY_VERILOG) == {"sg13g2_inv_1": {"Y"}, "sg13g2_dfrbpq_1": {"Q"},
                                                   "sg13g2_tiehi": {"L_HI"}}


def test_instances_follow_the_kit_pin_order():
    text, _ = typed()
    lines = lines_of(text)
    assert lines["X_001_"] == ["n__000_", "n_sel_hi_2_", "VDD", "VSS", "sg13g2_inv_1"]
    assert lines["Xcount_0___DFF_PP0_"] == ["n_count_0_", "n_clk", "n__000_", "n_pd", "VDD", "VSS",
                                            "sg13g2_dfrbpq_1"]
    assert lines["Xout"] == ["n_los", "n_count_0_", "VDD", "VSS", "sg13g2_inv_1"]


def test_subcircuit_pins_follow_the_cosim_order():
    text, _ = typed()
    assert text.splitlines()[0] == (".subckt tw_debounce_routed n_clk n_pd n_sel_hi_2_ n_sel_hi_1_ n_sel_hi_0_ "
                                    "n_sel_lo_2_ n_sel_lo_1_ n_sel_lo_0_ n_hi n_lo n_los VDD VSS")
    assert text.rstrip().endswith(".ends tw_debounce_routed")


def test_open_outputs_get_a_node_of_their_own():
    text, _ = typed()
    lines = lines_of(text)
    assert lines["Xspare1"][0] != lines["Xspare2"][0]
    assert lines["Xspare1"][0].startswith("n_spare1")


def test_capacitance_per_net_in_farads():
    text, total = typed()
    caps = {words[1]: float(words[3]) for words in map(str.split, text.splitlines()) if words[0].startswith("C")}
    assert caps == pytest.approx({"n__000_": 2e-15, "n_count_0_": 0.5e-15, "n_clk": 10e-15, "n_los": 3e-15})
    assert total == pytest.approx(15.5e-15)
    assert all(words[2] == "VSS" for words in map(str.split, text.splitlines()) if words[0].startswith("C"))


def test_spef_units_scale_the_values():
    assert power.read_spef(SPEF.replace("1 PF", "1 FF"))["count[0]"] == pytest.approx(0.5e-18)
    assert power.read_spef(SPEF)["count[0]"] == pytest.approx(0.5e-15)


def test_assignments_and_constants_merge_nets():
    verilog = PORTS + " wire spare;\n assign spare = _000_;\n" + BODY.replace(".A(sel_lo[0])", ".A(1'b1)") \
        .replace(" sg13g2_inv_1 spare1 (.Y(), .A(hi));", " sg13g2_inv_1 spare1 (.Y(), .A(hi));\n"
                 " sg13g2_inv_1 extra (.Y(), .A(sel_lo[0]));\n sg13g2_inv_1 use (.Y(), .A(spare));")
    lines = lines_of(typed(verilog)[0])
    assert lines["Xspare7"][1] == "VDD"
    assert lines["Xuse"][1] == "n__000_"


@pytest.mark.parametrize("change", [
    (".A(sel_hi[2])", ".A(missing)"),                    # undeclared net
    ("sg13g2_inv_1 out", "sg13g2_nand9_1 out"),          # cell the kit does not have
    (".A(\\count[0] ));", "));"),                         # input left open
    ("(.Y(los), .A(\\count[0] ))", "(los, \\count[0] )"),  # connection by position
    (".RESET_B(pd)", ".RESET_B(pd), .SET_B(pd)"),        # pin the cell does not have
    (".D(_000_)", ".D({_000_, clk})"),                   # concatenation
    ("endmodule", ""),                                   # no end
    ("output los;", "output los;\n output spare;"),      # extra port
    ("sg13g2_inv_1 spare2", "sg13g2_inv_1 spare1"),      # one name twice
])
def test_garbled_netlist_fails(change):
    with pytest.raises(MeasureError):
        typed(PORTS.replace(*change) + BODY.replace(*change))


@pytest.mark.parametrize("spef", [
    SPEF.replace("*C_UNIT 1 PF\n", ""),
    SPEF.replace("*D_NET *3 0.01", "*D_NET *9 0.01"),
    SPEF.replace("*D_NET *3 0.01", "*D_NET *3 ten"),
    SPEF.replace("*D_NET *3 0.01", "*D_NET *3 -0.01"),
    SPEF.replace("*D_NET los 0.003", "*D_NET stray 0.003"),
    SPEF.replace("*D_NET *3 0.01", "*D_NET *1 0.01"),
    SPEF.replace("*3 clk", "*3 clk extra"),
    "*C_UNIT 1 PF\n",
])
def test_garbled_spef_fails(spef):
    with pytest.raises(MeasureError):
        typed(spef=spef)


def test_two_nets_on_one_node_fail():
    verilog = PORTS + " wire \\a.b ;\n wire a_b;\n" + BODY.replace(
        " sg13g2_inv_1 spare1 (.Y(), .A(hi));",
        " sg13g2_inv_1 spare1 (.Y(\\a.b ), .A(hi));\n sg13g2_inv_1 other (.Y(a_b), .A(hi));")
    with pytest.raises(MeasureError):
        typed(verilog)


# ------------------------------------------------------------ record
def test_dark_after_release_keeps_los():
    assert power.expected_los((power.Stretch("dark", "L" * 30, True),)) == [1] * 30


def test_pd_set_los_clears_after_eight_counted_decisions():
    after = power.expected_los((power.Stretch("window", "W" * 25, True),))
    first = power.FIRST_COUNTED + power.RUN_LENGTH - 1
    assert after[:first - 1] == [1] * (first - 1)
    assert after[first - 1:] == [0] * (25 - first + 1)


def test_above_hi_restarts_the_count_of_the_input():
    record = (power.Stretch("a", "W" * 20 + "L" * 7 + "H" + "L" * 8, True),)
    after = power.expected_los(record)
    assert after[26] == 0 and after[34] == 0 and after[35] == 1


def test_checks_see_each_decision_two_periods_late():
    record = (power.Stretch("window", "W" * 25, True),)
    found = power.checks(record)
    first = power.FIRST_COUNTED + power.RUN_LENGTH - 1
    index = power.decision_edge(first) + power.LATENCY + 1
    assert found[index - 1] == (pytest.approx(power.edge(index) - power.READ), 0)
    assert found[index - 2][1] == 1
    assert [value for _, value in found[:index - 1]] == [1] * (index - 1)


@pytest.mark.parametrize("record", [power.RECORD, power.DARK_RECORD])
def test_steady_stretches_measure_quiet_decisions(record):
    # The falling edges inside a steady window take decisions equal to the
    # LATENCY before them, and process decisions that leave the debounce's
    # state as the one before them left it.
    text = power.letters(record)
    state, states = (1, 0, 1), []
    for number, letter in enumerate(text, start=1):
        if number >= power.FIRST_COUNTED:
            state = power.debounce(state, *power.LEVELS[letter])
        states.append(state)
    first = 1
    for stretch in record:
        stop = first + len(stretch.decisions)
        if stretch.steady:
            measured = stop - power.STEADY
            taken = range(measured - power.LATENCY - 1, stop - 1)
            processed = range(measured - power.LATENCY - 2, stop - power.LATENCY - 1)
            assert len({text[index] for index in taken}) == 1
            assert len({states[index] for index in processed}) == 1
        first = stop


def test_windows_are_whole_periods_in_order():
    found = power.windows(power.RECORD)
    assert [name for name, _, _ in found] == ["pd_running", "dark", "window", "fade"]
    for name, start, stop in found:
        periods = (stop - start) / power.PERIOD
        assert periods == pytest.approx(round(periods)) and round(periods) >= 2
    assert found[0][2] < power.edge(power.PD_EDGES - 1) + power.RELEASE
    assert found[-1][2] == pytest.approx(power.stop_time(power.RECORD))


def test_short_steady_stretch_fails():
    with pytest.raises(MeasureError):
        power.windows((power.Stretch("dark", "L" * (power.STEADY - 1), True),))


def test_unknown_decision_fails():
    with pytest.raises(MeasureError):
        power.expected_los((power.Stretch("dark", "LX", True),))


def test_sources_move_after_their_edge():
    record = (power.Stretch("dark", "WL", True),)
    wave = power.sources(record, 1.2)
    release = power.edge(power.PD_EDGES - 1) + power.RELEASE
    assert wave["pd"] == [(0.0, 1.2), (release, 1.2), (release + power.RAMP, 0.0)]
    rise = power.edge(power.decision_edge(2)) + power.CHANGE
    assert wave["lo"] == [(0.0, 0.0), (rise, 0.0), (rise + power.RAMP, 1.2)]
    assert wave["hi"] == [(0.0, 0.0)]


# ------------------------------------------------------------ figures
def square_table(record, low, high):
    """Supply current alternating each half period on a 1 ns grid, LOS as the record gives it."""
    expected = power.checks(record)
    period = round(power.PERIOD * 1e9)
    times, supply, los = [], [], []
    for step in range(round(power.stop_time(record) * 1e9) + 2):
        when = step * 1e-9
        times.append(when)
        supply.append(-(high if step % period < period // 2 else low))
        later = [value for instant, value in expected if instant >= when - 1e-12]
        los.append(1.2 * (later[0] if later else expected[-1][1]))
    return {"time": times, "i(vvdd)": supply, "v(los)": los}


def test_currents_known_answer():
    found = power.currents(square_table(power.RECORD, 10e-6, 30e-6), power.RECORD)
    assert set(found) == {"pd_running", "dark", "window", "fade"}
    for value in found.values():
        assert value == pytest.approx(20e-6, rel=1e-6)


def test_currents_of_wrong_sign_fail():
    table = square_table(power.RECORD, 10e-6, 30e-6)
    table["i(vvdd)"] = [-value for value in table["i(vvdd)"]]
    with pytest.raises(MeasureError):
        power.currents(table, power.RECORD)


def test_los_as_recorded_passes_and_a_stuck_los_is_found():
    table = square_table(power.RECORD, 10e-6, 30e-6)
    assert power.wrong_los(table, power.RECORD, 1.2) == []
    table["v(los)"] = [1.2] * len(table["time"])
    wrong = power.wrong_los(table, power.RECORD, 1.2)
    assert wrong and all(read == 1 and expected == 0 for _, read, expected in wrong)


def test_los_between_levels_is_wrong():
    table = square_table(power.RECORD, 10e-6, 30e-6)
    table["v(los)"] = [0.6] * len(table["time"])
    assert len(power.wrong_los(table, power.RECORD, 1.2)) == len(power.checks(power.RECORD))


def test_short_run_fails():
    table = square_table(power.RECORD, 10e-6, 30e-6)
    keep = [index for index, when in enumerate(table["time"]) if when < 500e-9]
    short = {name: [values[index] for index in keep] for name, values in table.items()}
    with pytest.raises(MeasureError):
        power.currents(short, power.RECORD)
    with pytest.raises(MeasureError):
        power.wrong_los(short, power.RECORD, 1.2)


# ------------------------------------------------------------ printed figures
def fake_run(monkeypatch, found):
    context = type("Context", (), {"folder": "run", "header": "header.spice", "vdd": 1.2})
    monkeypatch.setattr(power, "Context", lambda: context)
    monkeypatch.setattr(power, "build_netlist", lambda folder: "routed.spice")
    monkeypatch.setattr(power, "run_record", found)


@pytest.mark.parametrize("dark, window", [(2e-6, 3e-6), (3e-6, 2e-6)])
def test_figures_in_microamperes_with_the_worst_steady_stretch(monkeypatch, capsys, dark, window):
    fake_run(monkeypatch, lambda *args: {"pd_running": 0.1e-6, "dark": dark, "window": window, "fade": 40e-6})
    assert power.main([]) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed == {"pd_running_ua": "0.1000", "dark_ua": f"{dark * 1e6:.4f}", "window_ua": f"{window * 1e6:.4f}",
                       "fade_ua": "40.0000", "steady_ua": "3.0000"}


def test_failed_run_prints_no_figure(monkeypatch, capsys):
    def failing(*args):
        raise MeasureError("LOS reads 0 at 469.0 ns where the record gives 1")

    fake_run(monkeypatch, failing)
    assert power.main([]) == 1
    printed = capsys.readouterr()
    assert printed.out == ""
    assert "LOS reads 0" in printed.err
