# ----------------------------------------------------------------------------
# test_bias_spread.py   mismatch spread of the bias outputs
# ----------------------------------------------------------------------------

import statistics

import pytest

from twbench import bias_spread
from twbench.waves import MeasureError

CORNER = "ss_cold"


def log_text(high, low, unsigned, tail=""):
    """A run log as the bias bench prints it, with ngspice's own lines between."""
    return (
        "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
        "ibias_v = 0.494472\n"
        f"signed_error_hi_pct = {high}\n"
        f"signed_error_lo_pct = {low}\n"
        "error_hi_pct_4 = 0.9\n"
        f"error_pct = {unsigned}\n"
        "settle_hi           =  6.525388e-08\n"
        + tail
    )


def make_run(folder, samples, netlist="layout"):
    """A signoff sim folder; samples holds (hi, lo, unsigned) or raw log text."""
    spec = folder / "spec"
    (spec / "bias").mkdir(parents=True)
    (spec / "values.csv").write_text(f"row,where,value,unit,netlist\nbias_error,{CORNER},0.864757,%,{netlist}\n")
    for number, sample in enumerate(samples, start=1):
        run = spec / "bias" / f"{CORNER}_sample_{number}"
        run.mkdir()
        (run / "run.log").write_text(sample if isinstance(sample, str) else log_text(*sample))
    return folder


# ------------------------------------------------------------ known answers
def test_known_spread():
    figures = [
        {"signed_error_hi_pct": 1.0, "signed_error_lo_pct": -1.0, "error_pct": 1.5},
        {"signed_error_hi_pct": 3.0, "signed_error_lo_pct": -3.0, "error_pct": 3.5},
        {"signed_error_hi_pct": 5.0, "signed_error_lo_pct": -2.0, "error_pct": 5.5},
    ]
    result = bias_spread.spread(figures)
    assert result.samples == 3
    assert result.mean_hi == pytest.approx(3.0)
    assert result.sigma_hi == pytest.approx(2.0)
    assert result.mean_lo == pytest.approx(-2.0)
    assert result.sigma_lo == pytest.approx(1.0)
    assert result.sigma_difference == pytest.approx(statistics.stdev([2.0, 6.0, 7.0]))
    assert result.median == pytest.approx(3.5)
    assert result.worst == pytest.approx(5.5)
    assert result.over_limit == 2


def test_worst_in_both_orders():
    small = {"signed_error_hi_pct": 0.5, "signed_error_lo_pct": 0.2, "error_pct": 1.0}
    large = {"signed_error_hi_pct": -2.5, "signed_error_lo_pct": 0.3, "error_pct": 3.0}
    for order in ([small, large], [large, small]):
        result = bias_spread.spread(order)
        assert result.worst == 3.0
        assert result.over_limit == 1


def test_limit_itself_is_not_over():
    figures = [{"signed_error_hi_pct": 0.0, "signed_error_lo_pct": 0.0, "error_pct": value} for value in (2.0, 2.01)]
    assert bias_spread.spread(figures).over_limit == 1


def test_reads_a_corner(tmp_path):
    folder = make_run(tmp_path, [(-2.90345, -5.6088, 6.88389), (1.08641, -0.137533, 1.87686)])
    corner, figures = bias_spread.read_corner(str(folder), 2)
    assert corner == CORNER
    assert figures[0] == {"signed_error_hi_pct": -2.90345, "signed_error_lo_pct": -5.6088, "error_pct": 6.88389}
    assert figures[1]["signed_error_lo_pct"] == -0.137533


def test_error_after_the_figures_fails(tmp_path):
    tail = "Error: measure  settle_hi  when(WHEN) : out of interval\nwake_ns = \n"
    folder = make_run(tmp_path, [log_text(-2.9, -5.6, 6.9, tail), (1.0, 0.5, 1.9)])
    with pytest.raises(MeasureError):
        bias_spread.read_corner(str(folder), 2)


def test_main_prints_the_table(tmp_path, capsys):
    folder = make_run(tmp_path, [(1.0, -1.0, 1.5), (3.0, -3.0, 3.5)])
    assert bias_spread.main([str(folder), "--samples", "2"]) == 0
    last = capsys.readouterr().out.splitlines()[-1].split()
    assert last == [CORNER, "2", "+2.000", "1.414", "-2.000", "1.414", "2.828", "2.500", "3.500", "1"]


# ------------------------------------------------------------ bad input
@pytest.mark.parametrize("text", [
    log_text(1.0, "nan", 1.5),
    log_text(1.0, "", 1.5),
    log_text(1.0, "x1.2", 1.5),
    log_text(1.0, 0.5, -1.5),
    log_text(1.0, 0.5, 1.5).replace("error_pct", "error_total"),
    "Error: no such vector vmhi#branch\n" + log_text(1.0, 0.5, 1.5),
])
def test_garbled_run_fails(tmp_path, text):
    path = tmp_path / "run.log"
    path.write_text(text)
    with pytest.raises(MeasureError):
        bias_spread.read_figures(str(path))


def test_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        bias_spread.read_figures(str(tmp_path / "run.log"))


def test_missing_sample_fails(tmp_path):
    folder = make_run(tmp_path, [(1.0, 0.5, 1.5), (2.0, 0.5, 2.5)])
    with pytest.raises(MeasureError):
        bias_spread.read_corner(str(folder), 3)


def test_schematic_run_fails(tmp_path):
    folder = make_run(tmp_path, [(1.0, 0.5, 1.5), (2.0, 0.5, 2.5)], netlist="schematic")
    with pytest.raises(MeasureError):
        bias_spread.read_corner(str(folder), 2)


def test_missing_folder_fails(tmp_path, capsys):
    assert bias_spread.main([str(tmp_path / "absent"), "--samples", "300"]) == 1
    assert "bias_spread:" in capsys.readouterr().err


def test_single_sample_fails():
    with pytest.raises(MeasureError):
        bias_spread.spread([{"signed_error_hi_pct": 1.0, "signed_error_lo_pct": 1.0, "error_pct": 1.0}])
