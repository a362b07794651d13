# ----------------------------------------------------------------------------
# delay.py   decision delay after a full-overdrive recovery
# ----------------------------------------------------------------------------

import argparse
import os
import sys

from .waves import MeasureError, crossings, level, read_table, value_at

PERIOD = 20e-9
FIRST_EDGE = 10e-9
STROBE = 15e-9

# ------------------------------------------------------------ judged edges
# (name, output column, edge index, level after the edge). The input steps
# from full opposite overdrive to 5 mV one period before each judged edge.
CASES = [
    ("hi_ground", "out_hi", 4, 0),
    ("lo_ground", "out_lo", 4, 1),
    ("hi_supply", "out_hi", 9, 1),
    ("lo_supply", "out_lo", 9, 0),
    ("hi_mid_rise", "out_hi", 14, 1),
    ("lo_mid_rise", "out_lo", 14, 0),
    ("hi_mid_fall", "out_hi", 19, 0),
    ("lo_mid_fall", "out_lo", 19, 1),
]


def edge(index):
    return FIRST_EDGE + index * PERIOD


def delay(table, output, index, wanted, supply):
    """CLK 50% to output 50% at one edge. A wrong or missing decision costs the whole period."""
    times = table["time"]
    start = edge(index)
    before = level(value_at(times, table[output], start), supply)
    if before != 1 - wanted:
        raise MeasureError(f"{output} is not at {1 - wanted} before the edge at {start * 1e9:.0f} ns, so no change can be timed")
    clock = crossings(times, table["clk"], supply / 2, start - 1e-9, start + 1e-9, rising=True)
    if len(clock) != 1:
        raise MeasureError(f"the clock does not rise once near {start * 1e9:.0f} ns")
    moved = crossings(times, table[output], supply / 2, clock[0], start + PERIOD, rising=bool(wanted))
    settled = level(value_at(times, table[output], start + STROBE), supply)
    if not moved or settled != wanted:
        return PERIOD
    return moved[0] - clock[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Worst decision delay of the delay bench.")
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "delay.dat"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    arguments = parser.parse_args(argv)
    try:
        if not arguments.vdd > 0:
            raise MeasureError("no supply voltage given")
        table = read_table(arguments.data, ["clk", "out_hi", "out_lo"])
        found = {name: delay(table, output, index, wanted, arguments.vdd) for name, output, index, wanted in CASES}
        for name, seconds in found.items():
            print(f"delay_{name}_ns = {seconds * 1e9:.4f}")
        print(f"delay_ns = {max(found.values()) * 1e9:.4f}")
    except MeasureError as error:
        print(f"delay: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
