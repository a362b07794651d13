# ----------------------------------------------------------------------------
# stimulus.py   bench clock, debounce timing and stepped inputs
# ----------------------------------------------------------------------------

# ------------------------------------------------------------ clock
# CLK rises at FIRST_EDGE and every PERIOD after it. Decisions move their
# outputs CHANGE after the edge, and PD falls RELEASE after an edge, while
# CLK is high.
PERIOD     = 20e-9
FIRST_EDGE = 10e-9
RAMP       = 100e-12
CHANGE     = 2e-9
RELEASE    = 5e-9

# ------------------------------------------------------------ debounce timing
# HI and LO pass two flops before the count, so LOS after a decision shows
# at the strobe two decisions later.
RUN_LENGTH = 8
LATENCY    = 2

# The debounce takes two periods to synchronise the release and holds the
# count cleared for eleven more falling edges, so with the release while
# CLK is high the eleventh decision after PD falls is its first count.
FIRST_COUNTED = 11

# state of the count after PD: (LOS, count, LOS set by PD)
RESET_STATE = (1, 0, 1)


def edge(index):
    return FIRST_EDGE + index * PERIOD


def debounce(state, hi, lo):
    """One counted decision of the debounce on (LOS, count, LOS set by PD).

    A LOS that PD set is cleared by decisions that are not below LO, and one
    that the input set only by decisions inside the window. A decision below
    LO hands a LOS that PD set to the input.
    """
    los, count, by_pd = state
    below = lo and not hi
    inside = not lo and not hi
    toward = below if not los else (not below if by_pd else inside)
    if not toward:
        return los, 0, 0 if below else by_pd
    count += 1
    if count == RUN_LENGTH:
        return 1 - los, 0, 0
    return los, count, by_pd


def steps(values, start, ramp):
    """Corners of a PWL that holds one value a decision.

    The change into decision index begins at start(index) and takes ramp.
    """
    points = [(0.0, values[0])]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            when = start(index)
            points += [(when, values[index - 1]), (when + ramp, values[index])]
    return points
