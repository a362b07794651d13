# ----------------------------------------------------------------------------
# offset.py   input-referred trip point of one core
# ----------------------------------------------------------------------------

import os
import sys

from .ngspice import WARM_UP, Context, records, session
from .search import Recorded, bisect_trip, judge_trial
from .waves import MeasureError, level

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# The worst sigma is 3.4 mV (ff_hot, extracted core), so the window holds
# six sigma. A trip outside it ends the search with no figure.
LOW, HIGH   = -20e-3, 20e-3
RESOLUTION  = 0.2e-3
TRIAL_LIMIT = 16
TOLERANCE   = 1e-6

# ------------------------------------------------------------ trial timing
# The whole search is one transient, one decision a trial. CLK rises at
# 0.2 ns and every 20 ns after. OUT is read 6 ns after each edge, three
# times the slowest decision delay at 5 mV, and the transient pauses
# there while the next input is set. Only the 2 kOhm side moves, and it
# has 14 ns to settle before the next edge. The threshold side behind
# 25 kOhm, whose time constant is near a period, stays at the common mode.
# Every judged decision thus follows another one by one period, as in
# steady operation, and its kickback is part of the figure. The transient
# first pauses once at WARM_UP, before the first edge.
EDGE     = 0.2e-9
PERIOD   = 20e-9
READ     = 6e-9
STEP     = 0.5e-9
MAX_STEP = 1e-9


def control(cm, vdd):
    """One whole bisection in the control language, which prints every trial."""
    clock = f"0 {vdd!r} {EDGE!r} 100e-12 100e-12 9.9e-9 {PERIOD!r}"
    stop = EDGE + TRIAL_LIMIT * PERIOD
    return f"""
.control
save v(out)
* Every operating point of this bench goes to gmin stepping, so the plain
* Newton attempt is skipped. KLU gives the same trips as the default
* solver and saves about 10 % of a search.
option noopiter klu
alter @vclk[pulse] = [ {clock} ]

let lower = {LOW!r}
let upper = {HIGH!r}
let trial = 0
let going = 1
let dvin = lower
let level = 0
let bit = 0
let first = 0
let pause = {EDGE + READ!r}

alter vsp dc = {cm!r} + dvin
stop when time = {WARM_UP!r}
stop when time = $&pause
tran {STEP!r} {stop!r} 0 {MAX_STEP!r}
resume
while going gt 0
  let level = v(out)[length(v(out)) - 1]
  echo offset_trial $&trial $&dvin $&level

{judge_trial(vdd, RESOLUTION, TRIAL_LIMIT)}

  if trial eq 1
    let dvin = upper
  else
    let dvin = (lower + upper) / 2
  end
  if going gt 0
    alter vsp dc = {cm!r} + dvin
    let pause = pause + {PERIOD!r}
    stop when time = $&pause
    resume
  end
end
.endc
"""


def body(cm, vdd):
    with open(os.path.join(ROOT, "benches", "offset_step.cir")) as handle:
        circuit = handle.read()
    return f".include \"{ROOT}/benches/bench_supplies.inc\"\n{circuit}\n{control(cm, vdd)}"


def trip_from(text, vdd):
    """Trip point and trial count from the printed trials, replayed through the bisection."""
    trials = [((dvin,), level(out, vdd)) for dvin, out in records(text, "offset_trial", 3)]
    recorded = Recorded(trials, TOLERANCE)
    trip = bisect_trip(lambda dvin: recorded.take([dvin]), LOW, HIGH, RESOLUTION)
    recorded.close()
    return trip, len(trials)


def main():
    try:
        context = Context()
        cm = context.parameter("cm")
        trip, trials = trip_from(session(context, body(cm, context.vdd), "offset"), context.vdd)
    except MeasureError as error:
        print(f"offset: {error}", file=sys.stderr)
        return 1
    print(f"offset_mv = {trip * 1e3:.4f}")
    print(f"offset_trials = {trials}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
