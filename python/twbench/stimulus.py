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
