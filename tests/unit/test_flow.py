# ----------------------------------------------------------------------------
# test_flow.py   violations and slack of the routed debounce
# ----------------------------------------------------------------------------

import json

import pytest

from twbench import flow
from twbench.waves import MeasureError

SHORT = """violation type: Short
\tsrcs: net12 net7
\tbbox = ( 31.2, 40.11 ) - ( 31.4, 40.31 ) on Layer Metal2
"""
SPACING = """violation type: Metal2.Spacing
\tsrcs: net3 PIN/clk
\tbbox = ( 20.5, 18.9 ) - ( 20.7, 19.1 ) on Layer Metal2
"""

LOG = """[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO DRT-0199]   Number of violations = 0.
[INFO ANT-0002] Found {nets} net violations.
[INFO ANT-0001] Found {nets} pin violations.
"""


def metrics(drc, antenna):
    return json.dumps({
        "detailedroute__route__drc_errors__iter:0": 15,
        "detailedroute__route__drc_errors": drc,
        "detailedroute__antenna__violating__nets": antenna,
    })


def timing(setup, hold, annotated=True):
    lines = ["Found 0 unannotated drivers." if annotated else "Found 2 unannotated drivers.",
             "Found 0 partially unannotated drivers.",
             f"setup_slack_ns = {setup}",
             f"hold_slack_ns = {hold}"]
    return "\n".join(lines) + "\n"


# ------------------------------------------------------------ routing
def test_drc_counts_whole_violations():
    assert flow.drc_violations("") == 0
    assert flow.drc_violations(SHORT) == 1
    assert flow.drc_violations(SHORT + SPACING + SHORT) == 3


@pytest.mark.parametrize("report", [
    SHORT.replace("srcs", "sources"),
    SHORT + "violation type: Short\n",
    SHORT + "Total violations: 1\n",
    SHORT.replace("on Layer Metal2", ""),
])
def test_drc_garbled_fails(report):
    with pytest.raises(MeasureError):
        flow.drc_violations(report)


def test_metrics_read_and_refused():
    assert flow.route_metrics(metrics(2, 5)) == (2, 5)
    for text in ("", "{", json.dumps({"detailedroute__route__drc_errors": 0}), metrics(-1, 0), metrics(0, 1.5)):
        with pytest.raises(MeasureError):
            flow.route_metrics(text)


def test_antenna_takes_last_check():
    assert flow.antenna_nets(LOG.format(nets=0)) == 0
    assert flow.antenna_nets(LOG.format(nets=2)) == 2
    with pytest.raises(MeasureError):
        flow.antenna_nets("[INFO DRT-0199]   Number of violations = 0.\n")


def test_violations_add_up_when_sources_agree():
    assert flow.violations("", "", metrics(0, 0), LOG.format(nets=0)) == 0
    assert flow.violations(SHORT + SPACING, "Net: net3\n", metrics(2, 1), LOG.format(nets=1)) == 3


@pytest.mark.parametrize("drc, antenna_report, drc_metric, antenna_metric, nets", [
    (SHORT, "", 0, 0, 0),
    ("", "", 0, 1, 0),
    ("", "Net: net3\n", 0, 0, 0),
    ("", "", 0, 2, 2),
])
def test_violations_disagreeing_sources_fail(drc, antenna_report, drc_metric, antenna_metric, nets):
    with pytest.raises(MeasureError):
        flow.violations(drc, antenna_report, metrics(drc_metric, antenna_metric), LOG.format(nets=nets))


# ------------------------------------------------------------ timing
def test_corner_slack_read():
    assert flow.corner_slack(timing("-0.8641", "0.0996")) == (-0.8641, 0.0996)


@pytest.mark.parametrize("log", [
    timing("1.0", "0.2", annotated=False),
    timing("1.0", "0.2") + "setup_slack_ns = 2.0\n",
    timing("1.0", "0.2").replace("hold_slack_ns = 0.2\n", ""),
    timing("nan", "0.2"),
    timing("1.0", "1e+30"),
    timing("1.0", "0.2ns"),
])
def test_corner_slack_garbled_fails(log):
    with pytest.raises(MeasureError):
        flow.corner_slack(log)


def write_run(tmp_path, slow, fast):
    reports, logs, timing_folder = (tmp_path / name for name in ("reports", "logs", "timing"))
    for folder in (reports, logs, timing_folder):
        folder.mkdir()
    (reports / "5_route_drc.rpt").write_text("")
    (reports / "drt_antennas.log").write_text("")
    (logs / "5_2_route.json").write_text(metrics(0, 0))
    (logs / "5_2_route.log").write_text(LOG.format(nets=0))
    (timing_folder / "slow.log").write_text(timing(*slow))
    (timing_folder / "fast.log").write_text(timing(*fast))
    return ["--reports", str(reports), "--logs", str(logs), "--timing", str(timing_folder)]


def figures(output):
    return dict(line.split(" = ") for line in output.strip().splitlines())


@pytest.mark.parametrize("slow, fast, setup, hold", [
    (("1.5", "0.30"), ("2.5", "0.10"), "1.5000", "0.1000"),
    (("2.5", "0.10"), ("1.5", "0.30"), "1.5000", "0.1000"),
])
def test_worst_over_corners_in_both_orders(tmp_path, capsys, slow, fast, setup, hold):
    assert flow.main(write_run(tmp_path, slow, fast)) == 0
    found = figures(capsys.readouterr().out)
    assert found["violations"] == "0"
    assert found["setup_slack_ns"] == setup
    assert found["hold_slack_ns"] == hold


def test_missing_report_prints_nothing(tmp_path, capsys):
    arguments = write_run(tmp_path, ("1.5", "0.3"), ("2.5", "0.1"))
    (tmp_path / "reports" / "drt_antennas.log").unlink()
    assert flow.main(arguments) == 1
    assert capsys.readouterr().out == ""
