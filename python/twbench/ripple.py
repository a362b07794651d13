# ----------------------------------------------------------------------------
# ripple.py   trip-point shift under supply ripple, worst phase
# ----------------------------------------------------------------------------

import math
import sys

from .ngspice import Context, evaluate, records, session
from .search import Recorded
from .waves import MeasureError, level

PERIOD         = 20e-9
FIRST_EDGE     = 10e-9
SLOTS          = 8
LEAD_PERIODS   = 1
SLOT_PERIODS   = 2
REFERENCE_SLOT_PERIODS = 1
CHANGE         = 2e-9
RAMP           = 100e-12
STROBE         = 15e-9
AMPLITUDE      = 0.025
REFERENCE_SPAN = 7.5e-3
RIPPLE_SPAN    = 2e-3
RESOLUTION     = 0.25e-3
RIPPLE_RESOLUTION = 0.5e-3
STEP           = 50e-12
MAX_STEP       = 1e-9

# Two reference transients resolve the trip without ripple to 0.25 mV, and
# three with ripple resolve each phase to 0.5 mV, which keeps one run near
# the 300 CPU s that it may take on the extracted blocks. A trip without
# ripple lies within 4 mV of its tap at every corner and crossing (tap
# error and nominal offset), and a shift beyond 1.5 mV ends the run with no
# figure rather than with a wrong one.
#
# The reference transients carry no ripple, so their slots are one period
# long and each judged decision follows the one of the slot before. The
# ripple transients keep two periods a slot, so that the phase step at the
# slot start lies a whole period before the judged edge.

# ngspice prints each level of a trial to six digits
TOLERANCE      = 1e-5

# ------------------------------------------------------------ settings
# Each setting holds both channels: (name, VREF, SEL_HI, SEL_LO) and the
# channels it judges. Tap 9 and tap 8 are the middle of the string, where
# its source impedance is highest.
SETTINGS = [
    ("mid_and_ground", "1.0", 0, 0, {"hi": "string middle", "lo": "near ground"}),
    ("supply_and_mid", "vdd-0.05", 7, 7, {"hi": "near supply", "lo": "string middle"}),
]
CHANNELS = ("hi", "lo")


# ------------------------------------------------------------ stimulus

def judged_edge(slot, periods=SLOT_PERIODS):
    return FIRST_EDGE + (LEAD_PERIODS + periods * slot) * PERIOD


def slot_start(slot, periods=SLOT_PERIODS):
    return 0.0 if slot == 0 else judged_edge(slot - 1, periods) + CHANGE


def stop_time(periods=SLOT_PERIODS):
    return judged_edge(SLOTS - 1, periods) + PERIOD


def ripple(time, vdd, hertz, amplitude):
    """Supply with the ripple phase of each slot set so that slot k meets phase k/8 at its edge."""
    slot = max(index for index in range(SLOTS) if slot_start(index) <= time)
    phase = 2 * math.pi * (hertz * (time - judged_edge(slot)) + slot / SLOTS)
    return vdd + amplitude * math.sin(phase)


def slot_phase(slot, hertz):
    """Phase of the ripple against sin(2 pi f t) in one slot, so that the slot meets phase slot/8 at its edge."""
    return 2 * math.pi * (slot / SLOTS - hertz * judged_edge(slot))


def weight_points(hertz, part):
    """PWL of cos (part = math.cos) or sin of the slot phase, changing with the signal at each slot start."""
    points = [(0.0, part(slot_phase(0, hertz)))]
    for slot in range(1, SLOTS):
        start = slot_start(slot)
        points += [(start, part(slot_phase(slot - 1, hertz))), (start + RAMP, part(slot_phase(slot, hertz)))]
    return points


def phases_at_edges(vdd, hertz, amplitude):
    """Supply value and slope at each judged edge, rounded, to show eight distinct phases."""
    found = []
    for slot in range(SLOTS):
        when = judged_edge(slot)
        value = ripple(when, vdd, hertz, amplitude) - vdd
        slope = (ripple(when + 1e-12, vdd, hertz, amplitude) - ripple(when - 1e-12, vdd, hertz, amplitude)) / 2e-12
        found.append((round(value, 6), round(slope / hertz, 3)))
    return found


