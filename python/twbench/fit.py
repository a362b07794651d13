# ----------------------------------------------------------------------------
# fit.py   delay law and trip offsets of the channel model
# ----------------------------------------------------------------------------

import math
from collections import namedtuple

from .waves import MeasureError

Law = namedtuple("Law", "t va")


def finite_rows(rows, size, what):
    """Rows of exactly size finite numbers. Anything else raises."""
    if rows is None:
        raise MeasureError(f"no {what} table")
    found = []
    for row in rows:
        try:
            values = tuple(float(value) for value in row)
        except (TypeError, ValueError):
            raise MeasureError(f"cannot read the {what} row {row!r}") from None
        if len(values) != size or not all(map(math.isfinite, values)):
            raise MeasureError(f"cannot read the {what} row {row!r}")
        found.append(values)
    if not found:
        raise MeasureError(f"the {what} table is empty")
    return found


def fit_delay(points):
    """T and Va of t = T ln(Va / |dVin|) from (common mode, overdrive, delay) rows.

    The fit is a least-squares line of delay against ln|overdrive|, so rows
    at every common mode and of either sign share one law.
    """
    rows = finite_rows(points, 3, "delay")
    if any(overdrive == 0 for _, overdrive, _ in rows):
        raise MeasureError("a delay at zero overdrive cannot be fitted")
    if any(delay <= 0 for _, _, delay in rows):
        raise MeasureError("a delay that is not positive cannot be fitted")

    logs = [math.log(abs(overdrive)) for _, overdrive, _ in rows]
    delays = [delay for _, _, delay in rows]
    if len({round(value, 9) for value in logs}) < 2:
        raise MeasureError("the delay law needs at least two distinct overdrives")

    mean_log = sum(logs) / len(logs)
    mean_delay = sum(delays) / len(delays)
    spread = sum((value - mean_log) ** 2 for value in logs)
    slope = sum((value - mean_log) * (delay - mean_delay) for value, delay in zip(logs, delays)) / spread
    if not slope < 0:
        raise MeasureError(f"the delay does not fall with overdrive (slope {slope:.3g} s per neper)")

    t = -slope
    return Law(t, math.exp(mean_delay / t + mean_log))


def fit_offsets(trips):
    """Offset points (common mode, trip) sorted by common mode, from (common mode, trip) rows."""
    rows = sorted(finite_rows(trips, 2, "trip"))
    modes = [mode for mode, _ in rows]
    if len(set(modes)) != len(modes):
        raise MeasureError("two trip points at one common mode")
    if len(rows) < 2:
        raise MeasureError("the offset line needs trip points at two common modes at least")
    return rows


def fit_floor(delays):
    """Shortest delay of the law, the mean of the delays at full steering of the latch input."""
    rows = finite_rows([(delay,) for delay in delays] if delays is not None else None, 1, "floor delay")
    if any(delay <= 0 for (delay,) in rows):
        raise MeasureError("a floor delay that is not positive cannot be fitted")
    return sum(delay for (delay,) in rows) / len(rows)
