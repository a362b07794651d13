# ----------------------------------------------------------------------------
# plots.py   datasheet figures from a sign-off or bench run
# ----------------------------------------------------------------------------

import argparse
import csv
import math
import re
import sys
import textwrap
import tomllib
from pathlib import Path

from twbench.ngspice import VALUE
from twbench.ripple import SETTINGS, SLOTS

ROOT   = Path(__file__).resolve().parents[2]
LIMITS = ROOT / "signoff/tetrel_window.limits.toml"

WIDTH  = 5.0
HEIGHT = 3.5
DPI    = 100

DELAY_COLUMNS = ["corner", "cm_v", "overdrive_mv", "fitted", "transistor_ns", "model_ns"]
TRIP_COLUMNS  = ["corner", "cm_v", "fitted", "transistor_mv", "model_mv"]

# Bars of the supply current chart: figure of the top bench and its label
CURRENTS = [
    ("idd_core_hi_ua",     "HI core (VDD)"),
    ("idd_core_lo_ua",     "LO core (VDD)"),
    ("iref_thresholds_ua", "string (VREF)"),
    ("idd_thresholds_ua",  "string selectors (VDD)"),
    ("ibias_ua",           "bias input (IBIAS)"),
    ("idd_bias_ua",        "bias mirror (VDD)"),
    ("idd_debounce_transistors_ua", "debounce on transistors (VDD)"),
]


class PlotError(Exception):
    """A run that cannot give the figure. No PNG is written."""


# ------------------------------------------------------------ runs

def run_name(folder):
    """Name of a run: the sign-off configuration if the folder has a report, else the folder."""
    report = Path(folder) / "report.json"
    if report.is_file():
        text = report.read_text()
        match = re.search(r'"name"\s*:\s*"([^"]+)"', text)
        if match:
            return f"{match.group(1)} ({Path(folder).resolve().name})"
    return Path(folder).resolve().name


def netlist_kind(case_folders):
    """Kind of netlist that the cases of one bench simulated, from the cell notes in their cells.spice."""
    kinds = set()
    for folder in case_folders:
        cells = Path(folder) / "cells.spice"
        if not cells.is_file():
            continue
        lines = cells.read_text().splitlines()
        names = [line[2:] for line in lines if re.fullmatch(r"\* \w+", line)]
        extracted = [line[2:].split(",")[0] for line in lines if re.fullmatch(r"\* \w+, extracted .*", line)]
        if "tw_core" not in extracted:
            kinds.add("schematic")
            continue
        others = [name for name in dict.fromkeys(names) if name not in extracted]
        kinds.add("extracted core" + (f", {' and '.join(others)} schematic" if others else ""))
    if not kinds:
        raise PlotError("no cells.spice in the run, so the kind of netlist is unknown")
    if len(kinds) > 1:
        raise PlotError(f"the run mixes netlists: {'; '.join(sorted(kinds))}")
    return kinds.pop()


def caption(name, kind):
    return f"run {name}, {kind}"


def limit(row, path=LIMITS):
    with open(path, "rb") as handle:
        rows = tomllib.load(handle).get("spec", [])
    for spec in rows:
        if spec.get("name") == row:
            return spec.get("max")
    raise PlotError(f"no row {row} in {path}")


def corner_supplies(path=LIMITS):
    with open(path, "rb") as handle:
        corners = tomllib.load(handle).get("corner", [])
    return {corner["name"]: corner["vdd"] for corner in corners}


def printed(path):
    """The "name = number" lines of a log. A name printed twice fails."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            if match.group(1) in found:
                raise PlotError(f"{path} prints {match.group(1)} twice")
            found[match.group(1)] = float(match.group(2))
    return found


def spec_folder(run):
    """The spec folder of a run, or the run itself where it is one."""
    run = Path(run)
    if (run / "spec").is_dir():
        return run / "spec"
    if run.name == "spec":
        return run
    raise PlotError(f"{run} holds no spec folder of a sign-off or bench run")


def table(path, columns):
    """Rows of a CSV table with exactly these columns. Lines that start with # are notes."""
    try:
        lines = [line for line in Path(path).read_text().splitlines() if line.strip() and not line.startswith("#")]
    except OSError as error:
        raise PlotError(f"cannot read {path}: {error}") from None
    if not lines:
        raise PlotError(f"{path} is empty")
    reader = csv.reader(lines)
    header = [word.strip() for word in next(reader)]
    if header != columns:
        raise PlotError(f"{path} has the columns {','.join(header)}, not {','.join(columns)}")
    rows = []
    for number, words in enumerate(reader, start=2):
        if len(words) != len(columns):
            raise PlotError(f"{path} row {number} has {len(words)} fields, not {len(columns)}")
        rows.append(dict(zip(columns, (word.strip() for word in words))))
    if not rows:
        raise PlotError(f"{path} has no rows")
    return rows


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise PlotError(f"{where}: {text!r} is not finite")
    return value