def level_points(levels, periods=SLOT_PERIODS):
    points = [(0.0, levels[0])]
    for slot in range(1, SLOTS):
        start = slot_start(slot, periods)
        points += [(start, levels[slot - 1]), (start + RAMP, levels[slot])]
    return points


def pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {value:.7f}" for time, value in points)


def exact(points):
    return " ".join(f"{time!r} {value!r}" for time, value in points)


def thresholds(vref, sel_hi, sel_lo):
    return vref * (9 + sel_hi) / 16, vref * (1 + sel_lo) / 16


# ------------------------------------------------------------ trial counts
# Both searches shrink their intervals by fixed factors, so the number of
# transients is known before the first one runs.

def reference_trials():
    width, count = 2 * REFERENCE_SPAN, 0
    while width > RESOLUTION * 1.001:
        width /= (SLOTS - 1) if count == 0 else (SLOTS + 1)
        count += 1
    return count


def ripple_trials():
    width, count = 2 * RIPPLE_SPAN, 0
    while width > RIPPLE_RESOLUTION * 1.001:
        width /= 2
        count += 1
    return count


# ------------------------------------------------------------ deck

def circuit(vdd, hertz):
    """Both channels, the string and the bias. The control section sets every source it needs."""
    def bits(prefix):
        return "\n".join(f"{'V' + prefix + str(bit):<11} {prefix + str(bit):<10} VSS        0" for bit in range(3))

    signal = pwl(level_points([0.0] * SLOTS))
    return f"""
* The ripple is amplitude x sin(2 pi f t + phase of the slot). A behavioural
* source makes it without the breakpoints that a PWL of the sine would set
* every few hundred picoseconds. VAMPLITUDE is 0 V for the reference trials.
VVDD        VDD        RIPPLE     {vdd!r}
BRIPPLE     RIPPLE     0          V = v(amplitude) * (v(cosine) * sin({2 * math.pi * hertz!r} * time) + v(sine) * cos({2 * math.pi * hertz!r} * time))
VAMPLITUDE  AMPLITUDE  0          0
VCOSINE     COSINE     0          PWL({exact(weight_points(hertz, math.cos))})
VSINE       SINE       0          PWL({exact(weight_points(hertz, math.sin))})
VVSS        VSS        0          0
IIBIAS      VSS        IBIAS      5u
* The bias line carries 1 pF to VSS, as a line from a bias generator does.
* Behind the ideal source alone, a run at ss_cold and 10 MHz stopped on a
* time step too small at IBIAS.
CIBIAS      IBIAS      VSS        1p
VCLK        CLKS       VSS        PULSE(0 {vdd!r} 10n 100p 100p 9.9n 20n)
RCLK        CLKS       CLK        200
VPD         PD         VSS        0
VVREF       VREF       VSS        0
{bits("SELH")}
{bits("SELL")}
VSIGH       SIGH       VSS        PWL({signal})
VSIGL       SIGL       VSS        PWL({signal})
RSH         SIGH       INP_H      2k
RSL         SIGL       INN_L      2k
XHI         VDD VSS INP_H THH IBNH CLK PD OUT_HI tw_core
XLO         VDD VSS THL INN_L IBNL CLK PD OUT_LO tw_core
XTH         VDD VSS VREF PD SELH2 SELH1 SELH0 SELL2 SELL1 SELL0 THH THL tw_thresholds
XBIAS       VDD VSS IBIAS PD IBNH IBNL tw_bias
CHI         OUT_HI     VSS        20f
CLO         OUT_LO     VSS        20f
"""


def max_step(hertz):
    """Largest step of a rippled trial: sixteen a ripple period, and MAX_STEP at 10 MHz."""
    return min(MAX_STEP, 1 / (16 * hertz))


def numbers(values):
    return " ".join(repr(float(value)) for value in values)


