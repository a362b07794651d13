# ----------------------------------------------------------------------------
# model.py   channel model fit and its check against the transistors
# ----------------------------------------------------------------------------

import csv
import glob
import os
import subprocess
import sys
from collections import namedtuple

from .fit import fit_delay, fit_floor, fit_offsets
from .ngspice import Context, records, session
from .search import Recorded, bisect_trip, judge_trial
from .stimulus import steps
from .waves import MeasureError, crossings, level, read_table, value_at

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

# ------------------------------------------------------------ points
# A common mode is the threshold on INN, and an overdrive is counted from
# the trip point of the transistors at that threshold. The law is fitted
# at three common modes and three overdrives, and the floor at 0.4 V
# either side of the middle, where stage 2 and the latch input pair are
# fully steered. Every other point is compared, as are the trip points at
# CHECK_MODES.
EDGE_MARGIN      = 0.05
LAW_OVERDRIVES   = (0.5e-3, 5e-3, 50e-3)
CHECK_OVERDRIVES = (2e-3, 20e-3)
FLOOR_OVERDRIVE  = 0.4
CHECK_MODES      = (0.3, 0.9)

# ------------------------------------------------------------ trip search
# Nominal devices trip within 1 mV of the threshold, so a window of 10 mV
# either side is wide. A trip outside it ends the search with no figure.
LOW, HIGH   = -10e-3, 10e-3
RESOLUTION  = 0.05e-3
TRIAL_LIMIT = 16
TOLERANCE   = 1e-7

# ------------------------------------------------------------ timing
# CLK rises at 0.2 ns and every 20 ns after. An input moves 2 ns after the
# edge before its decision. A trip trial starts from its own operating
# point and reads OUT 6 ns after its second edge, as the offset bench does,
# because a first decision after an operating point went the wrong way
# 0.5 mV below the trip at tt.
PERIOD        = 20e-9
HALF          = 10e-9
EDGE          = 0.2e-9
CHANGE        = 2e-9
RAMP          = 100e-12
READ          = EDGE + PERIOD + 6e-9
STEP          = 0.5e-9
TRIP_MAX_STEP = 1e-9
MAX_STEP      = 0.1e-9

Decision = namedtuple("Decision", "plus minus judged")
Judged   = namedtuple("Judged", "mode overdrive role")
Fit      = namedtuple("Fit", "t va floor offsets")


def fit_modes(vdd):
    return (EDGE_MARGIN, vdd / 2, vdd - EDGE_MARGIN)


def all_modes(vdd):
    return sorted(fit_modes(vdd) + CHECK_MODES)


def edge(index):
    return EDGE + index * PERIOD


def clock(vdd):
    return f"0 {vdd!r} {EDGE!r} 100e-12 100e-12 9.9e-9 {PERIOD!r}"


# ------------------------------------------------------------ transistor trips

def trip_control(modes, vdd):
    """Bisections at every common mode in one control section, each trial printed."""
    lines = [".control", "save v(out)", "option noopiter", f"alter @vclk[pulse] = [ {clock(vdd)} ]",
             "* made before the first transient, so that destroy all keeps them",
             "let count = 0", "let dvin = 0", "let plus = 0", "let level = 0", "let bit = 0", "let first = 0"]
    for index, mode in enumerate(modes):
        lines.append(f"""
* ---- trip at {mode:.4f} V
alter @vsn[pwl] = [ 0 {mode!r} 1 {mode!r} ]
let lower = {LOW!r}
let upper = {HIGH!r}
let trial = 0
let going = 1
while going gt 0
  if trial eq 0
    let dvin = lower
  else
    if trial eq 1
      let dvin = upper
    else
      let dvin = (lower + upper) / 2
    end
  end
  let plus = {mode!r} + dvin
  alter @vsp[pwl] = [ 0 $&plus 1 $&plus ]
  tran {STEP!r} {READ!r} 0 {TRIP_MAX_STEP!r}
  let level = v(out)[length(v(out)) - 1]
  echo trip_trial $&count {index} $&dvin $&level
  destroy all
  let count = count + 1

{judge_trial(vdd, RESOLUTION, TRIAL_LIMIT)}
end""")
    lines.append(".endc")
    return "\n".join(lines)


