# ----------------------------------------------------------------------------
# top.py   whole-circuit stimulus, expected outputs and supply current
# ----------------------------------------------------------------------------

import argparse
import os
import sys

from . import debounce_power
from .select_change import PHASES
from .stimulus import (CHANGE, FIRST_COUNTED, LATENCY, PERIOD, RAMP, RELEASE, RESET_STATE, debounce, edge,
                       steps)
from .waves import MeasureError, crossings, level, read_table, value_at, window_mean

STROBE     = 15e-9
LOAD       = 2e3

# ------------------------------------------------------------ debounce timing
# HI and LO must be right from the tenth decision after PD falls, one
# ahead of the first counted one.
VALID_AFTER_RELEASE = 10

# The debounce ignores the decision in progress at a select change and the
# SELECT_SKIP decisions after it.
SELECT_SKIP = 3

# ------------------------------------------------------------ invalid decisions
# Decisions after a select change that the datasheet declares invalid, on
# the channel whose select moved and on the other one, and decisions after
# a step of VREF, on both channels.
# Both buses draw their charge from the one string, so at ss_cold both taps
# are still several millivolts off at the second decision after a change
# at the falling edge or just before a rising edge (select-change benches,
# extracted).
INVALID_MOVED    = 2
INVALID_UNMOVED  = 2
REFERENCE_SETTLE = 3

# Instant of a select change against the rising edge of the first decision
# after it: 2 ns after the edge before, or 0.3 ns before its own edge, as
# the select-change benches define them.
SELECT_PHASES = {name: PHASES[name] for name in ("after_edge", "before_edge")}

# A tail mirror gate within this of its value at the end of the stretch
# after a release counts as settled (about 6 % of the tail current).
GATE_SETTLED = 5e-3

# ------------------------------------------------------------ blocks
# Figure and wrdata column of each block's supply pin, as the bench probes
# it. The debounce runs in Icarus, so its column reads the XSPICE glue on
# its VDD pin, which draws nothing.
BLOCKS = [
    ("idd_core_hi_ua",     "idd_hi"),
    ("idd_core_lo_ua",     "idd_lo"),
    ("idd_thresholds_ua",  "idd_th"),
    ("iref_thresholds_ua", "iref_th"),
    ("idd_bias_ua",        "idd_bias"),
    ("idd_debounce_ua",    "idd_deb"),
]

# The probes and the bench sources meet at the same two nodes, so the
# blocks must add up to the total to within the numerical noise of the
# solver. 10 nA is about 0.01 % of the total.
BLOCK_TOLERANCE = 10e-9

TOP_NETLIST = "analog/tw_top.sp"
TOP_CELL    = "tw_top"

# ------------------------------------------------------------ schedule
# One row a stretch of decisions: count, VIN, VREF, SEL_HI, SEL_LO, PD and
# the phase of a select change into the stretch (after_edge where left out).
# VIN is a threshold name and an offset ("lo", -0.005), or volts.
# VREF is volts or a formula of vdd. Decisions right after PD or a
# change of VREF or a select are not judged (see decisions()).


def schedule():
    rows = []

    def add(count, vin, vref=1.0, sel_hi=0, sel_lo=0, pd=0, phase="after_edge"):
        rows.append((count, vin, vref, sel_hi, sel_lo, pd, phase))

    # power-down and release with the input dark
    add(3, 0.0, pd=1)
    add(14, 0.0)

    for vref in (1.0, 0.9):
        # LOS clears in the window, a HI inside the count of LO decisions.
        # Each run is just long enough to toggle LOS, which shows two
        # decisions later, inside the next run.
        add(8, ("lo", +0.005), vref)
        add(4, ("lo", -0.005), vref)
        add(1, ("hi", +0.005), vref)
        add(8, ("lo", -0.005), vref)
        add(8, ("hi", -0.005), vref)
        add(2, ("hi", +0.005), vref)

        # highest selects, one channel at a time, with the input 5 mV from
        # the threshold of the channel that stays. One of the two changes
        # falls 0.3 ns before a rising edge, the other 2 ns after one.
        late = ("before_edge", "after_edge") if vref == 1.0 else ("after_edge", "before_edge")
        add(3, ("hi", -0.005), vref, 0, 7, phase=late[0])
        add(3, ("lo", +0.005), vref, 7, 7, phase=late[1])
        for target in (("lo", -0.005), ("lo", +0.005), ("hi", -0.005), ("hi", +0.005)):
            add(2, target, vref, 7, 7)

    # releases with the input 5 mV beyond either threshold
    add(2, ("hi", +0.005), pd=1)
    add(12, ("hi", +0.005))
    add(2, ("lo", -0.005), pd=1)
    add(11, ("lo", -0.005))

    # overload at the highest allowed reference
    add(4, "vdd", "vdd-0.05", 7, 7)
    return rows


