# ----------------------------------------------------------------------------
# bias_spread.py   mismatch spread of the bias mirror outputs
# ----------------------------------------------------------------------------

import argparse
import os
import re
import statistics
import sys
from dataclasses import dataclass

from .ngspice import figures
from .waves import MeasureError, read_text, values_row

ROW       = "bias_error"
BENCH     = "bias"
LIMIT_PCT = 2.0
FIGURES   = ("signed_error_hi_pct", "signed_error_lo_pct", "error_pct")


@dataclass
class Spread:
    samples: int
    mean_hi: float
    sigma_hi: float
    mean_lo: float
    sigma_lo: float
    sigma_difference: float
    median: float
    worst: float
    over_limit: int


# ------------------------------------------------------------ reading runs
def read_figures(path):
    """Figures of one run log. An ngspice error anywhere in it voids the run."""
    found = figures(read_text(path), 0, path)
    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise MeasureError(f"{path} has no readable {', '.join(missing)}")
    if found["error_pct"] < 0:
        raise MeasureError(f"{path}: error_pct is negative")
    return {name: found[name] for name in FIGURES}


def nominal_corner(path):
    """Corner of the nominal row in values.csv, which must come from the layout."""
    row = values_row(path, ROW)
    if row.get("netlist") != "layout":
        raise MeasureError(f"{path} gives {ROW} on the {row.get('netlist')} netlist, not the layout")
    corner = row.get("where") or ""
    if not re.fullmatch(r"\w+", corner):
        raise MeasureError(f"{path} names no single corner for {ROW}")
    return corner


def read_corner(folder, samples):
    """Corner and per-sample figures of one signoff sim run of the bias bench."""
    corner = nominal_corner(os.path.join(folder, "spec", "values.csv"))
    runs = os.path.join(folder, "spec", BENCH)
    try:
        names = os.listdir(runs)
    except OSError as error:
        raise MeasureError(f"cannot list {runs}: {error}") from None

    pattern = re.compile(re.escape(corner) + r"_sample_(\d+)")
    numbers = sorted(int(match.group(1)) for match in map(pattern.fullmatch, names) if match)
    if numbers != list(range(1, samples + 1)):
        raise MeasureError(f"{runs} holds {len(numbers)} samples at {corner}, not 1 to {samples}")
    logs = [os.path.join(runs, f"{corner}_sample_{number}", "run.log") for number in numbers]
    return corner, [read_figures(path) for path in logs]


# ------------------------------------------------------------ statistics
def spread(figures):
    """Signed spread at 5 uA and 0.6 V, and the unsigned error over the whole range."""
    if len(figures) < 2:
        raise MeasureError("a spread needs two samples or more")
    high = [sample["signed_error_hi_pct"] for sample in figures]
    low = [sample["signed_error_lo_pct"] for sample in figures]
    difference = [hi - lo for hi, lo in zip(high, low)]
    unsigned = [sample["error_pct"] for sample in figures]
    return Spread(
        samples=len(figures),
        mean_hi=statistics.fmean(high),
        sigma_hi=statistics.stdev(high),
        mean_lo=statistics.fmean(low),
        sigma_lo=statistics.stdev(low),
        sigma_difference=statistics.stdev(difference),
        median=statistics.median(unsigned),
        worst=max(unsigned),
        over_limit=sum(value > LIMIT_PCT for value in unsigned),
    )


# ------------------------------------------------------------ report
HEADER = ("corner", "samples", "hi mean", "hi sigma", "lo mean", "lo sigma",
          "hi-lo sigma", "median", "worst", f"over {LIMIT_PCT:g} %")


def table(results):
    """Aligned text table, one line per corner, figures in %."""
    lines = [HEADER]
    for corner, result in results:
        lines.append((corner, str(result.samples),
                      f"{result.mean_hi:+.3f}", f"{result.sigma_hi:.3f}",
                      f"{result.mean_lo:+.3f}", f"{result.sigma_lo:.3f}",
                      f"{result.sigma_difference:.3f}",
                      f"{result.median:.3f}", f"{result.worst:.3f}",
                      str(result.over_limit)))
    widths = [max(len(line[column]) for line in lines) for column in range(len(HEADER))]
    return "\n".join("  ".join(word.rjust(width) if column else word.ljust(width)
                               for column, (word, width) in enumerate(zip(line, widths))).rstrip()
                     for line in lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Mismatch spread of the bias outputs against IBIAS / 2.")
    parser.add_argument("folders", nargs="+", help="--out folders of signoff sim, one per corner")
    parser.add_argument("--samples", type=int, required=True, help="samples that each folder must hold")
    arguments = parser.parse_args(argv)
    try:
        results = []
        for folder in arguments.folders:
            corner, figures = read_corner(folder, arguments.samples)
            results.append((corner, spread(figures)))
    except MeasureError as error:
        print(f"bias_spread: {error}", file=sys.stderr)
        return 1

    print("Error of each output against IBIAS / 2 in %, extracted layout with mismatch.")
    print("Mean and sigma are signed, at IBIAS 5 uA and 0.6 V. Median, worst and the count")
    print("are unsigned, over outputs at 0.3 V to 0.9 V and IBIAS at 4 uA to 6 uA.")
    print(table(results))
    return 0


if __name__ == "__main__":
    sys.exit(main())