def trips_from(text, modes, vdd):
    """Trip point at each common mode, replayed through the bisection from the printed trials."""
    trials = records(text, "trip_trial", 4)
    if any(mode not in range(len(modes)) for mode, _, _ in trials):
        raise MeasureError("a trip trial names a common mode that was not searched")
    found = []
    for index in range(len(modes)):
        own = [((dvin,), level(out, vdd)) for mode, dvin, out in trials if mode == index]
        recorded = Recorded(own, TOLERANCE)
        found.append(bisect_trip(lambda dvin: recorded.take([dvin]), LOW, HIGH, RESOLUTION))
        recorded.close()
    return found


# ------------------------------------------------------------ decision trains

def trains(trips, vdd):
    """Decisions of every transient, one transient a common mode.

    Each overdrive is set up on its negative side and then judged rising
    and falling, so every judged decision moves OUT. The largest overdrive
    comes first, where the first decision after the operating point is
    certain.
    """
    law_modes = fit_modes(vdd)
    runs = []
    for mode in all_modes(vdd):
        trip = trips[mode]
        overdrives = sorted(LAW_OVERDRIVES + CHECK_OVERDRIVES, reverse=True)
        if mode == law_modes[1]:
            overdrives.insert(0, FLOOR_OVERDRIVE)
        run = []
        for overdrive in overdrives:
            if overdrive == FLOOR_OVERDRIVE:
                role = "floor"
            elif mode in law_modes and overdrive in LAW_OVERDRIVES:
                role = "law"
            else:
                role = "check"
            run += [Decision(mode + trip - overdrive, mode, None),
                    Decision(mode + trip + overdrive, mode, Judged(mode, overdrive, role)),
                    Decision(mode + trip - overdrive, mode, Judged(mode, -overdrive, role))]
        runs.append(run)

    # full overdrive, one input at each rail
    middle = vdd / 2
    runs.append([Decision(0.0, vdd, None),
                 Decision(vdd, 0.0, Judged(middle, vdd, "check")),
                 Decision(0.0, vdd, Judged(middle, -vdd, "check"))])
    return runs


def pwl(values):
    points = steps(values, lambda index: edge(index - 1) + CHANGE, RAMP)
    return " ".join(f"{time!r} {value!r}" for time, value in points)