def evaluate(value, vdd):
    if isinstance(value, str):
        return eval(value, {"__builtins__": {}}, {"vdd": vdd})
    return value


def thresholds(vref, sel_hi, sel_lo):
    return vref * (9 + sel_hi) / 16, vref * (1 + sel_lo) / 16


def stretches_of(rows):
    """Schedule rows with the phase filled in where a row leaves it out."""
    for row in rows:
        yield (*row, "after_edge") if len(row) == 6 else row


def decisions(vdd):
    """Per decision: VIN, VREF, SEL_HI, SEL_LO, PD, the thresholds, the number
    after the last release, and whether HI and LO are judged.
    """
    found = []
    previous = None
    since = {"vref": 0, "sel_hi": 0, "sel_lo": 0}
    number = None
    for count, vin, vref, sel_hi, sel_lo, pd, phase in stretches_of(schedule()):
        for _ in range(count):
            volts_ref = evaluate(vref, vdd)
            th_hi, th_lo = thresholds(volts_ref, sel_hi, sel_lo)
            if isinstance(vin, tuple):
                volts_in = (th_hi if vin[0] == "hi" else th_lo) + vin[1]
            else:
                volts_in = evaluate(vin, vdd)
            setting = {"vref": volts_ref, "sel_hi": sel_hi, "sel_lo": sel_lo}
            for key in since:
                since[key] = 0 if previous is None or setting[key] != previous[key] else since[key] + 1
            if pd:
                number = None
            elif previous is not None and previous["pd"]:
                number = 1
            elif number is not None:
                number += 1
            previous = {**setting, "pd": pd}

            # since counts from 0 at the first decision after a change
            awake = not pd and number is not None and number >= VALID_AFTER_RELEASE
            reference = since["vref"] >= REFERENCE_SETTLE
            judged_hi = (awake and reference and since["sel_hi"] >= INVALID_MOVED
                         and since["sel_lo"] >= INVALID_UNMOVED)
            judged_lo = (awake and reference and since["sel_lo"] >= INVALID_MOVED
                         and since["sel_hi"] >= INVALID_UNMOVED)
            found.append({"vin": volts_in, "vref": volts_ref, "sel_hi": sel_hi, "sel_lo": sel_lo, "pd": pd,
                          "th_hi": th_hi, "th_lo": th_lo, "number": number,
                          "judged_hi": judged_hi, "judged_lo": judged_lo, "phase": phase,
                          "select_moved": since["sel_hi"] == 0 or since["sel_lo"] == 0})
    return found


def releases(steps):
    """Index of the first decision after each fall of PD."""
    return [index for index, step in enumerate(steps) if index and steps[index - 1]["pd"] and not step["pd"]]


def release_index(steps):
    found = releases(steps)
    if not found:
        raise MeasureError("the schedule never releases PD")
    return found[0]


def held(steps):
    """Indices of the decisions that the debounce drops or holds cleared around each PD pulse.

    PD rises while CLK is high after the decision before its first one, and
    clears the two decisions still in the delay, and the one that the next
    falling edge would have taken. After the release, the count stays
    cleared up to the decision before the first counted one.
    """
    dropped = set()
    for release in releases(steps):
        start = release
        while start > 0 and steps[start - 1]["pd"]:
            start -= 1
        dropped.update(range(max(start - 1 - LATENCY, 0), release + FIRST_COUNTED - 1))
    first = next((index for index, step in enumerate(steps) if not step["pd"]), len(steps))
    dropped.update(range(first))
    return dropped


