# ----------------------------------------------------------------------------
# tw_bias.py   layout of the bias mirror
# ----------------------------------------------------------------------------
# make bias-gds runs it in KLayout on the kit's klayout folder, with a
# temporary folder of its own. Writes build/gds/tw_bias.gds.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import CUT, Drawing

OUTPUT = os.environ.get("TW_BIAS_GDS", "build/gds/tw_bias.gds")

# ============================================================================
# Technology
# ============================================================================

LAYER = {
    "Activ":       (1, 0),
    "GatPoly":     (5, 0),
    "Cont":        (6, 0),
    "Metal1":      (8, 0),
    "Metal1.pin":  (8, 2),
    "Metal1.text": (8, 25),
    "Metal2":      (10, 0),
    "Metal2.pin":  (10, 2),
    "Metal2.text": (10, 25),
    "pSD":         (14, 0),
    "Via1":        (19, 0),
}

TRACK     = 0.20
PITCH     = 0.42
LINE      = 0.20     # Metal1 lines from strips and gates to the tracks

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tw_bias")
layers = {name: layout.layer(*number) for name, number in LAYER.items()}

draw = Drawing(layout, top, layers)
rect, via1, label, tie_rail = draw.rect, draw.via1, draw.label, draw.tie_rail
variant, place, boxes = draw.variant, draw.place, draw.boxes


def nmos(w, l, ng, x, y):
    """Places the kit's nmos with its Activ corner at (x, y) and returns the
    left edges of its source and drain strips."""
    strips, _ = device_shape(w, l, ng)
    place(variant("nmos", {"w": w, "l": l, "ng": str(ng)}), x, y)
    return [strip + x for strip in strips]


def device_shape(w, l, ng):
    """Strip edges and Activ box of the kit's nmos at the origin."""
    cell = variant("nmos", {"w": w, "l": l, "ng": str(ng)})
    return [box.left for box in boxes(cell, "Metal1")], boxes(cell, "Activ")[0]


def line(x, y1, y2):
    """Metal1 line centred on a strip of 0.16 um."""
    rect("Metal1", x + 0.08 - LINE / 2, y1, x + 0.08 + LINE / 2, y2)


# ============================================================================
# Floor plan
# ============================================================================
# One row of self-cascode units between two substrate ties. In each unit the
# bottom device lies under the top device. One poly bar between them
# carries the gate to a contact at the unit's left, and one Metal1 bar
# joins the bottom drain to the top sources. The drains of the top devices
# rise to Metal2 tracks above.

BOTTOM = ("1u", "3u", 1)
UPPER  = ("12u", "2u", 3)
_, BOTTOM_ACTIV = device_shape(*BOTTOM)
_, UPPER_ACTIV = device_shape(*UPPER)

LEFT       = 0.60
BOTTOM_TIE = 0.00
ROW_B      = 1.00                             # Activ of the bottom devices
MIDDLE     = (ROW_B + BOTTOM_ACTIV.height() + 0.20, ROW_B + BOTTOM_ACTIV.height() + 0.50)
POLY_BAR   = (MIDDLE[0] - 0.08, MIDDLE[1] + 0.18)
ROW_T      = MIDDLE[1] + 0.30                 # Activ of the top devices
ROW_T_TOP  = ROW_T + UPPER_ACTIV.height()
GATE_X     = 0.50                             # gate contact from the unit's left
UPPER_X    = 1.00                             # top device from the unit's left
UNIT_PITCH = UPPER_X + UPPER_ACTIV.width() + 0.76

# Input units at the centre, the channels' units beside each other between
# them, and a dummy at each end.
UNITS = ["dummy", "IBIAS", "IBN_HI", "IBN_LO", "IBIAS", "dummy"]

# IBN_HI leaves to the left and IBN_LO to the right on one track, so that
# the two outputs never run side by side.
TRACKS = ["IBN", "IBIAS", "PD", "VDD"]
TRACK_Y = {net: ROW_T_TOP + 0.60 + index * PITCH for index, net in enumerate(TRACKS)}
TRACK_Y["IBN_HI"] = TRACK_Y["IBN_LO"] = TRACK_Y.pop("IBN")
TOP_TIE = TRACK_Y["VDD"] + 0.50

PD_X  = LEFT + len(UNITS) * UNIT_PITCH
RIGHT = PD_X + 2.10

# ============================================================================
# Units
# ============================================================================

