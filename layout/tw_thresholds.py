# ----------------------------------------------------------------------------
# tw_thresholds.py   layout of the reference string and tap selectors
# ----------------------------------------------------------------------------
# klayout -zz -r layout/tw_thresholds.py, with KLAYOUT_PATH on the kit's
# klayout folder. Writes build/gds/tw_thresholds.gds.

import os
import pya

OUTPUT = os.environ.get("TW_THRESHOLDS_GDS", "build/gds/tw_thresholds.gds")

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
    "NWell":       (31, 0),
}

GRID      = 0.005
CUT       = 0.16
CUT_SPACE = 0.18
VIA       = 0.19
TRACK     = 0.20
PITCH     = 0.42
LINE      = 0.20
WIRE      = 0.30     # Metal2 of the string's returns and taps

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tw_thresholds")
layers = {name: layout.layer(*number) for name, number in LAYER.items()}
library_cells = {}


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    top.shapes(layers[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(x1, y1, x2, y2):
    """Cont array centred in a box."""
    def places(low, high):
        count = max(1, int((high - low + CUT_SPACE) // (CUT + CUT_SPACE)))
        start = (low + high) / 2 - (count * CUT + (count - 1) * CUT_SPACE) / 2
        return [start + i * (CUT + CUT_SPACE) for i in range(count)]
    for x in places(x1, x2):
        for y in places(y1, y2):
            rect("Cont", x, y, x + CUT, y + CUT)


def via1(x, y):
    rect("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    rect("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    rect("Metal2", x - 0.145, y - 0.105, x + 0.145, y + 0.105)


def vertical(layer, x, y1, y2, width=LINE):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def horizontal(layer, y, x1, x2, width=LINE):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def label(layer, text, x, y):
    top.shapes(layers[layer + ".text"]).insert(pya.DText(text, pya.DTrans(x, y)))
    rect(layer + ".pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


def pcell(name, params, x, y):
    key = (name, tuple(sorted(params.items())))
    if key not in library_cells:
        library_cells[key] = layout.create_cell(name, "SG13_dev", params)
    cell = library_cells[key]
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    return cell


def shapes_of(cell, name, x=0.0, y=0.0):
    region = pya.Region(cell.begin_shapes_rec(layers[name])).merged()
    found = [polygon.bbox().to_dtype(layout.dbu).moved(x, y) for polygon in region.each()]
    return sorted(found, key=lambda box: (box.left, box.bottom))


def tie_rail(x1, y, x2, height=0.40):
    """Substrate tie: Activ under pSD, one row of contacts, Metal1 on top."""
    rect("Activ", x1, y, x2, y + height)
    rect("pSD", x1 - 0.10, y - 0.10, x2 + 0.10, y + height + 0.10)
    cuts(x1 + 0.07, y + 0.07, x2 - 0.07, y + height - 0.07)
    rect("Metal1", x1, y + 0.05, x2, y + height - 0.05)


# ============================================================================
# String
# ============================================================================
# Eighteen rppd segments in one row and one orientation: a dummy, the
# sixteen segments of the string from the foot up, and a dummy. Current
# flows upwards in every segment, so each top head returns on Metal2 down
# the gap to its right to the bottom head of the next segment. Every tap is
# thereby a bottom head, and the taps leave downwards in order, with VREF
# last down the gap beside the right dummy. Both heads of each dummy are on
# VSS, so LVS drops them.

SEGMENT = {"w": "2u", "l": "23.9u", "b": "0"}
SEGMENTS = 16
STRING_PITCH = 3.00
STRING_X = 1.50
STRING_Y = 4.00                      # foot of the resistor bodies
TAPS = ["BOT"] + [f"T{k}" for k in range(1, SEGMENTS)] + ["VREF"]

tap_x = {}                           # where each tap leaves the string downwards
heads = []
for index in range(SEGMENTS + 2):
    x = STRING_X + index * STRING_PITCH
    cell = pcell("rppd", SEGMENT, x, STRING_Y)
    ends = shapes_of(cell, "Metal1", x, STRING_Y)
    heads.append((min(ends, key=lambda box: box.bottom), max(ends, key=lambda box: box.bottom)))

BODY_WIDTH = heads[0][0].width() + 0.04
GAP_X = [STRING_X + index * STRING_PITCH + BODY_WIDTH + (STRING_PITCH - BODY_WIDTH) / 2
         for index in range(SEGMENTS + 2)]
HEAD_LOW = heads[0][0].center().y
HEAD_HIGH = heads[0][1].center().y

for segment in range(1, SEGMENTS + 1):
    low, high = heads[segment]
    below, above = TAPS[segment - 1], TAPS[segment]
    tap_x[below] = low.center().x
    via1(low.center().x, HEAD_LOW)

    # top head down the gap to the next bottom head
    gap = GAP_X[segment]
    via1(high.center().x, HEAD_HIGH)
    horizontal("Metal2", HEAD_HIGH, high.center().x, gap + WIRE / 2, WIRE)
    if segment < SEGMENTS:
        vertical("Metal2", gap, HEAD_LOW - WIRE / 2, HEAD_HIGH + WIRE / 2, WIRE)
        horizontal("Metal2", HEAD_LOW, gap - WIRE / 2, heads[segment + 1][0].center().x, WIRE)
    else:
        tap_x[above] = gap

# dummies
STRING_LEFT = STRING_X - 1.20
STRING_RIGHT = STRING_X + (SEGMENTS + 2) * STRING_PITCH - (STRING_PITCH - BODY_WIDTH) + 1.20
TIE_LOW = HEAD_LOW - 1.60
TIE_HIGH = HEAD_HIGH + 1.20
tie_rail(STRING_LEFT, TIE_LOW, STRING_RIGHT)
tie_rail(STRING_LEFT, TIE_HIGH, STRING_RIGHT)
for index in (0, SEGMENTS + 1):
    low, high = heads[index]
    vertical("Metal1", low.center().x, TIE_LOW + 0.2, low.top, 1.0)
    vertical("Metal1", high.center().x, high.bottom, TIE_HIGH + 0.2, 1.0)

# ============================================================================
# Ports
# ============================================================================

for net in TAPS:
    start = HEAD_HIGH if net == "VREF" else HEAD_LOW
    vertical("Metal2", tap_x[net], TIE_LOW - 2.0, start, WIRE)
    label("Metal2", net, tap_x[net], TIE_LOW - 1.9)
label("Metal1", "VSS", STRING_LEFT + 0.3, TIE_LOW + 0.2)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