def select_change_time(index, phase):
    """Instant of a select change into decision index."""
    return edge(index) + SELECT_PHASES[phase]


def ignored(steps):
    """Indices of the decisions that the debounce ignores after a select change.

    The debounce ignores the decision that it samples at the first falling
    edge after the change and SELECT_SKIP more. A change while CLK is high
    meets the decision before the first one with the new setting in
    progress, and a change while CLK is low comes after that decision's
    falling edge.
    """
    found = set()
    for index, step in enumerate(steps):
        if index and step["select_moved"]:
            when = select_change_time(index, step["phase"])
            first = index - 1 if when < edge(index - 1) + PERIOD / 2 else index
            found.update(range(first, first + SELECT_SKIP + 1))
    return found


def expected(vdd):
    """Expected HI, LO and LOS at the strobe of each decision, or None where not judged.

    Decisions that are not judged still reach the debounce, so every outcome
    of such a decision is followed, and LOS is judged only where all agree.
    """
    steps = decisions(vdd)
    dropped, skipped = held(steps), ignored(steps)
    after, states = [], {RESET_STATE}
    for index, step in enumerate(steps):
        hi = int(step["vin"] > step["th_hi"])
        lo = int(step["vin"] < step["th_lo"])
        if index in dropped:
            states = {RESET_STATE}
        elif index not in skipped:
            hi_values = (hi,) if step["judged_hi"] else (0, 1)
            lo_values = (lo,) if step["judged_lo"] else (0, 1)
            states = {debounce(state, one_hi, one_lo)
                      for state in states for one_hi in hi_values for one_lo in lo_values}
        after.append(states)

    rows = []
    for index, step in enumerate(steps):
        # PD clears HI and LO until it falls, and the latch may evaluate
        # once at the release, so only strobes inside PD are judged.
        if step["pd"]:
            judged = index > 0 and index + 1 < len(steps) and bool(steps[index + 1]["pd"])
            rows.append((0 if judged else None, 0 if judged else None, 1))
            continue
        # PD rises before the strobe of the decision ahead of its first one
        if index + 1 < len(steps) and steps[index + 1]["pd"]:
            rows.append((0, 0, 1))
            continue
        levels = {state[0] for state in after[index - LATENCY]} if index >= LATENCY else {1}
        los = levels.pop() if len(levels) == 1 else None
        hi = int(step["vin"] > step["th_hi"]) if step["judged_hi"] else None
        lo = int(step["vin"] < step["th_lo"]) if step["judged_lo"] else None
        rows.append((hi, lo, los))
    return rows


# ------------------------------------------------------------ stimulus
def pwl_points(values, released=(), phases=None):
    """Corners of a PWL that moves after the edge before each change.

    A change at the first decision after a release moves with PD, RELEASE
    after the edge. Every other one moves CHANGE after it, or at the phase
    that phases gives for that decision where the source is a select.
    """
    def start(index):
        if index in released:
            return edge(index - 1) + RELEASE
        if phases is not None:
            return select_change_time(index, phases[index])
        return edge(index - 1) + CHANGE
    return steps(values, start, RAMP)


