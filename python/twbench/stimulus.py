# ----------------------------------------------------------------------------
# stimulus.py   PWL corners of stepped bench inputs
# ----------------------------------------------------------------------------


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
