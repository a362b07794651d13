# ----------------------------------------------------------------------------
# flow.py   violations and slack of the routed debounce
# ----------------------------------------------------------------------------

import argparse
import json
import math
import os
import re
import sys

from .waves import MeasureError, read_text

CORNERS = ("slow", "fast")

# ------------------------------------------------------------ routing
# The detailed router writes each violation as three lines: its type, the
# nets or pins it involves, and its box with the layer.
DRC_LINES = (
    re.compile(r"\s*violation type: \S.*"),
    re.compile(r"\s*srcs:.*"),
    re.compile(r"\s*bbox = \( \S+, \S+ \) - \( \S+, \S+ \) on Layer \S+.*"),
)


def drc_violations(report):
    """Violations in the router's DRC report. Any other line is an error."""
    lines = [line for line in report.splitlines() if line.strip()]
    if len(lines) % 3:
        raise MeasureError("the DRC report does not hold whole violations")
    for index, line in enumerate(lines):
        if not DRC_LINES[index % 3].fullmatch(line):
            raise MeasureError(f"unread line in the DRC report: {line.strip()}")
    return len(lines) // 3


def route_metrics(text):
    """Routing violations and nets with antenna violations, from the routing step's metrics."""
    try:
        metrics = json.loads(text)
        drc = metrics["detailedroute__route__drc_errors"]
        antenna = metrics["detailedroute__antenna__violating__nets"]
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"the routing metrics hold no violation counts ({error})") from None
    if not all(isinstance(value, int) and value >= 0 for value in (drc, antenna)):
        raise MeasureError("the routing metrics give no counts")
    return drc, antenna


def antenna_nets(log):
    """Nets that the last antenna check of the routing log found."""
    found = re.findall(r"\[INFO ANT-0002\] Found (\d+) net violations\.", log)
    if not found:
        raise MeasureError("the routing log holds no antenna check")
    return int(found[-1])


def violations(drc_report, antenna_report, metrics, log):
    """Routing and antenna violations, where every source agrees."""
    drc = drc_violations(drc_report)
    metric_drc, metric_antenna = route_metrics(metrics)
    antenna = antenna_nets(log)
    if drc != metric_drc:
        raise MeasureError(f"the DRC report holds {drc} violations and the metrics {metric_drc}")
    if antenna != metric_antenna:
        raise MeasureError(f"the antenna check found {antenna} nets and the metrics {metric_antenna}")
    if (antenna == 0) != (antenna_report.strip() == ""):
        raise MeasureError(f"the antenna report does not match the {antenna} nets of the check")
    return drc + antenna


# ------------------------------------------------------------ timing
def corner_slack(log):
    """(setup, hold) slack in ns from one corner's timing log."""
    if not re.search(r"^Found 0 unannotated drivers\.$", log, re.M):
        raise MeasureError("parasitics are missing on some nets")
    slack = []
    for name in ("setup_slack_ns", "hold_slack_ns"):
        found = re.findall(rf"^{name} = (\S+)$", log, re.M)
        if len(found) != 1:
            raise MeasureError(f"the timing log gives {len(found)} values of {name}")
        try:
            value = float(found[0])
        except ValueError:
            raise MeasureError(f"{name} is not a number: {found[0]}") from None
        # OpenSTA returns a huge slack when nothing is timed.
        if not math.isfinite(value) or abs(value) > 1e3:
            raise MeasureError(f"{name} = {found[0]} means that no path was timed")
        slack.append(value)
    return tuple(slack)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Violations and worst slack of the routed debounce.")
    parser.add_argument("--reports", required=True, help="the flow's reports folder")
    parser.add_argument("--logs", required=True, help="the flow's logs folder")
    parser.add_argument("--timing", required=True, help="folder of the timing logs, one a corner")
    arguments = parser.parse_args(argv)
    try:
        count = violations(
            read_text(os.path.join(arguments.reports, "5_route_drc.rpt")),
            read_text(os.path.join(arguments.reports, "drt_antennas.log")),
            read_text(os.path.join(arguments.logs, "5_2_route.json")),
            read_text(os.path.join(arguments.logs, "5_2_route.log")),
        )
        slack = {corner: corner_slack(read_text(os.path.join(arguments.timing, f"{corner}.log"))) for corner in CORNERS}
        for corner, (setup, hold) in slack.items():
            print(f"setup_slack_{corner}_ns = {setup:.4f}")
            print(f"hold_slack_{corner}_ns = {hold:.4f}")
        print(f"violations = {count}")
        print(f"setup_slack_ns = {min(setup for setup, _ in slack.values()):.4f}")
        print(f"hold_slack_ns = {min(hold for _, hold in slack.values()):.4f}")
    except MeasureError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