def write_stimulus(path):
    """Writes the PWL sources of the top bench at every supply: VIN and VREF may follow vdd."""
    symbolic = decisions_symbolic()
    lines = [
        "* " + "-" * 76,
        "* top_stimulus.inc   photocurrent, reference, selects and power-down",
        "* " + "-" * 76,
        "* Generated by python/twbench/top.py (make stimulus); do not edit.",
        "",
    ]

    def spice(value):
        return f"{{{value}}}" if isinstance(value, str) else f"{value:.6g}"

    phases = symbolic["phase"]
    sources = [("IPHOTO", "VSS PHOTO", [f"({value})/{LOAD:g}" if isinstance(value, str) else value / LOAD for value in symbolic["vin"]], None),
               ("VVREF", "VREF VSS", symbolic["vref"], None),
               ("VPDS", "PDS VSS", [f"{'vdd' if value else 0}" if value else 0 for value in symbolic["pd"]], None)]
    for bit in range(3):
        sources.append((f"VSELH{bit}", f"SEL_HI{bit} VSS", ["vdd" if (value >> bit) & 1 else 0 for value in symbolic["sel_hi"]], phases))
        sources.append((f"VSELL{bit}", f"SEL_LO{bit} VSS", ["vdd" if (value >> bit) & 1 else 0 for value in symbolic["sel_lo"]], phases))
    released = set(releases([{"pd": value} for value in symbolic["pd"]]))
    for name, nodes, values, timing in sources:
        points = " ".join(f"{time * 1e9:.3f}n {spice(value)}" for time, value in pwl_points(values, released, timing))
        lines.append(f"{name} {nodes} PWL({points})")
    lines += ["", f"* {len(symbolic['vin'])} decisions, last strobe at {(edge(len(symbolic['vin']) - 1) + STROBE) * 1e9:.0f} ns", ""]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))