def train_control(runs, vdd):
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "save v(clk) v(out)", "option noopiter",
             f"alter @vclk[pulse] = [ {clock(vdd)} ]"]
    for index, run in enumerate(runs):
        lines += ["", f"* ---- train {index}",
                  f"alter @vsp[pwl] = [ {pwl([step.plus for step in run])} ]",
                  f"alter @vsn[pwl] = [ {pwl([step.minus for step in run])} ]",
                  f"tran {STEP!r} {edge(len(run)) - CHANGE!r} 0 {MAX_STEP!r}",
                  "let clk = v(clk)", "let out = v(out)",
                  f"wrdata model_train_{index}.dat clk out", "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def decision_delay(table, index, wanted, supply):
    """CLK 50% to OUT 50% at one judged edge. OUT must move within half a period and stay."""
    times = table["time"]
    start = edge(index)
    before = level(value_at(times, table["out"], start), supply)
    if before != 1 - wanted:
        raise MeasureError(f"OUT is not at {1 - wanted} before the edge at {start * 1e9:.1f} ns, so no change can be timed")
    rising = crossings(times, table["clk"], supply / 2, start - 1e-9, start + 1e-9, rising=True)
    if len(rising) != 1:
        raise MeasureError(f"CLK does not rise once near {start * 1e9:.1f} ns")
    moved = crossings(times, table["out"], supply / 2, rising[0], start + HALF, rising=bool(wanted))
    settled = level(value_at(times, table["out"], start + HALF), supply)
    if not moved or settled != wanted:
        raise MeasureError(f"the core makes no decision to {wanted} within half a period of the edge at {start * 1e9:.1f} ns")
    return moved[0] - rising[0]


def train_delays(folder, runs, vdd):
    """Delay of every judged decision, in the order of the trains."""
    found = []
    for number, run in enumerate(runs):
        table = read_table(os.path.join(folder, f"model_train_{number}.dat"), ["clk", "out"])
        for index, step in enumerate(run):
            if step.judged:
                found.append(decision_delay(table, index, int(step.judged.overdrive > 0), vdd))
    return found


# ------------------------------------------------------------ fit

def fit_all(runs, delays, trips, vdd):
    judged = [step.judged for run in runs for step in run if step.judged]
    law = fit_delay([(point.mode, point.overdrive, delay)
                     for point, delay in zip(judged, delays) if point.role == "law"])
    floor = fit_floor([delay for point, delay in zip(judged, delays) if point.role == "floor"])
    offsets = fit_offsets([(mode, trips[mode]) for mode in fit_modes(vdd)])
    return Fit(law.t, law.va, floor, offsets)


def parameters(fit):
    """Parameter overrides of tw_channel_model, in its units."""
    (low, offset_low), (middle, offset_middle), (high, offset_high) = fit.offsets
    return {"T_NS": fit.t * 1e9, "VA_V": fit.va, "FLOOR_NS": fit.floor * 1e9,
            "CM_LOW_V": low, "CM_MID_V": middle, "CM_HIGH_V": high,
            "OFFSET_LOW_V": offset_low, "OFFSET_MID_V": offset_middle, "OFFSET_HIGH_V": offset_high}


# ------------------------------------------------------------ model run

def hold_inputs(fit):
    """INP and INN at which the model sees exactly zero overdrive.

    Below CM_LOW_V the model takes OFFSET_LOW_V as it is, so one input at
    0 V and the other at that offset cancel it with no rounding.
    """
    (low, offset), _, _ = fit.offsets
    if abs(offset) / 2 > low:
        raise MeasureError(f"an offset of {offset * 1e3:.3f} mV leaves no zero-overdrive input below {low} V")
    return (offset, 0.0) if offset >= 0 else (0.0, -offset)


def testbench(fit, runs, modes):
    """SystemVerilog bench that feeds the model the inputs of the transistor runs."""
    overrides = ",\n        ".join(f".{name}({value!r})" for name, value in parameters(fit).items())
    steps = []
    for run in runs:
        steps += [f"        decide({step.plus!r}, {step.minus!r});" for step in run]
    searches = [f"        trip({index}, {mode!r});" for index, mode in enumerate(modes)]
    plus, minus = hold_inputs(fit)
    return f"""// ----------------------------------------------------------------------------
// model_bench.sv   channel model at the points of the transistor runs
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

module model_bench;

    localparam real HALF_NS = {HALF * 1e9!r};
    localparam real LOW_V   = {LOW!r};
    localparam real HIGH_V  = {HIGH!r};

    real    inp = 0.0;
    real    inn = 0.0;
    logic   clk = 1'b0;
    logic   pd  = 1'b0;
    logic   out;
    real    changed = -1.0;
    integer count = 0;

    tw_channel_model #(
        {overrides}
    ) channel (
        .inp(inp), .inn(inn), .clk(clk), .pd(pd), .out(out)
    );

    always @(out) changed = $realtime;

    // one period: inputs, rising edge, half a period for OUT to move
    task automatic step(input real plus, input real minus, output logic previous, output real delay_ns);
        real start;
        inp = plus;
        inn = minus;
        #(HALF_NS);
        previous = out;
        start = $realtime;
        clk = 1'b1;
        #(HALF_NS);
        clk = 1'b0;
        delay_ns = (changed >= start) ? changed - start : -1.0;
    endtask

    task automatic decide(input real plus, input real minus);
        logic previous;
        real  delay_ns;
        step(plus, minus, previous, delay_ns);
        $display("model_decision %0d %0d %0d %.6f", count, previous, out, delay_ns);
        count = count + 1;
    endtask

    // bisection on the model, each trial after a decision to 0
    task automatic trip(input integer index, input real mode);
        real  lower, upper, middle, delay_ns;
        logic previous, below, above;
        lower = LOW_V;
        upper = HIGH_V;
        step(mode + 2.0 * LOW_V, mode, previous, delay_ns);
        step(mode + lower, mode, previous, delay_ns);
        below = out;
        step(mode + 2.0 * LOW_V, mode, previous, delay_ns);
        step(mode + upper, mode, previous, delay_ns);
        above = out;
        if (below !== 1'b0 || above !== 1'b1) begin
            $display("model_trip_failed %0d", index);
        end else begin
            repeat (40) begin
                middle = (lower + upper) / 2.0;
                step(mode + 2.0 * LOW_V, mode, previous, delay_ns);
                step(mode + middle, mode, previous, delay_ns);
                if (out === 1'b1)
                    upper = middle;
                else
                    lower = middle;
            end
            $display("model_trip %0d %.9e", index, (lower + upper) / 2.0);
        end
    endtask

    // zero overdrive from either level
    task automatic hold(input integer index, input real start_v);
        logic previous;
        real  delay_ns;
        step(start_v, 0.0, previous, delay_ns);
        step({plus!r}, {minus!r}, previous, delay_ns);
        $display("model_hold %0d %0d %0d %.6f", index, previous, out, delay_ns);
    endtask

    initial begin
{chr(10).join(steps)}
{chr(10).join(searches)}
        hold(0, 1.0);
        hold(1, -1.0);
        $display("model_done");
        $finish;
    end

endmodule
"""


def run_model(folder, source):
    bench = os.path.join(folder, "model_bench.sv")
    with open(bench, "w") as handle:
        handle.write(source)
    # The debounce's clock gate is the kit's cell.
    cells = os.path.join(os.environ.get("PDK_ROOT", ""), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    sources = sorted(glob.glob(os.path.join(ROOT, "model", "*.sv"))) + [
        os.path.join(ROOT, "rtl", "tw_debounce.sv"),
        os.path.join(cells, "sg13g2_udp.v"),
        os.path.join(cells, "sg13g2_stdcell.v"),
    ]
    compiled = os.path.join(folder, "model_bench.vvp")
    for command in (["iverilog", "-g2012", "-s", "model_bench", "-o", compiled, bench, *sources],
                    ["vvp", "-n", compiled]):
        try:
            done = subprocess.run(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        except OSError as error:
            raise MeasureError(f"{command[0]} did not run: {error}") from None
        if done.returncode != 0 or "error" in done.stdout.lower() or "warning" in done.stdout.lower():
            raise MeasureError(f"{command[0]} failed: {done.stdout.strip()[-400:] or f'exit code {done.returncode}'}")
    with open(os.path.join(folder, "model_bench.log"), "w") as handle:
        handle.write(done.stdout)
    return done.stdout


def model_results(text, decisions, modes):
    """Decisions, trip points and hold checks that the model bench printed."""
    if "model_trip_failed" in text or "model_done" not in text.split("\n"):
        raise MeasureError("the model bench did not finish its trip searches")
    made = records(text, "model_decision", 4)
    trips = records(text, "model_trip", 2)
    holds = records(text, "model_hold", 4)
    if len(made) != decisions or len(trips) != len(modes) or len(holds) != 2:
        raise MeasureError(f"the model bench printed {len(made)} decisions, {len(trips)} trips and {len(holds)} holds")
    for index, (before, after, delay) in enumerate(holds):
        if before != 1 - index or after != before or delay >= 0:
            raise MeasureError(f"the model does not hold {int(before)} at zero overdrive")
    return made, [trip for (trip,) in trips]


# ------------------------------------------------------------ comparison

def model_delay(before, after, delay_ns, wanted):
    """Model delay in seconds. A missing or wrong decision costs half a period."""
    if before != 1 - wanted or after != wanted or delay_ns < 0:
        return HALF
    return delay_ns * 1e-9


def compare(runs, delays, made, transistor_trips, model_trips, modes, vdd):
    """Rows of both tables, and the worst trip and delay errors over the compared points."""
    fitted = fit_modes(vdd)
    delay_rows, trip_rows = [], []
    judged = iter(delays)
    position = 0
    for run in runs:
        for step in run:
            before, after, delay_ns = made[position]
            position += 1
            if step.judged:
                point = step.judged
                wanted = int(point.overdrive > 0)
                delay_rows.append((point.mode, point.overdrive, point.role != "check", next(judged),
                                   model_delay(before, after, delay_ns, wanted)))
    for mode, model_trip in zip(modes, model_trips):
        trip_rows.append((mode, mode in fitted, transistor_trips[mode], model_trip))

    delay_errors = [abs(model - transistor) / transistor for _, _, fit, transistor, model in delay_rows if not fit]
    trip_errors = [abs(model - transistor) for _, fit, transistor, model in trip_rows if not fit]
    if not delay_errors or not trip_errors:
        raise MeasureError("no compared point")
    return delay_rows, trip_rows, max(trip_errors), max(delay_errors)


def write_tables(folder, corner, delay_rows, trip_rows):
    with open(os.path.join(folder, "model_delays.csv"), "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "cm_v", "overdrive_mv", "fitted", "transistor_ns", "model_ns"])
        for mode, overdrive, fit, transistor, model in delay_rows:
            writer.writerow([corner, f"{mode:.4f}", f"{overdrive * 1e3:.2f}", int(fit),
                             f"{transistor * 1e9:.4f}", f"{model * 1e9:.4f}"])
    with open(os.path.join(folder, "model_trips.csv"), "w", newline="") as handle:
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(["corner", "cm_v", "fitted", "transistor_mv", "model_mv"])
        for mode, fit, transistor, model in trip_rows:
            writer.writerow([corner, f"{mode:.4f}", int(fit), f"{transistor * 1e3:.4f}", f"{model * 1e3:.4f}"])


# ------------------------------------------------------------ bench

def main():
    try:
        context = Context()
        vdd = context.vdd
        corner = context.environment.get("SIGNOFF_CORNER")
        if not corner:
            raise MeasureError("SIGNOFF_CORNER is not set, so the tables cannot name their corner")
        modes = all_modes(vdd)
        with open(os.path.join(ROOT, "benches", "model_step.cir")) as handle:
            circuit = handle.read()
        deck = f".include \"{ROOT}/benches/bench_supplies.inc\"\n{circuit}\n"

        text = session(context, deck + trip_control(modes, vdd), "model_trips")
        trips = dict(zip(modes, trips_from(text, modes, vdd)))

        runs = trains(trips, vdd)
        session(context, deck + train_control(runs, vdd), "model_trains")
        delays = train_delays(context.folder, runs, vdd)

        fit = fit_all(runs, delays, trips, vdd)
        printed = run_model(context.folder, testbench(fit, runs, modes))
        made, model_trips = model_results(printed, sum(len(run) for run in runs), modes)
        delay_rows, trip_rows, trip_error, delay_error = compare(runs, delays, made, trips, model_trips, modes, vdd)
        write_tables(context.folder, corner, delay_rows, trip_rows)
    except MeasureError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    values = parameters(fit)
    print(f"trip_error_mv = {trip_error * 1e3:.4f}")
    print(f"delay_error_pct = {delay_error * 100:.2f}")
    print(f"t_ns = {values['T_NS']:.5f}")
    print(f"va_v = {values['VA_V']:.5g}")
    print(f"floor_ns = {values['FLOOR_NS']:.4f}")
    print(f"offset_low_mv = {values['OFFSET_LOW_V'] * 1e3:.4f}")
    print(f"offset_mid_mv = {values['OFFSET_MID_V'] * 1e3:.4f}")
    print(f"offset_high_mv = {values['OFFSET_HIGH_V'] * 1e3:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
