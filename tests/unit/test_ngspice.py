# ----------------------------------------------------------------------------
# test_ngspice.py   reading the output of one command-bench run
# ----------------------------------------------------------------------------

import pytest

from twbench.ngspice import Context, checked, evaluate, figures, records
from twbench.waves import MeasureError


def test_figures_read():
    text = "Circuit: x\nout                 =  1.199000e+00\nhi3 = 2e-3\n"
    assert figures(text, 0) == {"out": pytest.approx(1.199), "hi3": pytest.approx(2e-3)}


@pytest.mark.parametrize("text", [
    "Error: no such vector v(out)\nout = 1\n",
    "doAnalyses: TRAN:  Timestep too small\n",
    "Transient op finished successfully\nout = 1\n",
])
def test_failures_raise(text):
    with pytest.raises(MeasureError):
        figures(text, 0)


STEPPING = ("Note: Starting dynamic gmin stepping\n"
            "Warning: singular matrix:  check nodes a and b\n")


def test_singular_matrix_inside_completed_stepping_is_read():
    text = STEPPING + "Note: Dynamic gmin stepping completed\nout = 1.2\n"
    assert figures(text, 0) == {"out": pytest.approx(1.2)}


def test_singular_matrix_before_completed_stepping_is_read():
    text = ("Warning: singular matrix:  check nodes a and b\n\n" + STEPPING
            + "Note: Dynamic gmin stepping completed\nout = 1.2\n")
    assert figures(text, 0) == {"out": pytest.approx(1.2)}


@pytest.mark.parametrize("text", [
    STEPPING + "out = 1.2\n",
    STEPPING + "Warning: Dynamic gmin stepping failed\nout = 1.2\n",
    "Note: Dynamic gmin stepping completed\nWarning: singular matrix:  check nodes a and b\nout = 1.2\n",
    "Warning: singular matrix:  check nodes a and b\nout = 1.2\n",
    STEPPING + "doAnalyses: TRAN:  Timestep too small\nNote: Dynamic gmin stepping completed\nout = 1.2\n",
])
def test_singular_matrix_outside_completed_stepping_raises(text):
    with pytest.raises(MeasureError):
        figures(text, 0)


PAUSE = ("3 : condition met: stop  when time = 2.62e-08\n"
         "doAnalyses: pause requested\n\n")


@pytest.mark.parametrize("interruption", ["tran simulation interrupted\n", "simulation interrupted\n"])
def test_pause_at_a_stop_condition_is_read(interruption):
    assert figures(PAUSE + interruption + "out = 1.2\n", 0) == {"out": pytest.approx(1.2)}


def test_pause_of_a_two_digit_stop_condition_is_read():
    text = PAUSE.replace("3 :", "12:") + "simulation interrupted\nout = 1.2\n"
    assert figures(text, 0) == {"out": pytest.approx(1.2)}


@pytest.mark.parametrize("text", [
    "simulation interrupted\nout = 1.2\n",
    "doAnalyses: pause requested\n\nsimulation interrupted\nout = 1.2\n",
    PAUSE + "doAnalyses: TRAN:  Timestep too small\nsimulation interrupted\nout = 1.2\n",
    PAUSE + "simulation interrupted\nsimulation interrupted\nout = 1.2\n",
])
def test_interruption_without_its_stop_condition_raises(text):
    with pytest.raises(MeasureError):
        figures(text, 0)


WARM = ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
        "2 : condition met: stop  when time = 1e-10\n"
        "doAnalyses: Too many iterations without convergence\n\n"
        "tran simulation interrupted\n")


def test_operating_point_code_at_the_warm_up_pause_is_read():
    assert figures(WARM + PAUSE + "simulation interrupted\nout = 1.2\n", 0) == {"out": pytest.approx(1.2)}


@pytest.mark.parametrize("text", [
    WARM.replace("1e-10", "6.2e-09") + "out = 1.2\n",
    WARM + WARM.split("Note: Dynamic gmin stepping completed\n")[1] + "out = 1.2\n",
    "doAnalyses: Too many iterations without convergence\n\ntran simulation interrupted\nout = 1.2\n",
])
def test_too_many_iterations_elsewhere_raises(text):
    with pytest.raises(MeasureError):
        figures(text, 0)


def test_exit_code_raises():
    with pytest.raises(MeasureError):
        figures("out = 1\n", 1)


def test_parameter_formula():
    assert evaluate("vdd-0.0075", 1.08) == pytest.approx(1.0725)
    assert evaluate("0.5025", 1.2) == pytest.approx(0.5025)


def test_parameter_garbled():
    with pytest.raises(MeasureError):
        evaluate("__import__('os')", 1.2)


def test_context_needs_the_tool_environment():
    with pytest.raises(MeasureError):
        Context({"SIGNOFF_DIR": "/tmp"})


# ------------------------------------------------------------ records of one process


def test_records_read_in_order():
    text = ("Circuit: x\nNo. of Data Rows : 120\ntrial 0 -0.06 7.49959E-08\nhi_out_0 = 1.2\n"
            "trial 1 0.06 1.2\n")
    assert records(text, "trial", 3) == [[-0.06, pytest.approx(7.49959e-08)], [0.06, 1.2]]


def test_records_none_is_empty():
    assert records("Circuit: x\nout = 1\n", "trial", 3) == []


@pytest.mark.parametrize("line", [
    "trial 0 -0.06",
    "trial 0 -0.06 1.2 0.5",
    "trial 0 -0.06 high",
    "trial 0 nan 1.2",
    "trial 1 -0.06 1.2",
])
def test_records_unparsed_line_raises(line):
    with pytest.raises(MeasureError):
        records(line + "\n", "trial", 3)


def test_records_index_gap_raises():
    with pytest.raises(MeasureError):
        records("trial 0 -0.06 0\ntrial 2 0.06 1.2\n", "trial", 3)


def test_failure_between_trials_raises():
    text = ("trial 0 -0.06 0\ndoAnalyses: TRAN:  Timestep too small\n"
            "Error: no such vector v(out)\ntrial 1 0.06 1.2\n")
    with pytest.raises(MeasureError):
        checked(text, 0)


def test_recovered_steppings_of_many_trials_are_read():
    trial = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\ntrial {} 0.0 1.2\n"
    text = "".join(trial.format(index) for index in range(3))
    assert len(records(checked(text, 0), "trial", 3)) == 3