def subcircuit(text, name):
    """Pins and body lines of one .subckt in a SPICE text, continuation lines joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name.lower():
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return words[2:], body
                if inner.split()[0].lower() == ".subckt":
                    raise MeasureError(f"{name} holds a nested .subckt, which the bench cannot place")
                body.append(inner)
            raise MeasureError(f"{name} has no .ends")
    raise MeasureError(f"no .subckt {name}")


def write_blocks(source, path):
    """Writes the body of tw_top as top-level lines of the bench, on nets named as its pins."""
    with open(source) as handle:
        pins, body = subcircuit(handle.read(), TOP_CELL)
    lines = [
        "* " + "-" * 76,
        "* top_blocks.inc   body of tw_top at the top level of the bench",
        "* " + "-" * 76,
        f"* Generated by python/twbench/top.py from {TOP_NETLIST} (make stimulus);",
        "* do not edit. The bench nets carry the names of the pins of tw_top.",
        "",
        *[" ".join(line.split()) for line in body],
        "",
    ]
    with open(path, "w") as handle:
        handle.write("\n".join(lines))
    return pins


def decisions_symbolic():
    """Stimulus values per decision, with the supply left as a formula."""
    found = {"vin": [], "vref": [], "sel_hi": [], "sel_lo": [], "pd": [], "phase": []}
    for count, vin, vref, sel_hi, sel_lo, pd, phase in stretches_of(schedule()):
        for _ in range(count):
            if isinstance(vin, tuple):
                fraction = (9 + sel_hi) / 16 if vin[0] == "hi" else (1 + sel_lo) / 16
                value = f"{vref}*{fraction}{vin[1]:+g}" if isinstance(vref, str) else round(vref * fraction + vin[1], 7)
            else:
                value = vin
            found["vin"].append(value)
            found["vref"].append(vref)
            found["sel_hi"].append(sel_hi)
            found["sel_lo"].append(sel_lo)
            found["pd"].append(pd)
            found["phase"].append(phase)
    return found


def stop_time():
    return edge(len(decisions(1.2)) - 1) + PERIOD


# ------------------------------------------------------------ judging
def errors(table, vdd):
    times = table["time"]
    wrong = []
    for index, (hi, lo, los) in enumerate(expected(vdd)):
        when = edge(index) + STROBE
        for name, wanted in (("hi", hi), ("lo", lo), ("los", los)):
            if wanted is None:
                continue
            got = level(value_at(times, table[name], when), vdd)
            if got != wanted:
                wrong.append(f"{name} at decision {index} ({when * 1e9:.0f} ns) is {got}, not {wanted}")
    return wrong


def los_fell_while_dark(table, vdd):
    """LOS must never fall between PD and the first in-window input."""
    _, first_light = dark_stretch(vdd)
    return crossings(table["time"], table["los"], vdd / 2, 0.0, edge(first_light) + CHANGE, rising=False)


def dark_stretch(vdd):
    """Index of the release of PD and of the first decision with the input lit."""
    steps = decisions(vdd)
    release = release_index(steps)
    first_light = next(index for index, step in enumerate(steps) if step["vin"] > step["th_lo"])
    return release, first_light


def stretches(vdd):
    """Name, release, end and expected (HI, LO) of the stretch that follows each release of PD.

    A stretch ends at the first decision whose input or setting differs, or
    one earlier where PD follows, because PD clears HI and LO before the
    strobe of the decision ahead of it.
    """
    steps = decisions(vdd)
    found = []
    for release in releases(steps):
        first = steps[release]
        key = tuple(first[name] for name in ("vin", "vref", "sel_hi", "sel_lo", "pd"))
        end = release
        while end < len(steps) and tuple(steps[end][name] for name in ("vin", "vref", "sel_hi", "sel_lo", "pd")) == key:
            end += 1
        if end < len(steps) and steps[end]["pd"]:
            end -= 1
        hi, lo = int(first["vin"] > first["th_hi"]), int(first["vin"] < first["th_lo"])
        name = "above_hi" if hi else "below_lo" if lo else "window"
        if first["vin"] < first["th_lo"] - 0.05:
            name = "dark"
        found.append((name, release, end, hi, lo))
    if not found:
        raise MeasureError("the schedule never releases PD")
    return found


def wakeup_outputs(table, vdd, stretch):
    """Decisions after PD falls until HI and LO are right for the rest of the stretch.

    The first decision after the release is number 1.
    """
    _, release, end, hi, lo = stretch
    times = table["time"]
    right = []
    for index in range(release, end):
        when = edge(index) + STROBE
        right.append(level(value_at(times, table["hi"], when), vdd) == hi
                     and level(value_at(times, table["lo"], when), vdd) == lo)
    if not right or not right[-1]:
        raise MeasureError("HI and LO are still wrong at the last decision of the stretch after a release")
    wrong = [number for number, good in enumerate(right, start=1) if not good]
    return max(wrong, default=0) + 1


def wakeup_bias(table, vdd, stretch):
    """Number of the first decision from which both tail mirror gates stay settled.

    An unbiased latch can give the right answer by chance, so the outputs
    alone understate the wake-up.
    """
    _, release, end, _, _ = stretch
    times = table["time"]
    number = 0
    for name in ("ibnh", "ibnl"):
        final = value_at(times, table[name], edge(end))
        if final > vdd - 0.2:
            raise MeasureError(f"{name} never leaves the supply, so its tails carry no current")
        for index in range(release, end):
            if abs(value_at(times, table[name], edge(index)) - final) > GATE_SETTLED:
                number = max(number, index - release + 2)
    if number > end - release:
        raise MeasureError("a tail mirror gate is still moving at the end of the stretch after a release")
    return max(number, 1)


def wakeups(table, vdd):
    """(name, outputs, bias) of every release, in the order of the schedule."""
    return [(stretch[0], wakeup_outputs(table, vdd, stretch), wakeup_bias(table, vdd, stretch))
            for stretch in stretches(vdd)]


def worst_wakeup(found):
    """Worst outputs, worst bias and worst wake-up over the releases of wakeups()."""
    if not found:
        raise MeasureError("no release to take a wake-up from")
    return (max(outputs for _, outputs, _ in found), max(bias for _, _, bias in found),
            max(max(outputs, bias) for _, outputs, bias in found))


def supply_current(table, start, stop):
    """Mean of I(VDD) + I(VREF) over [start, stop], in amperes drawn from the bench."""
    drawn = [-(vdd + vref) for vdd, vref in zip(table["ivdd"], table["ivref"])]
    return window_mean(table["time"], drawn, start, stop)


def block_currents(table, start, stop):
    """Mean current into the supply pin of each block, checked against the bench sources.

    A probe reads the current into its pin, so a block that draws current
    reads positive, as the total does.
    """
    found = {figure: window_mean(table["time"], table[column], start, stop) for figure, column in BLOCKS}
    error = supply_current(table, start, stop) - sum(found.values())
    if abs(error) > BLOCK_TOLERANCE:
        raise MeasureError(f"the blocks add up to {error * 1e6:+.4f} uA off the supply current")
    return found, error


def deck_header(deck):
    """The kit's model lines and options at the head of the bench's own deck,
    which the sign-off command wrote for this corner."""
    lines = []
    with open(deck) as handle:
        for line in handle:
            if line.startswith(".include cells.spice"):
                break
            if line.startswith((".lib ", ".include ", ".option ", ".temp ")):
                lines.append(line)
    if not any(line.startswith(".lib ") for line in lines):
        raise MeasureError(f"{deck} starts with no model library")
    return "".join(lines)


def debounce_current(folder, vdd):
    """Steady dark-stretch current of the routed debounce on the kit's
    transistor cells, at the corner of the bench's deck, in amperes."""
    work = os.path.join(folder, "debounce")
    os.makedirs(work, exist_ok=True)
    header = os.path.join(work, "header.spice")
    with open(header, "w") as handle:
        handle.write(deck_header(os.path.join(folder, "run.sp")))
    netlist = debounce_power.build_netlist(work)
    return debounce_power.steady_dark(header, netlist, work, vdd)


