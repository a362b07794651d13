# ----------------------------------------------------------------------------
# noise.py   latch share and total of the input noise estimate
# ----------------------------------------------------------------------------

import math
import os
import sys

from .ngspice import VALUE
from .waves import MeasureError, read_text

# The deck prints its figures for each common mode as NAME_cm_CASE.
CASES = ("low", "mid", "high")


def printed_figures(text):
    """Every "name = number" line that the deck printed. A name printed twice or empty fails."""
    found = {}
    for line in text.splitlines():
        if "=" not in line or not line.strip().split("=")[0].strip().isidentifier():
            continue
        name = line.split("=")[0].strip()
        if not name.endswith(tuple(f"_cm_{case}" for case in CASES)):
            continue
        match = VALUE.match(line)
        if not match:
            raise MeasureError(f"cannot read the line {line.strip()!r}")
        if name in found:
            raise MeasureError(f"{name} is printed twice")
        found[name] = float(match.group(2))
    return found


def latch_sigma(noise_density, current, gm, capacitance, swing):
    """Input-referred rms noise of the latch pair over its integration phase, in volts.

    Both input devices integrate their drain current onto the capacitance
    of FN and FP until it has moved by the swing, which takes T = C swing / Id.
    Over T the signal gives gm vin T / C, and the white differential noise
    current (density in A/rtHz) a variance of density^2 T / (2 C^2).
    """
    for name, value in (("noise density", noise_density), ("current", current), ("gm", gm),
                        ("capacitance", capacitance), ("swing", swing)):
        if not (math.isfinite(value) and value > 0):
            raise MeasureError(f"the latch {name} is {value:g}, so there is no estimate")
    return math.sqrt(noise_density ** 2 * current / (2 * gm ** 2 * capacitance * swing))


def estimate(figures):
    """Latch share at the comparator input and the total, per common mode, in volts."""
    found = {}
    for case in CASES:
        def get(name):
            key = f"{name}_cm_{case}"
            if key not in figures:
                raise MeasureError(f"the deck printed no {key}")
            return figures[key]

        gain = get("preamp_gain")
        if not gain > 0:
            raise MeasureError(f"the preamp gain at cm {case} is {gain:g}")
        latch = latch_sigma(get("latch_noise_pa") * 1e-12, get("latch_id_ua") * 1e-6, get("latch_gm_us") * 1e-6,
                            get("latch_c_ff") * 1e-15, get("latch_dv_v")) / gain
        static = get("vin_rms_uv") * 1e-6
        found[case] = {"latch": latch, "total": math.hypot(static, latch)}
    return found


def worst(found):
    return max(values["total"] for values in found.values())


def main(argv=None):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = os.path.join(folder, "run.log")
    try:
        found = estimate(printed_figures(read_text(path)))
    except MeasureError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    for case, values in found.items():
        print(f"vin_latch_uv_cm_{case} = {values['latch'] * 1e6:.2f}")
        print(f"vin_total_uv_cm_{case} = {values['total'] * 1e6:.2f}")
    print(f"vin_total_uv = {worst(found) * 1e6:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
