# ----------------------------------------------------------------------------
# search.py   trip-point bisection
# ----------------------------------------------------------------------------

from .waves import MeasureError


def bisect_trip(decide, low, high, resolution):
    """Input at which decide(x) turns from 0 to 1, to within resolution.

    decide must give 0 at low and 1 at high. Anything else, including a
    decision that is neither, stops the search with no figure.
    """
    if not high > low or not resolution > 0:
        raise MeasureError("the search needs low < high and a positive resolution")
    ends = decide(low), decide(high)
    if ends != (0, 1):
        raise MeasureError(f"decisions at the ends of [{low:g}, {high:g}] are {ends}, not (0, 1)")
    while high - low > resolution:
        middle = (low + high) / 2
        answer = decide(middle)
        if answer == 1:
            high = middle
        elif answer == 0:
            low = middle
        else:
            raise MeasureError(f"no clear decision at {middle:g}")
    return (low + high) / 2