def signal_vectors(periods):
    """PWL of the signal as a base of times plus one mask of value positions per slot."""
    points = level_points(list(range(SLOTS)), periods)
    base = [number for time, _ in points for number in (time, 0.0)]
    lines = [f"compose signal_base_{periods} values {numbers(base)}"]
    for slot in range(SLOTS):
        mask = [number for _, index in points for number in (0.0, float(index == slot))]
        lines.append(f"compose signal_mask_{periods}_{slot} values {numbers(mask)}")
    return "\n".join(lines)


def trial_block(index, vdd, step, periods):
    """One transient: set both signals, run, strobe every slot, print the trial, decide."""
    lines = []
    for channel in CHANNELS:
        terms = " + ".join(f"signal_mask_{periods}_{slot} * {channel}_level_{slot}" for slot in range(SLOTS))
        lines.append(f"alter @vsig{channel[0]}[pwl] = signal_base_{periods} + {terms}")
    lines.append(f"tran {STEP!r} {stop_time(periods)!r} 0 {step!r}")
    for channel in CHANNELS:
        for slot in range(SLOTS):
            lines.append(f"meas tran {channel}_out_{slot} find v(out_{channel}) at={judged_edge(slot, periods) + STROBE!r}")
    printed = [f"$&{channel}_level_{slot}" for channel in CHANNELS for slot in range(SLOTS)]
    printed += [f"$&{channel}_out_{slot}" for channel in CHANNELS for slot in range(SLOTS)]
    lines.append(f"echo ripple_trial {index} " + " ".join(printed))

    # LO is high below its threshold: turn it round so that both rise with the signal
    for channel in CHANNELS:
        above, below = ("1", "0") if channel == "hi" else ("0", "1")
        for slot in range(SLOTS):
            name = f"{channel}_bit_{slot}"
            lines += [f"let {name} = -1",
                      f"if {channel}_out_{slot} ge {0.7 * vdd!r}", f"  let {name} = {above}", "end",
                      f"if {channel}_out_{slot} le {0.3 * vdd!r}", f"  let {name} = {below}", "end",
                      f"if {name} lt 0", "  let going = 0", "end"]
    lines.append("destroy all")
    return lines


def reference_block(index, first, vdd):
    lines = []
    for channel in CHANNELS:
        for slot in range(SLOTS):
            share = f"{slot} / {SLOTS - 1}" if first else f"({slot} + 1) / {SLOTS + 1}"
            lines.append(f"let {channel}_level_{slot} = {channel}_low + ({channel}_high - {channel}_low) * {share}")
    lines += trial_block(index, vdd, MAX_STEP, REFERENCE_SLOT_PERIODS)
    for channel in CHANNELS:
        if first:
            lines += [f"if {channel}_bit_0 ne 0", "  let going = 0", "end",
                      f"if {channel}_bit_{SLOTS - 1} ne 1", "  let going = 0", "end"]
        for slot in range(SLOTS - 1):
            lines += [f"if {channel}_bit_{slot} gt {channel}_bit_{slot + 1}", "  let going = 0", "end"]
        for slot in range(SLOTS):
            lines += [f"if {channel}_bit_{slot} eq 0", f"  let {channel}_low = {channel}_level_{slot}", "end"]
        for slot in reversed(range(SLOTS)):
            lines += [f"if {channel}_bit_{slot} eq 1", f"  let {channel}_high = {channel}_level_{slot}", "end"]
    return lines


def ripple_block(index, vdd, hertz):
    lines = []
    for channel in CHANNELS:
        for slot in range(SLOTS):
            lines.append(f"let {channel}_level_{slot} = ({channel}_low_{slot} + {channel}_high_{slot}) / 2")
    lines += trial_block(index, vdd, max_step(hertz), SLOT_PERIODS)
    for channel in CHANNELS:
        for slot in range(SLOTS):
            lines += [f"if {channel}_bit_{slot} eq 1", f"  let {channel}_high_{slot} = {channel}_level_{slot}", "end",
                      f"if {channel}_bit_{slot} eq 0", f"  let {channel}_low_{slot} = {channel}_level_{slot}", "end"]
    return lines


def guarded(lines):
    return ["if going gt 0", *(f"  {line}" for line in lines), "end"]