def flag(text, where):
    words = {"1": True, "true": True, "yes": True, "0": False, "false": False, "no": False}
    if text.lower() not in words:
        raise PlotError(f"{where}: {text!r} is neither true nor false")
    return words[text.lower()]


# ------------------------------------------------------------ offset

WHERE = re.compile(r"^(\w+) cm=([^,]+), sigma of (\d+) samples$")


def offset_sigmas(values, supplies):
    """Sigma in mV at each common mode in volts, per corner, from the rows offset_sigma."""
    found = {}
    with open(values, newline="") as handle:
        for row in csv.DictReader(handle):
            if row.get("row") != "offset_sigma":
                continue
            match = WHERE.match(row.get("where", ""))
            if not match:
                raise PlotError(f"cannot read the place {row.get('where')!r} of an offset row")
            corner, text, _ = match.groups()
            if corner not in supplies:
                raise PlotError(f"the offset row names an unknown corner {corner}")
            if row.get("unit") != "mV":
                raise PlotError(f"the offset row at {row['where']} is in {row.get('unit')!r}, not mV")
            if not re.fullmatch(r"[\d.]+|vdd-[\d.]+", text):
                raise PlotError(f"cannot read the common mode {text!r}")
            cm = supplies[corner] - float(text[4:]) if text.startswith("vdd") else float(text)
            found.setdefault(corner, []).append((cm, number(row.get("value", ""), row["where"])))
    if not found:
        raise PlotError(f"{values} holds no offset_sigma row")
    return {corner: sorted(points) for corner, points in found.items()}


def plot_offset(run, output):
    spec = spec_folder(run)
    sigmas = offset_sigmas(spec / "values.csv", corner_supplies())
    kind = netlist_kind(sorted(spec.glob("offset/*")))
    pyplot = figure()
    axes = pyplot.gca()
    for corner, points in sigmas.items():
        axes.plot([cm for cm, _ in points], [sigma for _, sigma in points], marker="o", label=corner)
    axes.axhline(limit("offset_sigma"), color="black", linestyle="--", linewidth=1, label="limit")
    axes.set_xlabel("common mode (V)")
    axes.set_ylabel("offset sigma (mV)")
    axes.set_ylim(bottom=0)
    axes.set_title("Input offset sigma against common mode")
    axes.legend(fontsize=8)
    return finish(pyplot, output, caption(run_name(run), kind))


# ------------------------------------------------------------ delay

def model_tables(run):
    """Delay and trip rows of the model bench, from every table in the run."""
    spec = spec_folder(run)
    delay_paths = sorted(spec.rglob("model_delays.csv"))
    trip_paths = sorted(spec.rglob("model_trips.csv"))
    if not delay_paths or not trip_paths:
        raise PlotError(f"{run} holds no model_delays.csv and model_trips.csv")
    delays, trips = [], []
    for path in delay_paths:
        for row in table(path, DELAY_COLUMNS):
            where = f"{path} {row['corner']} {row['cm_v']} V {row['overdrive_mv']} mV"
            delays.append({"corner": row["corner"], "cm": number(row["cm_v"], where),
                           "overdrive": number(row["overdrive_mv"], where), "fitted": flag(row["fitted"], where),
                           "transistor": number(row["transistor_ns"], where), "model": number(row["model_ns"], where)})
    for path in trip_paths:
        for row in table(path, TRIP_COLUMNS):
            where = f"{path} {row['corner']} {row['cm_v']} V"
            trips.append({"corner": row["corner"], "cm": number(row["cm_v"], where), "fitted": flag(row["fitted"], where),
                          "transistor": number(row["transistor_mv"], where), "model": number(row["model_mv"], where)})
    return delays, trips


