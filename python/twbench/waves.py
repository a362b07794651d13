# ----------------------------------------------------------------------------
# waves.py   reading ngspice wrdata tables
# ----------------------------------------------------------------------------

import bisect
import csv
import math


class MeasureError(Exception):
    """A measurement that cannot give a figure. The bench then prints none."""


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if not lines:
        raise MeasureError(f"{path} is empty")

    header = [word.lower() for word in lines[0]]
    columns = {}
    for name in ["time", *names]:
        if name.lower() not in header:
            raise MeasureError(f"{path} has no column {name}")
        columns[name] = header.index(name.lower())

    table = {name: [] for name in columns}
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(header):
            raise MeasureError(f"{path} line {number} has {len(words)} fields, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise MeasureError(f"{path} line {number} is not numeric") from None
        if not all(map(math.isfinite, values)):
            raise MeasureError(f"{path} line {number} holds a value that is not finite")
        for name, column in columns.items():
            table[name].append(values[column])

    times = table["time"]
    if len(times) < 2 or any(later < earlier for earlier, later in zip(times, times[1:])):
        raise MeasureError(f"{path} has no rising time axis")
    return table


def value_at(times, values, when):
    """Linear interpolation of a waveform at one instant inside the run."""
    if not times[0] <= when <= times[-1]:
        raise MeasureError(f"{when:.4g} s lies outside the run ({times[0]:.4g} s to {times[-1]:.4g} s)")
    index = bisect.bisect_right(times, when)
    if index >= len(times):
        return values[-1]
    left, right = times[index - 1], times[index]
    if right == left:
        return values[index]
    share = (when - left) / (right - left)
    return values[index - 1] + share * (values[index] - values[index - 1])


def crossings(times, values, level, start, stop, rising=None):
    """Instants in [start, stop] at which the waveform crosses level."""
    found = []
    for index in range(1, len(times)):
        left, right = times[index - 1], times[index]
        if right < start or left > stop:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if before < 0 <= after and rising is not False or before >= 0 > after and rising is not True:
            when = left + (right - left) * (-before) / (after - before) if after != before else left
            if start <= when <= stop:
                found.append(when)
    return found


def window_mean(times, values, start, stop):
    """Mean of a sampled waveform over [start, stop], trapezoids on the samples."""
    if stop <= start or times[0] > start or times[-1] < stop:
        raise MeasureError(f"the window {start:.4g} s to {stop:.4g} s lies outside the run")
    total = 0.0
    for index in range(1, len(times)):
        left, right = max(times[index - 1], start), min(times[index], stop)
        if right <= left:
            continue
        span = times[index] - times[index - 1]
        at_left = values[index - 1] + (values[index] - values[index - 1]) * (left - times[index - 1]) / span
        at_right = values[index - 1] + (values[index] - values[index - 1]) * (right - times[index - 1]) / span
        total += (at_left + at_right) / 2 * (right - left)
    return total / (stop - start)


def level(value, supply):
    """Logic level of a sampled output: 1, 0, or None between 30% and 70% of supply."""
    if value >= 0.7 * supply:
        return 1
    if value <= 0.3 * supply:
        return 0
    return None


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise MeasureError(f"cannot read {path} ({error.strerror})") from None


def values_row(path, name):
    """The one row called name in a values.csv of the sign-off command."""
    try:
        with open(path, newline="") as handle:
            rows = [row for row in csv.DictReader(handle) if row.get("row") == name]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    except csv.Error as error:
        raise MeasureError(f"{path} is not a table: {error}") from None
    if len(rows) != 1:
        raise MeasureError(f"{path} holds {len(rows)} rows {name}, not one")
    return rows[0]