def control(vdd, hertz):
    """Both settings, each a reference search without ripple and then one with it, unrolled."""
    names = [f"{channel}_{name}" for channel in CHANNELS for name in ("low", "high", "still")]
    names += [f"{channel}_{name}_{slot}" for channel in CHANNELS
              for name in ("level", "bit", "low", "high") for slot in range(SLOTS)]
    lines = [".control", "save v(out_hi) v(out_lo)",
             "* Every operating point of this bench goes to gmin stepping, so the plain",
             "* Newton attempt is skipped. trtol is doubled from 7 because reltol is",
             "* already ten times tighter than the default, and every trip point at tt",
             "* came out the same as with 7. A looser reltol stopped runs at ss_cold",
             "* on a time step too small at the bias node. KLU solves a time point",
             "* about a fifth faster than the Sparse solver, with the same trips.",
             "option noopiter trtol=14 klu",
             signal_vectors(REFERENCE_SLOT_PERIODS),
             signal_vectors(SLOT_PERIODS)]
    lines += [f"let {name} = 0" for name in names]
    lines.append("let going = 1")

    index = 0
    for name, vref_text, sel_hi, sel_lo, _ in SETTINGS:
        vref = evaluate(vref_text, vdd)
        centres = dict(zip(CHANNELS, thresholds(vref, sel_hi, sel_lo)))
        lines += ["", f"* ---- {name}", f"alter vvref dc = {vref!r}"]
        for prefix, code in (("selh", sel_hi), ("sell", sel_lo)):
            lines += [f"alter v{prefix}{bit} dc = {vdd if (code >> bit) & 1 else 0.0!r}" for bit in range(3)]

        lines.append("alter vamplitude dc = 0")
        for channel, centre in centres.items():
            lines += [f"let {channel}_low = {centre - REFERENCE_SPAN!r}", f"let {channel}_high = {centre + REFERENCE_SPAN!r}"]
        for count in range(reference_trials()):
            lines += guarded(reference_block(index, count == 0, vdd))
            index += 1

        lines.append(f"alter vamplitude dc = {AMPLITUDE!r}")
        for channel in CHANNELS:
            lines.append(f"let {channel}_still = ({channel}_low + {channel}_high) / 2")
            for slot in range(SLOTS):
                lines += [f"let {channel}_low_{slot} = {channel}_still - {RIPPLE_SPAN!r}",
                          f"let {channel}_high_{slot} = {channel}_still + {RIPPLE_SPAN!r}"]
        for count in range(ripple_trials()):
            lines += guarded(ripple_block(index, vdd, hertz))
            index += 1
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def body(vdd, hertz):
    return circuit(vdd, hertz) + control(vdd, hertz)


# ------------------------------------------------------------ searches

def decisions(outputs, vdd):
    """Decisions of both channels from the sixteen strobed outputs, both rising with the signal."""
    found = {}
    for number, channel in enumerate(CHANNELS):
        bits = []
        for slot, value in enumerate(outputs[number * SLOTS:(number + 1) * SLOTS]):
            bit = level(value, vdd)
            if bit is None:
                raise MeasureError(f"{channel} output of slot {slot} is neither high nor low ({value:g} V)")
            bits.append(bit if channel == "hi" else 1 - bit)
        found[channel] = bits
    return found


def reference(trial, centres):
    """Trip of each channel without ripple: each transient tries eight levels a channel."""
    intervals = {channel: [centre - REFERENCE_SPAN, centre + REFERENCE_SPAN] for channel, centre in centres.items()}
    first = True
    while max(high - low for low, high in intervals.values()) > RESOLUTION * 1.001:
        levels = {}
        for channel, (low, high) in intervals.items():
            if first:
                levels[channel] = [low + (high - low) * index / (SLOTS - 1) for index in range(SLOTS)]
            else:
                levels[channel] = [low + (high - low) * (index + 1) / (SLOTS + 1) for index in range(SLOTS)]
        answers = trial(levels["hi"], levels["lo"])
        for channel, bits in answers.items():
            if bits != sorted(bits):
                raise MeasureError(f"{channel} decisions {bits} do not rise with the input")
            if first and (bits[0], bits[-1]) != (0, 1):
                raise MeasureError(f"the {channel} trip point lies outside its search window")
            points = levels[channel]
            rise = bits.index(1) if 1 in bits else SLOTS
            low = points[rise - 1] if rise > 0 else intervals[channel][0]
            high = points[rise] if rise < SLOTS else intervals[channel][1]
            intervals[channel] = [low, high]
        first = False
    return {channel: (low + high) / 2 for channel, (low, high) in intervals.items()}


