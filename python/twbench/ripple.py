# ----------------------------------------------------------------------------
# ripple.py   trip-point shift under supply ripple, worst phase
# ----------------------------------------------------------------------------

import math
import sys

from .ngspice import Context, run
from .waves import MeasureError, level

PERIOD       = 20e-9
FIRST_EDGE   = 10e-9
SLOTS        = 8
SLOT_PERIODS = 2
CHANGE       = 2e-9
STROBE       = 15e-9
AMPLITUDE    = 0.025
REFERENCE_SPAN = 30e-3
RIPPLE_SPAN    = 4e-3
RESOLUTION     = 0.25e-3

# ------------------------------------------------------------ settings
# Each setting holds both channels: (name, VREF, SEL_HI, SEL_LO) and the
# channels it judges. Tap 9 and tap 8 are the middle of the string, where
# its source impedance is highest.
SETTINGS = [
    ("mid_and_ground", "1.0", 0, 0, {"hi": "string middle", "lo": "near ground"}),
    ("supply_and_mid", "vdd-0.05", 7, 7, {"hi": "near supply", "lo": "string middle"}),
]


def judged_edge(slot):
    return FIRST_EDGE + (SLOT_PERIODS * (slot + 1) - 1) * PERIOD


def slot_start(slot):
    return 0.0 if slot == 0 else judged_edge(slot - 1) + CHANGE


def stop_time():
    return judged_edge(SLOTS - 1) + PERIOD


def ripple(time, vdd, hertz, amplitude):
    """Supply with the ripple phase of each slot set so that slot k meets phase k/8 at its edge."""
    slot = max(index for index in range(SLOTS) if slot_start(index) <= time)
    phase = 2 * math.pi * (hertz * (time - judged_edge(slot)) + slot / SLOTS)
    return vdd + amplitude * math.sin(phase)


def supply_points(vdd, hertz, amplitude):
    step = min(1 / (16 * hertz), 1e-9)
    points, time = [], 0.0
    for slot in range(SLOTS):
        start, end = slot_start(slot), slot_start(slot + 1) if slot + 1 < SLOTS else stop_time()
        time = start
        while time < end - 1e-15:
            points.append((time, ripple(time, vdd, hertz, amplitude)))
            time += step
        if slot + 1 < SLOTS:
            points.append((end - 1e-12, ripple(end - 1e-12, vdd, hertz, amplitude)))
    points.append((stop_time(), ripple(stop_time(), vdd, hertz, amplitude)))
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


def level_points(levels):
    points = [(0.0, levels[0])]
    for slot in range(1, SLOTS):
        start = slot_start(slot)
        points += [(start, levels[slot - 1]), (start + 100e-12, levels[slot])]
    return points


def pwl(points):
    return " ".join(f"{time * 1e9:.4f}n {value:.7f}" for time, value in points)


def body(vdd, vref, sel_hi, sel_lo, hertz, amplitude, hi_levels, lo_levels):
    def bits(prefix, value):
        return "\n".join(f"V{prefix}{bit} {prefix}{bit} VSS {vdd if (value >> bit) & 1 else 0}" for bit in range(3))

    strobes = "\n".join(f"meas tran hi{slot} find v(out_hi) at={(judged_edge(slot) + STROBE) * 1e9:.3f}n\n"
                        f"meas tran lo{slot} find v(out_lo) at={(judged_edge(slot) + STROBE) * 1e9:.3f}n"
                        for slot in range(SLOTS))
    return f"""
VVDD    VDD   0   PWL({pwl(supply_points(vdd, hertz, amplitude))})
VVSS    VSS   0   0
IIBIAS  VSS   IBIAS 5u
VCLK    CLKS  VSS PULSE(0 {vdd} 10n 100p 100p 9.9n 20n)
RCLK    CLKS  CLK 200
VPD     PD    VSS 0
VVREF   VREF  VSS {vref}
{bits("SELH", sel_hi)}
{bits("SELL", sel_lo)}
VSIGH   SIGH  VSS PWL({pwl(level_points(hi_levels))})
VSIGL   SIGL  VSS PWL({pwl(level_points(lo_levels))})
RSH     SIGH  INP_H 2k
RSL     SIGL  INN_L 2k
XHI     VDD VSS INP_H THH IBNH CLK PD OUT_HI tw_core
XLO     VDD VSS THL INN_L IBNL CLK PD OUT_LO tw_core
XTH     VDD VSS VREF PD SELH2 SELH1 SELH0 SELL2 SELL1 SELL0 THH THL tw_thresholds
XBIAS   VDD VSS IBIAS PD IBNH IBNL tw_bias
CHI     OUT_HI VSS 20f
CLO     OUT_LO VSS 20f
.control
save v(out_hi) v(out_lo)
tran 50p {stop_time() * 1e9:.1f}n
{strobes}
.endc
"""


class Trial:
    """One transient: eight judged levels for each channel, returns the decisions."""

    def __init__(self, context, vref, sel_hi, sel_lo, hertz, amplitude):
        self.context, self.setting = context, (vref, sel_hi, sel_lo, hertz, amplitude)

    def __call__(self, hi_levels, lo_levels):
        vref, sel_hi, sel_lo, hertz, amplitude = self.setting
        vdd = self.context.vdd
        found = run(self.context, body(vdd, vref, sel_hi, sel_lo, hertz, amplitude, hi_levels, lo_levels),
                    f"ripple{self.context.runs:02d}")
        decisions = {}
        for channel in ("hi", "lo"):
            bits = []
            for slot in range(SLOTS):
                name = f"{channel}{slot}"
                if name not in found:
                    raise MeasureError(f"the ripple deck printed no {name}")
                bit = level(found[name], vdd)
                if bit is None:
                    raise MeasureError(f"{name} is neither high nor low")
                # LO is high below its threshold: turn it round so that both rise with the signal
                bits.append(bit if channel == "hi" else 1 - bit)
            decisions[channel] = bits
        return decisions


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
    while max(high - low for intervals_of in intervals.values() for low, high in intervals_of) > RESOLUTION * 1.001:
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


def thresholds(vref, sel_hi, sel_lo):
    return vref * (9 + sel_hi) / 16, vref * (1 + sel_lo) / 16


def main():
    try:
        context = Context()
        hertz = context.parameter("ripple_hz")
        phases = phases_at_edges(context.vdd, hertz, AMPLITUDE)
        if len(set(phases)) != SLOTS:
            raise MeasureError(f"the judged edges do not meet eight distinct ripple phases: {phases}")
        worst = 0.0
        for name, vref_text, sel_hi, sel_lo, labels in SETTINGS:
            vref = float(eval(vref_text, {"__builtins__": {}}, {"vdd": context.vdd}))
            th_hi, th_lo = thresholds(vref, sel_hi, sel_lo)
            still = reference(Trial(context, vref, sel_hi, sel_lo, hertz, 0.0), {"hi": th_hi, "lo": th_lo})
            moved = with_ripple(Trial(context, vref, sel_hi, sel_lo, hertz, AMPLITUDE), still)
            for channel, trips in moved.items():
                shift = max(abs(trip - still[channel]) for trip in trips)
                print(f"shift_{name}_{channel}_mv = {shift * 1e3:.4f}")
                worst = max(worst, shift)
    except MeasureError as error:
        print(f"ripple: {error}", file=sys.stderr)
        return 1
    print(f"shift_mv = {worst * 1e3:.4f}")
    print(f"ripple_runs = {context.runs}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
