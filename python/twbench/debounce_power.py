# ----------------------------------------------------------------------------
# debounce_power.py   supply current of the routed debounce on transistors
# ----------------------------------------------------------------------------

import argparse
import math
import os
import re
import subprocess
import sys
from collections import namedtuple

from .ngspice import Context, session
from .stimulus import (CHANGE, FIRST_COUNTED, FIRST_EDGE, LATENCY, PERIOD, RAMP, RELEASE, RESET_STATE,
                       RUN_LENGTH, debounce, edge, steps)
from .waves import MeasureError, level, read_table, read_text, value_at, window_mean

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

KIT_CELLS    = os.path.join("ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
CELL_SPICE   = os.path.join(KIT_CELLS, "spice", "sg13g2_stdcell.spice")
CELL_VERILOG = os.path.join(KIT_CELLS, "verilog", "sg13g2_stdcell.v")
FLOW_RESULTS = os.path.join("orfs", "results", "ihp-sg13g2", "tw_debounce", "base")

SUBCKT  = "tw_debounce_routed"
NETLIST = "tw_debounce_routed.spice"

# Pins of the subcircuit in the order of tw_debounce_cosim, then VSS.
PINS = ("clk", "pd", "sel_hi[2]", "sel_hi[1]", "sel_hi[0]", "sel_lo[2]", "sel_lo[1]", "sel_lo[0]",
        "hi", "lo", "los")
SUPPLY, GROUND = "VDD", "VSS"

Instance = namedtuple("Instance", "cell name pins")
Module   = namedtuple("Module", "name ports nets instances aliases")

# ------------------------------------------------------------ gate-level Verilog
TOKEN = re.compile(r"\s*(?:(\\\S+)|(\d+'[bB][01])|([A-Za-z_][A-Za-z0-9_$]*)|(\d+)|([()\[\]{};:,.=]))")
CONSTANTS = {"1'b0": GROUND, "1'b1": SUPPLY}


def tokens(text):
    """Tokens of a structural Verilog file, with comments taken out."""
    text = re.sub(r"//[^\n]*|/\*.*?\*/", " ", text, flags=re.S)
    found, position = [], 0
    while True:
        match = TOKEN.match(text, position)
        if not match:
            if text[position:].strip():
                raise MeasureError(f"cannot read the netlist at {text[position:position + 40].strip()!r}")
            return found
        escaped, constant, word, number, mark = match.groups()
        if escaped:
            found.append(("name", escaped[1:]))
        elif constant:
            found.append(("constant", constant.lower()))
        elif word:
            found.append(("name", word))
        elif number:
            found.append(("number", number))
        else:
            found.append(("mark", mark))
        position = match.end()


def statements(items):
    """Tokens split at each semicolon; the module header and endmodule stand alone."""
    found, current = [], []
    for item in items:
        if item == ("name", "endmodule"):
            if current:
                raise MeasureError("a statement of the netlist is not closed")
            found.append([item])
        elif item == ("mark", ";"):
            found.append(current)
            current = []
        else:
            current.append(item)
    if current:
        raise MeasureError("the netlist ends inside a statement")
    return found


def bits(words):
    """Net names of a declaration, each bus expanded to its bits."""
    values = [value for _, value in words]
    if values[:1] == ["["]:
        if len(values) < 5 or values[2] != ":" or values[4] != "]":
            raise MeasureError(f"cannot read the range in {' '.join(values)}")
        high, low = int(values[1]), int(values[3])
        names = [value for value in values[5:] if value != ","]
        step = 1 if high >= low else -1
        return [f"{name}[{index}]" for name in names for index in range(high, low - step, -step)]
    return [value for value in values if value != ","]


def net_reference(words):
    """One net of a pin connection or an assignment: a name, a bit, a constant or nothing."""
    kinds = [kind for kind, _ in words]
    values = [value for _, value in words]
    if not words:
        return None
    if kinds == ["name"]:
        return values[0]
    if kinds == ["constant"]:
        if values[0] not in CONSTANTS:
            raise MeasureError(f"cannot read the constant {values[0]}")
        return CONSTANTS[values[0]]
    if kinds == ["name", "mark", "number", "mark"] and values[1] == "[" and values[3] == "]":
        return f"{values[0]}[{values[2]}]"
    raise MeasureError(f"cannot read the net {' '.join(values)}")


def connections(words, name):
    """Pin map of an instance from the words inside its outer parentheses."""
    pins, index = {}, 0
    while index < len(words):
        if words[index] != ("mark", ".") or index + 2 >= len(words) or words[index + 2] != ("mark", "("):
            raise MeasureError(f"instance {name} has a connection that is not by name")
        pin = words[index + 1][1]
        depth, end = 1, index + 3
        while end < len(words) and depth:
            depth += {("mark", "("): 1, ("mark", ")"): -1}.get(words[end], 0)
            end += 1
        if depth:
            raise MeasureError(f"instance {name} has an unclosed connection")
        if pin in pins:
            raise MeasureError(f"instance {name} connects pin {pin} twice")
        pins[pin] = net_reference(words[index + 3:end - 1])
        index = end
        if index < len(words):
            if words[index] != ("mark", ","):
                raise MeasureError(f"instance {name} has connections that are not separated")
            index += 1
    return pins


def read_verilog(text):
    """The one module of a gate-level netlist: ports, nets, instances and assignments."""
    found = statements(tokens(text))
    if not found or found[0][:1] != [("name", "module")] or len(found[0]) < 2:
        raise MeasureError("the netlist does not begin with a module")
    if found[-1] != [("name", "endmodule")] or any(item == [("name", "endmodule")] for item in found[:-1]):
        raise MeasureError("the netlist must hold exactly one module")
    name = found[0][1][1]
    ports, nets, instances, aliases = {}, set(), [], []
    for words in found[1:-1]:
        if not words:
            continue
        head = words[0][1]
        if words[0][0] == "name" and head in ("input", "output", "inout"):
            for bit in bits(words[1:]):
                ports[bit] = head
        elif words[0][0] == "name" and head == "wire":
            nets.update(bits(words[1:]))
        elif words[0][0] == "name" and head == "assign":
            split = words.index(("mark", "=")) if ("mark", "=") in words else -1
            if split < 2:
                raise MeasureError("an assignment of the netlist has no target")
            aliases.append((net_reference(words[1:split]), net_reference(words[split + 1:])))
        elif len(words) >= 4 and words[0][0] == "name" and words[1][0] == "name" \
                and words[2] == ("mark", "(") and words[-1] == ("mark", ")"):
            instances.append(Instance(head, words[1][1], connections(words[3:-1], words[1][1])))
        else:
            raise MeasureError(f"cannot read the statement {' '.join(value for _, value in words[:6])}")
    nets.update(ports)
    return Module(name, ports, nets, instances, aliases)


# ------------------------------------------------------------ parasitics
def unescape(name):
    return re.sub(r"\\(.)", r"\1", name)


def read_spef(text):
    """Lumped capacitance in farads of each net of a SPEF file, by its netlist name."""
    units = re.search(r"^\*C_UNIT\s+(\S+)\s+(PF|FF|NF)\s*$", text, re.M)
    if not units:
        raise MeasureError("the SPEF file gives no capacitance unit")
    scale = float(units[1]) * {"PF": 1e-12, "FF": 1e-15, "NF": 1e-9}[units[2]]

    names = {}
    section = re.search(r"^\*NAME_MAP\s*$(.*?)^\*(?!\d)", text, re.M | re.S)
    if section:
        for line in section[1].splitlines():
            if not line.strip():
                continue
            words = line.split()
            if len(words) != 2 or not re.fullmatch(r"\*\d+", words[0]):
                raise MeasureError(f"cannot read the name map line {line.strip()!r}")
            names[words[0]] = unescape(words[1])

    caps = {}
    for line in re.findall(r"^\*D_NET\b.*$", text, re.M):
        words = line.split()
        if len(words) != 3:
            raise MeasureError(f"cannot read the line {line.strip()!r}")
        net = names.get(words[1]) if words[1].startswith("*") else unescape(words[1])
        if net is None:
            raise MeasureError(f"the net {words[1]} is not in the name map")
        try:
            value = float(words[2]) * scale
        except ValueError:
            raise MeasureError(f"cannot read the capacitance in {line.strip()!r}") from None
        if not math.isfinite(value) or value < 0 or net in caps:
            raise MeasureError(f"the capacitance of {net} is not one value of at least 0")
        caps[net] = value
    if not caps:
        raise MeasureError("the SPEF file holds no net")
    return caps


# ------------------------------------------------------------ kit cells
def cell_pins(text):
    """Pin order of each subcircuit of a SPICE library."""
    found = {}
    lines = re.sub(r"\n\+", " ", text).splitlines()
    for line in lines:
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1:
            found[words[1]] = [word for word in words[2:] if "=" not in word]
    return found


def cell_outputs(text):
    """Output pins of each module of a Verilog cell library."""
    found = {}
    for name, body in re.findall(r"^\s*module\s+(\w+)\s*\(.*?\);(.*?)^\s*endmodule", text, re.M | re.S):
        found[name] = set(re.findall(r"^\s*output\s+(?:reg\s+)?(\w+)", body, re.M))
        for group in re.findall(r"^\s*output\s+(\w+(?:\s*,\s*\w+)+)\s*;", body, re.M):
            found[name].update(word.strip() for word in group.split(","))
    return found


# ------------------------------------------------------------ SPICE
def node(name):
    """A SPICE node for a net of the netlist."""
    if name in (SUPPLY, GROUND):
        return name
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


def spice_netlist(module, caps, pins, outputs):
    """Subcircuit of the routed netlist: one line a cell, one capacitor a net."""
    if set(module.ports) != set(PINS):
        raise MeasureError(f"the netlist's ports {sorted(module.ports)} are not those of the debounce")

    # merged nets
    parent = {}

    def root(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for target, source in module.aliases:
        if target is None or source is None:
            raise MeasureError("an assignment of the netlist is empty")
        first, second = root(target), root(source)
        if first != second:
            keep, drop = (first, second) if first in module.ports or first in (SUPPLY, GROUND) else (second, first)
            if drop in module.ports or drop in (SUPPLY, GROUND):
                raise MeasureError(f"the netlist joins {keep} and {drop}")
            parent[drop] = keep

    known = module.nets | {SUPPLY, GROUND}
    names, lines, used = {}, [], set()
    for instance in module.instances:
        if instance.cell not in pins:
            raise MeasureError(f"the kit has no transistor netlist of {instance.cell}")
        label = "X" + re.sub(r"[^A-Za-z0-9_]", "_", instance.name)
        if label.lower() in names:
            raise MeasureError(f"instances {names[label.lower()]} and {instance.name} get one name")
        names[label.lower()] = instance.name
        extra = set(instance.pins) - set(pins[instance.cell]) - {SUPPLY, GROUND}
        if extra:
            raise MeasureError(f"{instance.name} connects {sorted(extra)}, which {instance.cell} does not have")
        row = []
        for pin in pins[instance.cell]:
            if pin in (SUPPLY, GROUND):
                row.append(pin)
                continue
            net = instance.pins.get(pin)
            if net is None:
                if pin not in outputs.get(instance.cell, ()):
                    raise MeasureError(f"input {pin} of {instance.name} is not connected")
                row.append(node(f"{instance.name}.{pin}.open"))
                continue
            if net not in known:
                raise MeasureError(f"{instance.name} connects {net}, which the netlist does not declare")
            net = root(net)
            used.add(net)
            row.append(node(net))
        lines.append(" ".join([label, *row, instance.cell]))

    # wiring capacitance
    nodes = {}
    for net in known:
        nodes.setdefault(node(root(net)).lower(), set()).add(root(net))
    clash = [sorted(group) for group in nodes.values() if len(group) > 1]
    if clash:
        raise MeasureError(f"the nets {clash[0]} get one SPICE node")
    loads = {}
    for net, value in caps.items():
        if net not in known:
            raise MeasureError(f"the SPEF net {net} is not in the netlist")
        loads[root(net)] = loads.get(root(net), 0.0) + value
    for index, (net, value) in enumerate(sorted(loads.items())):
        if value > 0:
            lines.append(f"C{index} {node(net)} {GROUND} {value:.6e}")

    missing = [pin for pin in PINS if root(pin) not in used]
    if missing:
        raise MeasureError(f"the netlist leaves the pins {missing} unconnected")
    header = [f".subckt {SUBCKT} " + " ".join(node(pin) for pin in PINS) + f" {SUPPLY} {GROUND}"]
    return "\n".join(header + lines + [f".ends {SUBCKT}", ""]), sum(loads.values())


def build_netlist(folder, environment=os.environ):
    """Runs the flow into folder, types its routed netlist as SPICE, and returns the file's path."""
    kit = environment.get("PDK_ROOT")
    if not kit:
        raise MeasureError("PDK_ROOT is not set, so the kit's cells cannot be found")
    flow = os.path.join(folder, "flow")
    done = subprocess.run(["bash", os.path.join(ROOT, "flow", "run.sh")], cwd=ROOT,
                          env={**environment, "SIGNOFF_DIR": flow},
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    with open(os.path.join(folder, "flow.log"), "w") as handle:
        handle.write(done.stdout)
    if done.returncode != 0:
        raise MeasureError(f"the flow failed: {done.stdout.strip()[-300:]}")

    results = os.path.join(flow, FLOW_RESULTS)
    module = read_verilog(read_text(os.path.join(results, "6_final.v")))
    caps = read_spef(read_text(os.path.join(results, "6_final.spef")))
    text, total = spice_netlist(module, caps, cell_pins(read_text(os.path.join(kit, CELL_SPICE))),
                                cell_outputs(read_text(os.path.join(kit, CELL_VERILOG))))
    path = os.path.join(folder, NETLIST)
    with open(path, "w") as handle:
        handle.write(f"* {NETLIST}   routed tw_debounce, {len(module.instances)} cells, "
                     f"{total * 1e12:.4f} pF of wiring\n{text}")
    return path


# ------------------------------------------------------------ record
# CLK rises at FIRST_EDGE and every PERIOD after it. PD is high for the
# first PD_EDGES rising edges and falls RELEASE after the last of them,
# while CLK is high, so the next edge makes decision 1. HI and LO move
# CHANGE after the edge of their decision, as a core's latch does.
PD_EDGES   = 4
SELECT     = 3
LOAD       = 20e-15
CLOCK_OHMS = 200

# A stretch is measured over whole periods, each from BOUNDARY after the
# rising edge of its decision. By then the gated clock has fallen at that
# edge, so the pulse of the falling edge before counts in full to the
# decision before, and the inputs have not yet moved. LOS is read READ
# before every rising edge. PD with CLK running is measured over the edges
# before the release but the first, which follows the operating point.
BOUNDARY   = 1.5e-9
READ       = 1e-9
STEP_LIMIT = 1e-9

# Decisions after the release, one letter each: L below LO, W inside the
# window, H above HI. A steady stretch is measured over its last STEADY
# decisions, once LOS and the count have settled, and the fade over all of
# its decisions. The fade ends with LATENCY decisions, so that its last
# change of LOS is read.
Stretch = namedtuple("Stretch", "name decisions steady")

STEADY = 3
RECORD = (
    Stretch("dark",   "L" * 16, True),
    Stretch("window", "W" * 13, True),
    Stretch("fade",   "WLLW" + "L" * RUN_LENGTH + "WL" + "W" * (RUN_LENGTH + LATENCY), False),
)
# The top bench's record: a PD-set LOS is handed to the input by the first
# counted dark decision and never moves again, so the count and LOS are
# steady from decision 13, seven decisions sooner than inside the window.
DARK_RECORD = (Stretch("dark", "L" * 16, True),)

LEVELS = {"L": (0, 1), "W": (0, 0), "H": (1, 0)}


def decision_edge(number):
    """Index of the rising edge that makes decision number (from 1)."""
    return PD_EDGES - 1 + number


def letters(record):
    text = "".join(stretch.decisions for stretch in record)
    wrong = set(text) - set(LEVELS)
    if wrong or not text:
        raise MeasureError(f"the record holds no decisions or unknown ones: {sorted(wrong)}")
    return text


def expected_los(record):
    """LOS after each decision, with the count held cleared up to FIRST_COUNTED."""
    state, found = RESET_STATE, []
    for number, letter in enumerate(letters(record), start=1):
        if number >= FIRST_COUNTED:
            state = debounce(state, *LEVELS[letter])
        found.append(state[0])
    return found


def checks(record):
    """(instant, LOS) READ before every rising edge after the first.

    A decision reaches LOS at the falling edge LATENCY periods after its
    own, so the read before edge k sees the decisions up to
    k - PD_EDGES - LATENCY.
    """
    after = expected_los(record)
    found = []
    for index in range(1, PD_EDGES + len(after) + 1):
        seen = index - PD_EDGES - LATENCY
        found.append((edge(index) - READ, 1 if seen < 1 else after[seen - 1]))
    return found


def windows(record):
    """Measured stretches as (name, start, stop), PD with CLK running first."""
    found = [("pd_running", edge(1) + BOUNDARY, edge(PD_EDGES - 1) + BOUNDARY)]
    first = 1
    for stretch in record:
        stop = first + len(stretch.decisions)
        start = stop - STEADY if stretch.steady else first
        if start < first:
            raise MeasureError(f"the stretch {stretch.name} is shorter than {STEADY} decisions")
        found.append((stretch.name, edge(decision_edge(start)) + BOUNDARY, edge(decision_edge(stop)) + BOUNDARY))
        first = stop
    return found


def stop_time(record):
    return edge(decision_edge(len(letters(record)) + 1)) + BOUNDARY


# ------------------------------------------------------------ deck
def pwl(points):
    pairs = " ".join(f"{time!r} {value!r}" for time, value in points)
    return f"PWL({pairs})"


def sources(record, vdd):
    """PWL corners of PD, HI and LO in volts."""
    text = letters(record)
    levels = [(0, 0)] * PD_EDGES + [LEVELS[letter] for letter in text]
    start = lambda index: edge(index) + CHANGE
    release = edge(PD_EDGES - 1) + RELEASE
    return {
        "pd": [(0.0, vdd), (release, vdd), (release + RAMP, 0.0)],
        "hi": steps([hi * vdd for hi, _ in levels], start, RAMP),
        "lo": steps([lo * vdd for _, lo in levels], start, RAMP),
    }


def deck(record, vdd, kit, data):
    """Bench around the routed debounce, which the deck's header includes."""
    wave = sources(record, vdd)
    select = [vdd * (SELECT >> bit & 1) for bit in (2, 1, 0)]
    return f"""
.include "{os.path.join(kit, CELL_SPICE)}"

VVDD  VDD  0    {vdd!r}
VCLK  CLKS 0    PULSE(0 {vdd!r} {FIRST_EDGE!r} {RAMP!r} {RAMP!r} {PERIOD / 2 - RAMP!r} {PERIOD!r})
RCLK  CLKS CLK  {CLOCK_OHMS}
VPD   PD   0    {pwl(wave["pd"])}
VHI   HI   0    {pwl(wave["hi"])}
VLO   LO   0    {pwl(wave["lo"])}
VSH2  SH2  0    {select[0]!r}
VSH1  SH1  0    {select[1]!r}
VSH0  SH0  0    {select[2]!r}
VSL2  SL2  0    {select[0]!r}
VSL1  SL1  0    {select[1]!r}
VSL0  SL0  0    {select[2]!r}
CLOS  LOS  0    {LOAD!r}
XDUT  CLK PD SH2 SH1 SH0 SL2 SL1 SL0 HI LO LOS VDD 0 {SUBCKT}

.control
* Between edges the step limit is 1 ns. A limit of 0.2 ns moved the mean
* currents by 0.3 % at most, and a relative tolerance of 1e-4 by 2 %, for
* 1.45 and 2.3 times the processor time. KLU took 181 s for the whole
* record at tt, where the Sparse solver took 214 s.
set num_threads=1
option reltol=1e-3 klu noinit
set wr_singlescale
set wr_vecnames
save i(vvdd) v(los)
tran 0.1n {stop_time(record)!r} 0 {STEP_LIMIT!r}
wrdata {data} i(vvdd) v(los)
.endc
"""


# ------------------------------------------------------------ figures
def currents(table, record):
    """Mean supply current in amperes of each measured stretch."""
    found = {}
    for name, start, stop in windows(record):
        value = -window_mean(table["time"], table["i(vvdd)"], start, stop)
        if not value > 0:
            raise MeasureError(f"the debounce drew {value:.4g} A in the stretch {name}")
        found[name] = value
    return found


def wrong_los(table, record, vdd):
    """Reads of LOS that differ from the record's, as (instant, read, expected)."""
    found = []
    for when, expected in checks(record):
        read = level(value_at(table["time"], table["v(los)"], when), vdd)
        if read != expected:
            found.append((when, read, expected))
    return found


def run_record(header, netlist, folder, vdd, record=RECORD, name="debounce_power", environment=os.environ):
    """Mean supply current in amperes of each stretch of record, at the corner of header.

    One ngspice process in folder. A read of LOS that differs from the
    record's raises, as does a failed simulation.
    """
    kit = environment.get("PDK_ROOT")
    if not kit:
        raise MeasureError("PDK_ROOT is not set, so the kit's cells cannot be found")
    context = Context({"SIGNOFF_HEADER": header, "SIGNOFF_NETLIST": netlist,
                       "SIGNOFF_DIR": folder, "SIGNOFF_VDD": repr(vdd)})
    data = f"{name}.dat"
    session(context, deck(record, vdd, kit, data), name)
    table = read_table(os.path.join(folder, data), ["i(vvdd)", "v(los)"])
    wrong = wrong_los(table, record, vdd)
    if wrong:
        when, read, expected = wrong[0]
        raise MeasureError(f"LOS reads {read} at {when * 1e9:.1f} ns where the record gives {expected}, "
                           f"{len(wrong)} wrong reads in all")
    return currents(table, record)


def steady_dark(header, netlist, folder, vdd, environment=os.environ):
    """Mean supply current in amperes of a steady dark stretch."""
    return run_record(header, netlist, folder, vdd, DARK_RECORD, "debounce_dark", environment)["dark"]


def main(argv=None):
    argparse.ArgumentParser(description="Supply current of the routed debounce on transistors.").parse_args(argv)
    try:
        context = Context()
        netlist = build_netlist(context.folder)
        found = run_record(context.header, netlist, context.folder, context.vdd)
    except MeasureError as error:
        print(f"debounce_power: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name}_ua = {value * 1e6:.4f}")
    print(f"steady_ua = {max(found['dark'], found['window']) * 1e6:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