def with_ripple(trial, centres):
    """Trip of each channel at each of the eight phases: one bisection a slot, all in step.

    A trip beyond the window leaves its interval at the window's edge, and
    then there is no figure.
    """
    starts = {channel: (centre - RIPPLE_SPAN, centre + RIPPLE_SPAN) for channel, centre in centres.items()}
    intervals = {channel: [list(starts[channel]) for _ in range(SLOTS)] for channel in centres}
    while max(high - low for intervals_of in intervals.values() for low, high in intervals_of) > RIPPLE_RESOLUTION * 1.001:
        middles = {channel: [(low + high) / 2 for low, high in intervals[channel]] for channel in intervals}
        answers = trial(middles["hi"], middles["lo"])
        for channel, bits in answers.items():
            for slot, bit in enumerate(bits):
                intervals[channel][slot][bit] = middles[channel][slot]
    for channel, intervals_of in intervals.items():
        for slot, (low, high) in enumerate(intervals_of):
            if low == starts[channel][0] or high == starts[channel][1]:
                raise MeasureError(f"the {channel} trip at phase {slot} moves beyond {RIPPLE_SPAN * 1e3:g} mV")
    return {channel: [(low + high) / 2 for low, high in intervals[channel]] for channel in intervals}


def phase_shifts_from(text, vdd):
    """Signed shift of the trip at each phase, per setting and channel, replayed from the printed trials."""
    trials = [(values[:2 * SLOTS], values[2 * SLOTS:]) for values in records(text, "ripple_trial", 1 + 4 * SLOTS)]
    recorded = Recorded(trials, TOLERANCE)

    def trial(hi_levels, lo_levels):
        return decisions(recorded.take(list(hi_levels) + list(lo_levels)), vdd)

    phases = {}
    for name, vref_text, sel_hi, sel_lo, _ in SETTINGS:
        centres = dict(zip(CHANNELS, thresholds(evaluate(vref_text, vdd), sel_hi, sel_lo)))
        still = reference(trial, centres)
        moved = with_ripple(trial, still)
        for channel, trips in moved.items():
            phases[f"{name}_{channel}"] = [trip - still[channel] for trip in trips]
    recorded.close()
    return phases, len(trials)


def worst_shifts(phases):
    """Worst shift of each setting and channel over the eight phases."""
    return {name: max(abs(shift) for shift in shifts) for name, shifts in phases.items()}


def shifts_from(text, vdd):
    phases, trials = phase_shifts_from(text, vdd)
    return worst_shifts(phases), trials


def main():
    try:
        context = Context()
        hertz = context.parameter("ripple_hz")
        edges = phases_at_edges(context.vdd, hertz, AMPLITUDE)
        if len(set(edges)) != SLOTS:
            raise MeasureError(f"the judged edges do not meet eight distinct ripple phases: {edges}")
        phases, trials = phase_shifts_from(session(context, body(context.vdd, hertz), "ripple"), context.vdd)
    except MeasureError as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1

    # Slot k meets ripple phase k x 45 degrees at its judged edge.
    for name, shifts in phases.items():
        for slot, shift in enumerate(shifts):
            print(f"shift_{name}_phase{slot}_mv = {shift * 1e3:.4f}")

    shifts = worst_shifts(phases)
    for name, shift in shifts.items():
        print(f"shift_{name}_mv = {shift * 1e3:.4f}")
    print(f"shift_mv = {max(shifts.values()) * 1e3:.4f}")
    print(f"ripple_trials = {trials}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