drains = {}
for number, drain in enumerate(UNITS):
    x = LEFT + number * UNIT_PITCH
    dummy = drain == "dummy"
    bottom = nmos(*BOTTOM, x, ROW_B)
    upper = nmos(*UPPER, x + UPPER_X, ROW_T)

    # gate bar and contact
    rect("GatPoly", x + 0.34, POLY_BAR[0], x + UPPER_X + UPPER_ACTIV.width() - 0.34, POLY_BAR[1])
    contact = x + GATE_X
    middle_y = sum(MIDDLE) / 2
    rect("Cont", contact, middle_y - CUT / 2, contact + CUT, middle_y + CUT / 2)
    rect("Metal1", contact - 0.05, middle_y - 0.13, contact + CUT + 0.05, middle_y + 0.13)
    gate_x = contact + CUT / 2
    gate_top = TOP_TIE + 0.35 if dummy else TRACK_Y["IBIAS"]
    rect("Metal1", gate_x - LINE / 2, middle_y, gate_x + LINE / 2, gate_top)
    if not dummy:
        via1(gate_x, TRACK_Y["IBIAS"])

    # bottom source to the tie, bottom drain and top sources to the middle bar
    line(bottom[0], BOTTOM_TIE + 0.05, ROW_B + BOTTOM_ACTIV.height())
    line(bottom[1], ROW_B + BOTTOM_ACTIV.height(), MIDDLE[1])
    for strip in upper[0::2]:
        line(strip, MIDDLE[0], ROW_T)
    rect("Metal1", upper[0], MIDDLE[0], max(bottom[1], upper[0::2][-1]) + 0.16, MIDDLE[1])

    # top drains
    if dummy:
        # Every terminal of a dummy is on VSS, so LVS drops it.
        line(bottom[0], ROW_B + BOTTOM_ACTIV.height(), MIDDLE[1])
        rect("Metal1", bottom[0], MIDDLE[0], upper[-1] + 0.16, MIDDLE[1])
        for strip in upper[1::2]:
            line(strip, MIDDLE[0], ROW_T)
    else:
        for strip in upper[1::2]:
            line(strip, ROW_T_TOP, TRACK_Y[drain])
            via1(strip + 0.08, TRACK_Y[drain])
            drains.setdefault(drain, []).append(strip + 0.08)

# ============================================================================
# Power-down switch
# ============================================================================
# Its gate bar runs right of the Activ to a contact clear of the drain line.

switch = nmos("1u", "0.13u", 1, PD_X, ROW_B)
line(switch[0], BOTTOM_TIE + 0.05, ROW_B + 1.0)
line(switch[1], ROW_B + 1.0, TRACK_Y["IBIAS"])
via1(switch[1] + 0.08, TRACK_Y["IBIAS"])
rect("GatPoly", PD_X + 0.34, ROW_B + 1.12, PD_X + 1.45, ROW_B + 1.50)
rect("Cont", PD_X + 1.20, ROW_B + 1.23, PD_X + 1.36, ROW_B + 1.39)
rect("Metal1", PD_X + 1.15, ROW_B + 1.18, PD_X + 1.41, ROW_B + 1.44)
rect("Metal1", PD_X + 1.18, ROW_B + 1.18, PD_X + 1.38, TRACK_Y["PD"])
via1(PD_X + 1.28, TRACK_Y["PD"])

# ============================================================================
# Ties, tracks and ports
# ============================================================================

tie_rail(0.0, BOTTOM_TIE, RIGHT)
tie_rail(0.0, TOP_TIE, RIGHT)

SPANS = {
    "IBN_HI": (0.0, max(drains["IBN_HI"]) + 0.30),
    "IBN_LO": (min(drains["IBN_LO"]) - 0.30, RIGHT),
    "IBIAS":  (0.0, RIGHT),
    "PD":     (PD_X + 1.0, RIGHT),
    "VDD":    (0.0, RIGHT),
}
for net, (start, end) in SPANS.items():
    y = TRACK_Y[net]
    rect("Metal2", start, y - TRACK / 2, end, y + TRACK / 2)

for net in ("IBIAS", "IBN_HI", "VDD"):
    label("Metal2", net, 0.20, TRACK_Y[net])
for net in ("IBN_LO", "PD"):
    label("Metal2", net, RIGHT - 0.20, TRACK_Y[net])
label("Metal1", "VSS", 0.20, BOTTOM_TIE + 0.20)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
