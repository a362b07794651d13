# ----------------------------------------------------------------------------
# offset_spread.py   offset sigma from a large mismatch sample
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import statistics
import sys
from dataclasses import dataclass

from .ngspice import figures
from .waves import MeasureError, read_text, values_row

ROW    = "offset_sigma"
BENCH  = "offset"
FIGURE = "offset_mv"
# CI draws samples 1 to 20, and sample N has seed N.
CI_SAMPLES = 20
WHERE = re.compile(r"(\w+) cm=(\S+), sigma of (\d+) samples")


@dataclass
class Spread:
    corner: str
    cm: str
    samples: int
    without_figure: int
    mean: float
    sigma: float
    sigma_ci: float
    user: float
    system: float
    wall: float

    @property
    def cpu(self):
        return self.user + self.system


# ------------------------------------------------------------ reading runs
def read_trip(path):
    """Trip point of one sample in mV, or None where its search gave no figure."""
    text = read_text(path)
    try:
        found = figures(text, 0, path)
    except MeasureError:
        return None
    trip = found.get(FIGURE)
    return trip if trip is not None and math.isfinite(trip) else None


def read_row(path):
    """Corner, common mode, sample count and sigma of the offset row in values.csv."""
    row = values_row(path, ROW)
    match = WHERE.fullmatch(row.get("where") or "")
    if not match:
        raise MeasureError(f"{path} gives {ROW} at no single corner and common mode")
    try:
        sigma = float(row.get("value"))
    except (TypeError, ValueError):
        raise MeasureError(f"{path} gives no number for {ROW}") from None
    return match[1], match[2], int(match[3]), sigma


def read_time(path):
    """User, system and wall time in s, as bash's time prints them with the format %U %S %R."""
    words = read_text(path).split()
    try:
        times = [float(word) for word in words]
    except ValueError:
        times = []
    if len(times) != 3 or not all(math.isfinite(value) and value >= 0 for value in times):
        raise MeasureError(f"{path} holds no user, system and wall time")
    return tuple(times)


def read_corner(folder, samples):
    """Spread of one signoff sim run of the offset bench, with its time from FOLDER.time."""
    folder = os.path.normpath(folder)
    corner, cm, counted, sigma_signoff = read_row(os.path.join(folder, "spec", "values.csv"))
    if counted != samples:
        raise MeasureError(f"{folder} holds the sigma of {counted} samples, not {samples}")
    runs = os.path.join(folder, "spec", BENCH)
    try:
        names = os.listdir(runs)
    except OSError as error:
        raise MeasureError(f"cannot list {runs}: {error}") from None

    pattern = re.compile(re.escape(f"{corner}_cm_{cm}_sample_") + r"(\d+)")
    numbers = sorted(int(match[1]) for match in map(pattern.fullmatch, names) if match)
    if numbers != list(range(1, samples + 1)):
        raise MeasureError(f"{runs} holds {len(numbers)} samples at {corner}, not 1 to {samples}")
    trips = [read_trip(os.path.join(runs, f"{corner}_cm_{cm}_sample_{number}", "command.log"))
             for number in numbers]
    found = [trip for trip in trips if trip is not None]
    if len(found) < 2:
        raise MeasureError(f"{runs} holds {len(found)} trip points, and a sigma needs two")

    sigma = statistics.stdev(found)
    # The sign-off command's own sigma must agree where every search gave a figure.
    if len(found) == samples and not math.isclose(sigma, sigma_signoff, rel_tol=1e-3, abs_tol=1e-4):
        raise MeasureError(f"{folder}: sigma {sigma:.4f} mV of the trips against {sigma_signoff:.4f} mV of the row")
    first = [trip for trip in trips[:CI_SAMPLES] if trip is not None]
    sigma_ci = statistics.stdev(first) if samples >= CI_SAMPLES and len(first) == CI_SAMPLES else math.nan
    user, system, wall = read_time(folder + ".time")
    return Spread(corner=corner, cm=cm, samples=len(found), without_figure=samples - len(found),
                  mean=statistics.fmean(found), sigma=sigma, sigma_ci=sigma_ci,
                  user=user, system=system, wall=wall)


# ------------------------------------------------------------ report
HEADER = ("corner", "cm", "samples", "no figure", "mean mV", "sigma mV",
          f"sigma 1-{CI_SAMPLES} mV", "cpu s", "cpu s a sample", "wall s")


def table(results):
    """Aligned text table, one line per corner."""
    lines = [HEADER]
    for result in results:
        lines.append((result.corner, result.cm, str(result.samples), str(result.without_figure),
                      f"{result.mean:+.3f}", f"{result.sigma:.3f}",
                      "-" if math.isnan(result.sigma_ci) else f"{result.sigma_ci:.3f}",
                      f"{result.cpu:.0f}", f"{result.cpu / (result.samples + result.without_figure):.1f}",
                      f"{result.wall:.0f}"))
    widths = [max(len(line[column]) for line in lines) for column in range(len(HEADER))]
    return "\n".join("  ".join(word.rjust(width) if column > 1 else word.ljust(width)
                               for column, (word, width) in enumerate(zip(line, widths))).rstrip()
                     for line in lines)


def report(results):
    return ("Input-referred offset of the extracted core, fixed-seed mismatch samples of the\n"
            f"offset bench. Sample N has seed N, so samples 1 to {CI_SAMPLES} are those of CI.\n"
            "Processor time is user and system time of the whole signoff sim run.\n"
            + table(results) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Offset sigma and mean from signoff sim runs of the offset bench.")
    parser.add_argument("folders", nargs="+", help="--out folders of signoff sim, one a corner, each with FOLDER.time beside it")
    parser.add_argument("--samples", type=int, required=True, help="samples that each folder must hold")
    parser.add_argument("--summary", help="file that receives the printed table as well")
    arguments = parser.parse_args(argv)
    try:
        results = [read_corner(folder, arguments.samples) for folder in arguments.folders]
    except MeasureError as error:
        print(f"offset_spread: {error}", file=sys.stderr)
        return 1

    text = report(results)
    print(text, end="")
    if arguments.summary:
        with open(arguments.summary, "w") as handle:
            handle.write(text)
    return 1 if any(result.without_figure for result in results) else 0


if __name__ == "__main__":
    sys.exit(main())