def current_window(vdd):
    """Twenty active periods in the first in-window stretch at VREF = 1.0 V."""
    _, first_light = dark_stretch(vdd)
    return edge(first_light), edge(first_light + 20)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Judges the whole-circuit bench.")
    parser.add_argument("--data", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "top.dat"))
    parser.add_argument("--vdd", type=float, default=float(os.environ.get("SIGNOFF_VDD", "nan")))
    parser.add_argument("--ibias", type=float, default=5e-6)
    parser.add_argument("--stimulus", help="write the PWL include to this path and stop")
    parser.add_argument("--blocks", help="write the body of tw_top as an include to this path and stop")
    arguments = parser.parse_args(argv)
    if arguments.stimulus:
        write_stimulus(arguments.stimulus)
        return 0
    if arguments.blocks:
        write_blocks(TOP_NETLIST, arguments.blocks)
        return 0
    try:
        if not arguments.vdd > 0:
            raise MeasureError("no supply voltage given")
        table = read_table(arguments.data, ["clk", "hi", "lo", "los", "ivdd", "ivref", "ibnh", "ibnl",
                                            *(column for _, column in BLOCKS)])
        wrong = errors(table, arguments.vdd)
        fell = los_fell_while_dark(table, arguments.vdd)
        for line in wrong[:20]:
            print(line, file=sys.stderr)
        if fell:
            print(f"LOS fell at {fell[0] * 1e9:.1f} ns with the input dark", file=sys.stderr)
        start, stop = current_window(arguments.vdd)
        current = supply_current(table, start, stop) + arguments.ibias
        blocks, error = block_currents(table, start, stop)
        woken = wakeups(table, arguments.vdd)
        debounce = debounce_current(os.path.dirname(os.path.abspath(arguments.data)), arguments.vdd)
        print(f"errors = {len(wrong) + len(fell)}")
        for name, outputs, bias in woken:
            print(f"wakeup_{name}_outputs_decisions = {outputs}")
            print(f"wakeup_{name}_bias_decisions = {bias}")
        outputs, bias, worst = worst_wakeup(woken)
        print(f"wakeup_outputs_decisions = {outputs}")
        print(f"wakeup_bias_decisions = {bias}")
        print(f"wakeup_decisions = {worst}")
        print(f"wakeup_margin_decisions = {FIRST_COUNTED - worst}")
        print(f"idd_ua = {current * 1e6:.3f}")
        for figure, value in blocks.items():
            print(f"{figure} = {value * 1e6:.3f}")
        print(f"ibias_ua = {arguments.ibias * 1e6:.3f}")
        print(f"block_sum_error_ua = {error * 1e6:.4f}")
        print(f"idd_debounce_transistors_ua = {debounce * 1e6:.3f}")
        print(f"ip_idd_ua = {(current + debounce) * 1e6:.3f}")
    except MeasureError as error:
        print(f"top: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
