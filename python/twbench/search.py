# ----------------------------------------------------------------------------
# search.py   trip-point bisection
# ----------------------------------------------------------------------------

from .waves import MeasureError


def judge_trial(vdd, resolution, trial_limit):
    """Control-language lines that judge one trial of a bisection and narrow its window.

    They read level, trial, dvin, lower and upper, and set bit, first and
    going. Both ends run before either is judged, and a level that is
    neither high nor low ends the search.
    """
    return f"""  let bit = -1
  if level ge {0.7 * vdd!r}
    let bit = 1
  end
  if level le {0.3 * vdd!r}
    let bit = 0
  end

  if trial eq 0
    let first = bit
  end
  if trial eq 1
    if first ne 0
      let going = 0
    end
    if bit ne 1
      let going = 0
    end
  end
  if trial gt 1
    if bit eq 1
      let upper = dvin
    end
    if bit eq 0
      let lower = dvin
    end
    if bit lt 0
      let going = 0
    end
  end
  if upper - lower le {resolution!r}
    let going = 0
  end

  let trial = trial + 1
  if trial ge {trial_limit}
    let going = 0
  end"""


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


class Recorded:
    """Trials that one ngspice process ran, handed back in the order a search asks for them.

    Each trial is (inputs, answer). The search must ask for exactly the
    inputs that were run, to within tolerance, and for every trial.
    """

    def __init__(self, trials, tolerance):
        self.trials = list(trials)
        self.tolerance = tolerance
        self.used = 0

    def take(self, wanted):
        if self.used >= len(self.trials):
            raise MeasureError(f"ngspice stopped after {len(self.trials)} trials, before the search had its figure")
        inputs, answer = self.trials[self.used]
        if len(inputs) != len(wanted) or any(abs(ran - asked) > self.tolerance for ran, asked in zip(inputs, wanted)):
            raise MeasureError(f"trial {self.used} ran at {list(inputs)}, where the search asks for {list(wanted)}")
        self.used += 1
        return answer

    def close(self):
        if self.used != len(self.trials):
            raise MeasureError(f"ngspice ran {len(self.trials)} trials, where the search needs {self.used}")
