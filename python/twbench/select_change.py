# ----------------------------------------------------------------------------
# select_change.py   decisions and tap settling after select changes
# ----------------------------------------------------------------------------

import argparse
import os
import sys

from .stimulus import FIRST_EDGE, PERIOD, RAMP, edge, steps
from .waves import MeasureError, level, read_table, value_at, window_mean

STROBE     = 15e-9
VREF       = 1.0
OVERDRIVE  = 5e-3
SETTLED    = 1e-3

# VIN follows the bench's own source through 2 kOhm, so it sits within this
# of the schedule at every decision, or the deck and the schedule disagree.
VIN_TOLERANCE = 2e-3

# ------------------------------------------------------------ schedule
# Every sequence starts from the moved channel at code 0 and the other one
# at its held code, after a lead-in that is not judged. The held codes put
# the unmoved tap next to the middle of the string, where a change of the
# other selector pulls hardest.
# The walk takes the moved select through every code one step at a time and
# through both full jumps, with its changes at the four phases in turn. The
# jumps sequence makes both full jumps at every phase.
LEAD       = 2
PER_CHANGE = {"walk": 3, "jumps": 4}
HELD       = {"hi": 0, "lo": 7}
CHANNELS   = ("hi", "lo")

# Instant of each change against the rising edge of the first decision
# after it: 0.3 ns before it, at the falling edge before it, and 2 ns and
# 0.3 ns after the edge before it, while that decision is still being made.
PHASES = {
    "before_edge":  -0.3e-9,
    "falling_edge": 10e-9 - PERIOD,
    "after_edge":   2e-9 - PERIOD,
    "in_decision":  0.3e-9 - PERIOD,
}

# A change within this of a rising edge meets that decision in progress,
# which is judged too, as decision 0, against the setting before the change.
IN_PROGRESS = 5e-9

WALK       = [1, 2, 3, 4, 5, 6, 7, 6, 5, 4, 3, 2, 1, 0, 7, 0]
JUMPS      = [code for _ in PHASES for code in (7, 0)]
SEQUENCES  = ("walk", "jumps")


def other(channel):
    return "lo" if channel == "hi" else "hi"


def threshold(channel, code):
    """Ideal tap of a channel at a select code, in volts."""
    if channel not in CHANNELS or not 0 <= code <= 7:
        raise MeasureError(f"no threshold for {channel} code {code}")
    return VREF * ((9 if channel == "hi" else 1) + code) / 16


def in_progress(phase):
    """Whether a change at this phase meets the decision before it in progress."""
    return PHASES[phase] + PERIOD <= IN_PROGRESS


def late(phase):
    """Whether the first decision after a change at this phase comes within half a period."""
    return -PHASES[phase] <= PERIOD / 2