def worst_trip_error(trips):
    """Largest |model - transistor| trip in mV, per corner."""
    found = {}
    for row in trips:
        error = abs(row["model"] - row["transistor"])
        found[row["corner"]] = max(found.get(row["corner"], 0.0), error)
    return found


def middle_mode(rows):
    """The middle one of the common modes of one corner's rows, where the fit has its mid point."""
    modes = sorted({row["cm"] for row in rows})
    return modes[len(modes) // 2]


def plot_delay(run, output):
    delays, trips = model_tables(run)
    spec = spec_folder(run)
    cases = [path.parent for path in spec.rglob("model_delays.csv")]
    try:
        kind = f"transistors on the {netlist_kind(cases)}, real-number model"
    except PlotError:
        kind = "transistor netlist not recorded in the run, real-number model"
    errors = worst_trip_error(trips)
    pyplot = figure()
    axes = pyplot.gca()
    colours = pyplot.rcParams["axes.prop_cycle"].by_key()["color"]
    for index, corner in enumerate(dict.fromkeys(row["corner"] for row in delays)):
        colour = colours[index % len(colours)]
        own = [row for row in delays if row["corner"] == corner]
        cm = middle_mode(own)
        rows = sorted((row for row in own if row["cm"] == cm), key=lambda row: row["overdrive"])
        magnitudes = sorted({abs(row["overdrive"]) for row in rows})
        model = [next(row["model"] for row in rows if abs(row["overdrive"]) == size) for size in magnitudes]
        trip = f", trip within {errors[corner]:.2f} mV" if corner in errors else ""
        axes.plot(magnitudes, model, color=colour, linewidth=1, label=f"{corner} at {cm:g} V{trip}")
        for fitted in (True, False):
            chosen = [row for row in rows if row["fitted"] == fitted]
            axes.plot([abs(row["overdrive"]) for row in chosen], [row["transistor"] for row in chosen],
                      linestyle="none", marker="o", markersize=4, color=colour,
                      markerfacecolor=colour if fitted else "none")
    axes.set_xscale("log")
    axes.set_xlabel("overdrive (mV)")
    axes.set_ylabel("decision delay (ns)")
    axes.set_ylim(bottom=0)
    axes.set_title("Delay at mid supply: transistors (dots), model (lines)", fontsize=10)
    axes.legend(fontsize=7, loc="lower left", title="open dots: points not fitted", title_fontsize=7)
    return finish(pyplot, output, caption(run_name(run), kind))


# ------------------------------------------------------------ ripple

PHASE = re.compile(r"^shift_(\w+)_phase(\d+)_mv$")
RIPPLE_CASE = re.compile(r"^(\w+)_ripple_hz_([\d.eE+]+)$")


def channel_labels():
    """Channel name of the ripple bench and the tap it sits on."""
    labels = {}
    for name, _, sel_hi, sel_lo, _ in SETTINGS:
        labels[f"{name}_hi"] = f"HI on tap {9 + sel_hi}"
        labels[f"{name}_lo"] = f"LO on tap {1 + sel_lo}"
    return labels


def ripple_phases(run, corner):
    """Signed shift in mV at each phase, per channel, per ripple frequency, with the case folders."""
    found, folders = {}, []
    for folder in sorted((spec_folder(run) / "ripple").glob(f"{corner}_ripple_hz_*")):
        match = RIPPLE_CASE.match(folder.name)
        if not match or match.group(1) != corner:
            continue
        hertz = number(match.group(2), folder.name)
        figures = printed(folder / "command.log")
        shifts = {}
        for name, value in figures.items():
            phase = PHASE.match(name)
            if phase:
                shifts.setdefault(phase.group(1), {})[int(phase.group(2))] = value
        if not shifts:
            raise PlotError(f"{folder} prints no shift at each phase")
        for name, values in shifts.items():
            if sorted(values) != list(range(SLOTS)):
                raise PlotError(f"{folder} prints the phases {sorted(values)} of {name}, not 0 to {SLOTS - 1}")
        found[hertz] = {name: [values[slot] for slot in range(SLOTS)] for name, values in shifts.items()}
        folders.append(folder)
    if not found:
        raise PlotError(f"{run} holds no ripple run at {corner}")
    return found, folders


def plot_ripple(run, output, corner="tt"):
    phases, folders = ripple_phases(run, corner)
    kind = netlist_kind(folders)
    labels = channel_labels()
    bound = limit("ripple_shift")
    pyplot = figure()
    panels = pyplot.gcf().subplots(1, len(phases), sharey=True, squeeze=False)[0]
    degrees = [slot * 360 / SLOTS for slot in range(SLOTS)]

    # Channels often share every point, so each gets its own marker and dash.
    looks = [("o", "-"), ("s", "--"), ("^", "-."), ("x", ":")]
    for axes, hertz in zip(panels, sorted(phases)):
        for index, (name, shifts) in enumerate(phases[hertz].items()):
            marker, style = looks[index % len(looks)]
            axes.plot(degrees, shifts, marker=marker, linestyle=style, markersize=4, linewidth=1,
                      markerfacecolor="none", label=labels.get(name, name))
        for sign in (1, -1):
            axes.axhline(sign * bound, color="black", linestyle="--", linewidth=1)
        axes.set_title(f"{hertz / 1e6:g} MHz, {corner}", fontsize=10)
        axes.set_xlabel("ripple phase (degrees)")
        axes.set_xticks(range(0, 360, 90))
    panels[0].set_ylabel("trip shift (mV)")
    panels[0].legend(fontsize=7)
    pyplot.suptitle("Trip shift under 50 mVpp supply ripple", fontsize=10)
    return finish(pyplot, output, caption(run_name(run), kind))


# ------------------------------------------------------------ supply current

def block_currents(run, corner):
    """Current of each block in uA and the total, from the top bench."""
    folder = spec_folder(run) / "top" / corner
    figures = printed(folder / "post.log")
    missing = [name for name, _ in CURRENTS if name not in figures] + \
        [name for name in ["idd_ua", "ip_idd_ua"] if name not in figures]
    if missing:
        raise PlotError(f"{folder} prints no {', '.join(missing)}")
    return {name: figures[name] for name, _ in CURRENTS}, (figures["idd_ua"], figures["ip_idd_ua"]), folder


def plot_currents(run, output, corner="tt"):
    currents, (analog, total), folder = block_currents(run, corner)
    kind = netlist_kind([folder])
    pyplot = figure()
    axes = pyplot.gca()
    names = [label for _, label in CURRENTS][::-1]
    values = [currents[name] for name, _ in CURRENTS][::-1]
    bars = axes.barh(names, values, color="tab:blue")
    for bar, value in zip(bars, values):
        axes.text(bar.get_width() + 1, bar.get_y() + bar.get_height() / 2, f"{value:.1f}", va="center", fontsize=8)
    axes.set_xlabel("current (uA)")
    axes.set_xlim(0, max(values) * 1.2)
    axes.tick_params(axis="y", labelsize=8)
    axes.set_title(f"Supply current by block, {corner}: {total:.1f} uA\n"
                   f"{analog:.1f} uA without the debounce, limit {limit('supply_current'):g} uA", fontsize=9)
    return finish(pyplot, output, caption(run_name(run), kind))


# ------------------------------------------------------------ output

def figure():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    pyplot.close("all")
    pyplot.figure(figsize=(WIDTH, HEIGHT), dpi=DPI)
    return pyplot


def finish(pyplot, output, text):
    canvas = pyplot.gcf()
    lines = textwrap.wrap(text, 95)
    canvas.text(0.01, 0.01, "\n".join(lines), fontsize=7, color="dimgray")
    canvas.tight_layout(rect=(0, 0.025 + 0.025 * len(lines), 1, 1))
    canvas.savefig(output, dpi=DPI)
    pyplot.close(canvas)
    return output


PLOTS = {"offset": plot_offset, "delay": plot_delay, "ripple": plot_ripple, "currents": plot_currents}


def main(argv=None):
    parser = argparse.ArgumentParser(description="Draws one datasheet figure from a run.")
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("run", help="a sign-off or bench run folder (the one that holds spec/)")
    parser.add_argument("-o", "--output", required=True, help="PNG to write")
    parser.add_argument("--corner", default="tt", help="corner of the ripple and current plots")
    arguments = parser.parse_args(argv)
    try:
        if arguments.plot in ("ripple", "currents"):
            PLOTS[arguments.plot](arguments.run, arguments.output, arguments.corner)
        else:
            PLOTS[arguments.plot](arguments.run, arguments.output)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    print(f"wrote {arguments.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
