# ----------------------------------------------------------------------------
# ngspice.py   running one deck of a command testbench
# ----------------------------------------------------------------------------

import math
import os
import re
import subprocess

from .waves import MeasureError

VALUE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
# A singular matrix that sends the operating point into gmin or source
# stepping, or that is met during the stepping, is one step of that search.
# Only a stepping run that ngspice reports as completed, and that holds
# nothing but singular-matrix warnings, stepping notes and blank lines, is
# taken out before the output is checked for failures.
STEPPING = r"(?:dynamic gmin|true gmin|gmin|source) stepping"
RECOVERED = re.compile(r"(?im)(?:^warning: singular matrix.*\n(?:[ \t]*\n)*)*"
                       rf"^note: starting {STEPPING}.*\n"
                       rf"(?:(?:[ \t]*|warning: singular matrix.*|.*{STEPPING}.*)\n)*?"
                       rf"^note: {STEPPING} completed.*$")
# A transient that reaches a stop condition of the control section pauses
# with "simulation interrupted". Only that exact sequence is a pause.
PAUSED = re.compile(r"(?im)^\d+ ?: condition met: stop +when time = \S+\n"
                    r"^doAnalyses: pause requested\n(?:[ \t]*\n)*"
                    r"^(?:tran )?simulation interrupted$")
# The first pause of a transient returns the last code of its operating
# point, so after a gmin stepping that needed more iterations than one
# Newton run allows, it reports too many iterations although the stepping
# completed and the transient goes on. A search therefore pauses once at
# WARM_UP, before anything in its circuit moves, and only that pause may
# carry the code.
WARM_UP = 1e-10
WARMED = re.compile(rf"(?im)^\d+ ?: condition met: stop +when time = {WARM_UP!r}\n"
                    r"^doAnalyses: (?:pause requested|too many iterations without convergence)\n(?:[ \t]*\n)*"
                    r"^(?:tran )?simulation interrupted$")
FAILURE = re.compile(r"(?im)^(?:.*\berror\b.*|.*timestep too small.*|.*simulation interrupted.*|.*singular matrix.*|.*measure .* failed.*)$")


class Context:
    """Header, netlist and run folder that the sign-off tool hands a command bench."""

    def __init__(self, environment=os.environ):
        try:
            self.header = environment["SIGNOFF_HEADER"]
            self.netlist = environment["SIGNOFF_NETLIST"]
            self.folder = environment["SIGNOFF_DIR"]
            self.vdd = float(environment["SIGNOFF_VDD"])
        except KeyError as missing:
            raise MeasureError(f"{missing.args[0]} is not set, so there is no circuit to simulate") from None
        self.environment = environment

    def parameter(self, name):
        """A row parameter, where a formula may name vdd."""
        text = self.environment.get(f"SIGNOFF_{name.upper()}")
        if text is None:
            raise MeasureError(f"the parameter {name} is not set")
        return evaluate(text, self.vdd)


def evaluate(text, vdd):
    if not re.fullmatch(r"[\d.eE+\-*/ ()]*(vdd)?[\d.eE+\-*/ ()]*", text.strip()):
        raise MeasureError(f"cannot read the value {text!r}")
    try:
        return float(eval(text, {"__builtins__": {}}, {"vdd": vdd}))
    except Exception:
        raise MeasureError(f"cannot read the value {text!r}") from None


def session(context, body, name):
    """Runs header, netlist and body, a whole search in one process. Returns what ngspice printed."""
    return checked(*simulate(context, body, name))


def simulate(context, body, name):
    deck = os.path.join(context.folder, f"{name}.sp")
    with open(deck, "w") as handle:
        handle.write(f"* {name}\n.include \"{context.header}\"\n.include \"{context.netlist}\"\n{body}\n.end\n")
    done = subprocess.run(["ngspice", "-b", deck], cwd=context.folder, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True, timeout=900)
    with open(os.path.join(context.folder, f"{name}.log"), "w") as handle:
        handle.write(done.stdout)
    return done.stdout, done.returncode, deck


def checked(text, returncode, deck="deck"):
    failed = FAILURE.findall(PAUSED.sub("", WARMED.sub("", RECOVERED.sub("", text), count=1)))
    if returncode != 0 or failed:
        raise MeasureError(f"ngspice failed on {deck}: {failed[0].strip() if failed else f'exit code {returncode}'}")
    if "Transient op finished" in text:
        raise MeasureError(f"the operating point of {deck} did not converge")
    return text


def figures(text, returncode, deck="deck"):
    found = {}
    for line in checked(text, returncode, deck).split("\n"):
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def records(text, tag, size):
    """Lines that begin with tag, each a running index and size - 1 numbers.

    A line of the tag that cannot be read, or an index out of order, raises.
    """
    found = []
    for line in text.split("\n"):
        words = line.split()
        if not words or words[0] != tag:
            continue
        try:
            values = [float(word) for word in words[1:]]
        except ValueError:
            raise MeasureError(f"cannot read the line {line.strip()!r}") from None
        if len(values) != size or not all(map(math.isfinite, values)):
            raise MeasureError(f"cannot read the line {line.strip()!r}")
        if values[0] != len(found):
            raise MeasureError(f"{tag} {values[0]:g} follows {len(found)} records")
        found.append(values[1:])
    return found