def changes(sequence):
    """(code, phase) of every change of the moved select in one stretch."""
    if sequence == "walk":
        return [(code, list(PHASES)[number % len(PHASES)]) for number, code in enumerate(WALK)]
    if sequence == "jumps":
        return [(code, list(PHASES)[number // 2]) for number, code in enumerate(JUMPS)]
    raise MeasureError(f"no sequence {sequence}")


def segments(moved, sequence="walk", per_change=None):
    """Stretches of constant selects and VIN, in the order of the run.

    The sequence runs twice, with VIN OVERDRIVE from the unmoved channel's
    threshold and then from the moved one's, on the side that the bench
    chooses. A full jump gets one decision more than a step of one code,
    because its taps take longer to settle, and so does a change whose
    first decision comes within half a period.
    """
    if moved not in CHANNELS:
        raise MeasureError(f"no channel {moved}")
    planned = changes(sequence)
    per_change = per_change or PER_CHANGE[sequence]
    found = []
    for watched in (other(moved), moved):
        codes = {moved: 0, other(moved): HELD[other(moved)]}
        found.append({"moved": moved, "watched": watched, "judged": False, "count": LEAD,
                      "phase": "after_edge", **codes})
        for code, phase in planned:
            count = per_change + (abs(code - codes[moved]) > 1) + late(phase)
            codes[moved] = code
            found.append({"moved": moved, "watched": watched, "judged": True, "count": count,
                          "phase": phase, **codes})
    return found


def decisions(moved, side, sequence="walk", per_change=None):
    """One row a decision: its segment, its number after the change, VIN, selects and phase."""
    if side not in (-1, 1):
        raise MeasureError(f"side must be -1 or +1, not {side}")
    rows = []
    for number, segment in enumerate(segments(moved, sequence, per_change)):
        vin = threshold(segment["watched"], segment[segment["watched"]]) + side * OVERDRIVE
        for count in range(1, segment["count"] + 1):
            rows.append({"segment": number, "after": count, "vin": vin, "phase": segment["phase"],
                         "hi": segment["hi"], "lo": segment["lo"]})
    return rows


def stop_time(moved, sequence="walk", per_change=None):
    return edge(len(decisions(moved, -1, sequence, per_change)) - 1) + STROBE + 1e-9


# ------------------------------------------------------------ stimulus
# The selects move at the phase of their change. VIN moves at the falling
# edge before the first decision of its stretch, after the decision in
# progress and well before the next one, so that no input step lands on a
# decision.
def select_pwl(rows, values):
    return steps(values, lambda index: edge(index) + PHASES[rows[index]["phase"]], RAMP)


def vin_pwl(values):
    return steps(values, lambda index: edge(index) - PERIOD / 2, RAMP)


def stimulus_name(moved, sequence):
    return f"select_{moved}_stimulus.inc" if sequence == "walk" else f"select_{moved}_{sequence}_stimulus.inc"


def write_stimulus(path, moved, sequence="walk", per_change=None):
    rows = decisions(moved, -1, sequence, per_change)
    thresholds = [round(row["vin"] + OVERDRIVE, 7) for row in rows]
    lines = [
        "* " + "-" * 76,
        f"* {stimulus_name(moved, sequence)}   input and selects, SEL_{moved.upper()} moving",
        "* " + "-" * 76,
        f"* Generated by python/twbench/select_change.py --moved {moved} --sequence {sequence}"
        " --stimulus; do not edit.",
        "",
    ]

    def source(name, nodes, points, spice):
        text = " ".join(f"{time * 1e9:.3f}n {spice(value)}" for time, value in points)
        lines.append(f"{name} {nodes} PWL({text})")

    source("VINS", "VINS VSS", vin_pwl(thresholds), lambda value: f"{{{value:.7g}+side*{OVERDRIVE:g}}}")
    for bit in range(3):
        for channel, pin in (("hi", "SEL_HI"), ("lo", "SEL_LO")):
            bits = [(row[channel] >> bit) & 1 for row in rows]
            source(f"V{pin}{bit}", f"{pin}{bit}S VSS", select_pwl(rows, bits), lambda value: "{vdd}" if value else "0")
    lines += ["", f"* {len(rows)} decisions, stop at {stop_time(moved, sequence, per_change) * 1e9:.0f} ns", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


# ------------------------------------------------------------ judging
def wrong(step, channel, output):
    if channel == "hi":
        return output != int(step["vin"] > threshold("hi", step["hi"]))
    return output != int(step["vin"] < threshold("lo", step["lo"]))


def settled_from(samples, final, tolerance):
    """First number (from 1) from which every sample stays within tolerance of final."""
    number = len(samples)
    while number > 1 and abs(samples[number - 2] - final) <= tolerance:
        number -= 1
    return number


def judge(table, vdd, moved, side, sequence="walk", per_change=None):
    times = table["time"]
    rows = decisions(moved, side, sequence, per_change)
    plan = segments(moved, sequence, per_change)
    figures = {"wrong_unmoved": 0, "wrong_moved": 0, "wrong_in_progress_unmoved": 0, "wrong_in_progress_moved": 0,
               "valid_unmoved": 1, "valid_moved": 1,
               **{f"valid_{role}_{phase}": 1 for role in ("unmoved", "moved") for phase in PHASES},
               "settle_unmoved": 1, "settle_moved": 1, "excursion_unmoved_mv": 0.0, "tap_error_mv": 0.0,
               "tap_error_far_mv": 0.0, "tap_mean_error_mv": 0.0}
    notes = []

    for index, row in enumerate(rows):
        got = value_at(times, table["vin"], edge(index))
        if abs(got - row["vin"]) > VIN_TOLERANCE:
            raise MeasureError(f"VIN is {got:.4f} V at decision {index}, not {row['vin']:.4f} V;"
                               " the deck's side and --side disagree")

    def output(channel, index):
        return level(value_at(times, table[channel], edge(index) + STROBE), vdd)

    for number, segment in enumerate(plan):
        if not segment["judged"]:
            continue
        indices = [index for index, row in enumerate(rows) if row["segment"] == number]
        phase = segment["phase"]
        change = f"{segment['moved'].upper()} to {segment[segment['moved']]} {phase.replace('_', ' ')}"

        # tap error at the end of every change, near VIN and far from it
        # The cores kick their taps at every clock edge, so the value at the
        # edge holds what is left of the kick, and the mean over the last
        # period holds only the block's own error.
        last = edge(indices[-1])
        for channel, column in (("hi", "thh"), ("lo", "thl")):
            ideal = threshold(channel, segment[channel])
            error = abs(value_at(times, table[column], last) - ideal) * 1e3
            name = "tap_error_mv" if channel == segment["watched"] else "tap_error_far_mv"
            figures[name] = max(figures[name], error)
            mean = abs(window_mean(times, table[column], last - PERIOD, last) - ideal) * 1e3
            figures["tap_mean_error_mv"] = max(figures["tap_mean_error_mv"], mean)

        # The last decision of a stretch is judged as decision 0 of the next
        # change where that change meets it in progress.
        judged = indices
        if number + 1 < len(plan) and plan[number + 1]["judged"] and in_progress(plan[number + 1]["phase"]):
            judged = indices[:-1]

        for channel, column in (("hi", "thh"), ("lo", "thl")):
            role = "moved" if channel == segment["moved"] else "unmoved"
            if in_progress(phase):
                before = indices[0] - 1
                if wrong(rows[before], channel, output(channel, before)):
                    figures[f"wrong_in_progress_{role}"] += 1
                    notes.append(f"{channel.upper()} wrong at the decision in progress at {change} (decision {before})")

            misses = [wrong(rows[index], channel, output(channel, index)) for index in judged]
            figures[f"wrong_{role}"] += sum(misses)
            valid = max((count + 2 for count, miss in enumerate(misses) if miss), default=1)
            figures[f"valid_{role}"] = max(figures[f"valid_{role}"], valid)
            figures[f"valid_{role}_{phase}"] = max(figures[f"valid_{role}_{phase}"], valid)
            for count, miss in enumerate(misses):
                if miss:
                    notes.append(f"{channel.upper()} wrong at decision {count + 1} after {change} (decision {judged[count]})")

            samples = [value_at(times, table[column], edge(index)) for index in indices]
            settle = settled_from(samples, samples[-1], SETTLED)
            if settle >= len(samples):
                raise MeasureError(f"TH_{channel.upper()} still moves at the last decision after {change}")
            figures[f"settle_{role}"] = max(figures[f"settle_{role}"], settle)
            if role == "unmoved":
                excursion = max(abs(sample - samples[-1]) for sample in samples[:1 + late(phase)])
                figures["excursion_unmoved_mv"] = max(figures["excursion_unmoved_mv"], excursion * 1e3)
    return figures, notes


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judges the select-change bench.")
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "select.dat"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--moved", choices=CHANNELS, help="the channel whose select moves")
    parser.add_argument("--side", type=int, help="-1 with VIN below the watched threshold, +1 above")
    parser.add_argument("--sequence", choices=SEQUENCES, default="walk")
    parser.add_argument("--per-change", type=int, help="decisions after a step of one code")
    parser.add_argument("--stimulus", help="write the PWL include to this path and stop")
    arguments = parser.parse_args(argv)
    try:
        if arguments.moved is None:
            raise MeasureError("no moved channel given")
        if arguments.stimulus:
            write_stimulus(arguments.stimulus, arguments.moved, arguments.sequence, arguments.per_change)
            return 0
        if not arguments.vdd > 0:
            raise MeasureError("no supply voltage given")
        if arguments.side is None:
            raise MeasureError("no side given")
        table = read_table(arguments.data, ["clk", "hi", "lo", "thh", "thl", "vin"])
        figures, notes = judge(table, arguments.vdd, arguments.moved, arguments.side, arguments.sequence,
                               arguments.per_change)
        for line in notes[:40]:
            print(line, file=sys.stderr)
        for name, value in figures.items():
            print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    except MeasureError as error:
        print(f"select_change: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
