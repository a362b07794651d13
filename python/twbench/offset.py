# ----------------------------------------------------------------------------
# offset.py   input-referred trip point of one core
# ----------------------------------------------------------------------------

import os
import sys

from .ngspice import Context, run
from .search import bisect_trip
from .waves import MeasureError, level

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

LOW, HIGH = -60e-3, 60e-3
RESOLUTION = 0.2e-3


def body(cm, dvin):
    """The bench around the core for one input difference (INP - INN)."""
    with open(os.path.join(ROOT, "benches", "offset_step.cir")) as handle:
        circuit = handle.read()
    return (f".include \"{ROOT}/benches/bench_supplies.inc\"\n{circuit}\n"
            f".param cm={cm:.6f} dvin={dvin:.7f}\n")


def decide_with(context, cm):
    def decide(dvin):
        found = run(context, body(cm, dvin), f"offset{context.runs:02d}")
        if "out" not in found:
            raise MeasureError("the offset deck printed no output level")
        return level(found["out"], context.vdd)
    return decide


def main():
    try:
        context = Context()
        cm = context.parameter("cm")
        trip = bisect_trip(decide_with(context, cm), LOW, HIGH, RESOLUTION)
    except MeasureError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {trip * 1e3:.4f}")
    print(f"offset_runs = {context.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
