# ----------------------------------------------------------------------------
# tw_thresholds.py   layout of the reference string and tap selectors
# ----------------------------------------------------------------------------
# make thresholds-gds runs it in KLayout on the kit's klayout folder, with a
# temporary folder of its own. Writes build/gds/tw_thresholds.gds.

import math
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import CUT, PAD_X, PAD_Y, Drawing, LayoutError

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
    "Via2":        (29, 0),
    "Metal3":      (30, 0),
    "NWell":       (31, 0),
    "ThickGateOx": (44, 0),
}

TRACK       = 0.20     # Metal2 tracks and Metal3 columns
WIDE_TRACK  = 0.56     # Metal2 feed on two track pitches
PITCH       = 0.42
LINE        = 0.16     # Metal1 from pins to tracks
GAP         = 0.50     # Activ to Activ in a row
WIRE        = 0.30     # Metal2 of the string's returns and taps
FEED        = 0.60     # Metal2 that carries the string current at its ends
COLUMN_FEED = 1.00     # Metal3 of the foot, with two vias at every stop

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tw_thresholds")
layers = {name: layout.layer(*number) for name, number in LAYER.items()}
GATE_PADS = []       # Metal1 of the gate contacts, for the clearance check

draw = Drawing(layout, top, layers, snap_cuts=True)
rect, cuts, via1, via2, stacked, label = draw.rect, draw.cuts, draw.via1, draw.via2, draw.stacked, draw.label
variant, place, boxes, tie_rail = draw.variant, draw.place, draw.boxes, draw.tie_rail


def via_offsets(width):
    """Via positions across a line: one, or two on a feed."""
    return (0.0,) if width < COLUMN_FEED else (-0.205, 0.205)


def vertical(layer, x, y1, y2, width):
    rect(layer, x - width / 2, y1, x + width / 2, y2)


def horizontal(layer, y, x1, x2, width):
    rect(layer, x1, y - width / 2, x2, y + width / 2)


def overlaps(low1, high1, low2, high2, margin):
    return low1 < high2 + margin and low2 < high1 + margin



# ============================================================================
# Devices
# ============================================================================
# A device is placed with its Activ aligned on the side where its source and
# drain strips leave. Its gates are joined by a poly bar on the other side,
# with one contact at the centre.

class Pin:
    def __init__(self, net, key, scope, x, y, toward):
        self.net, self.key, self.scope = net, key, scope
        self.x, self.y, self.toward = x, y, toward


def geometry(kind, w, l, ng):
    """Activ, strips and fingers of the kit's device at the origin."""
    cell = variant(kind, {"w": w, "l": l, "ng": str(ng)})
    activ = boxes(cell, "Activ")[0]
    strips = [box for box in boxes(cell, "Metal1") if box.width() < 0.2]
    fingers = [box for box in boxes(cell, "GatPoly") if box.top > activ.top]
    return cell, activ, strips, fingers


def size(entry):
    kind, w, l, ng = entry[1:5]
    if kind == "space":
        return float(w) - GAP, 0.0
    if kind in ("ptap", "ntap"):
        return 0.30, float(w)
    _, activ, _, _ = geometry(kind, w, l, ng)
    return activ.width(), activ.height()


def device(entry, x, row, resolve):
    """Places one entry of a row at x and returns its pins."""
    name, kind, w, l, ng, strips, gate = entry
    if kind == "space":
        return []
    height = size(entry)[1]
    if row.sd == "down":
        y, edge, gate_edge, toward = row.y, row.y, row.y + height, -1
    else:
        y = row.y + row.height - height
        edge, gate_edge, toward = row.y + row.height, y, 1
    if kind in ("ptap", "ntap"):
        rect("Activ", x, y, x + 0.30, y + height)
        if kind == "ptap":
            rect("pSD", x - 0.10, y - 0.10, x + 0.40, y + height + 0.10)
        cuts(x + 0.07, y + 0.07, x + 0.23, y + height - 0.07)
        rect("Metal1", x + 0.07, y, x + 0.23, y + height)
        return [Pin(*resolve(strips), x + 0.15, edge, toward)]

    cell, activ, boxes, fingers = geometry(kind, w, l, ng)
    place(cell, x, y)
    pins = [Pin(*resolve(net), x + box.center().x, edge, toward) for net, box in zip(strips.split(), boxes)]
    if len(strips.split()) != len(boxes):
        raise LayoutError(f"{name}: {len(boxes)} strips, {len(strips.split())} nets")

    centre = x + activ.center().x
    left = min(x + fingers[0].left, centre - 0.15)
    right = max(x + fingers[-1].right, centre + 0.15)
    sign = -toward
    bar = (gate_edge + sign * 0.12, gate_edge + sign * 0.50)
    rect("GatPoly", left, min(bar), right, max(bar))
    rect("Cont", centre - CUT / 2, gate_edge + sign * 0.26, centre + CUT / 2, gate_edge + sign * 0.42)
    rect("Metal1", centre - 0.13, gate_edge + sign * 0.21, centre + 0.13, gate_edge + sign * 0.47)
    pins.append(Pin(*resolve(gate), centre, gate_edge + sign * 0.47, sign))
    pad = sorted((gate_edge + sign * 0.21, gate_edge + sign * 0.47))
    GATE_PADS.append((pins[-1].net, centre - 0.13, pad[0], centre + 0.13, pad[1]))
    return pins


def alternate(first, second, strips):
    return " ".join(first if index % 2 == 0 else second for index in range(strips))


# ============================================================================
# Rows and channels
# ============================================================================
# Rows run the whole width, from the bottom: F (the foot switch), P (logic
# PMOS in a VDD well), N2 (logic NMOS), N1 (NMOS switches) and R (PMOS
# switches and VREF logic in a VREF well). Metal2 tracks run in the
# channels between them, listed from the bottom. A track may carry several
# nets of one name in different slices, or several names ("A/B") apart in
# x. Metal3 columns join a net's tracks in several channels.

class Row:
    def __init__(self, name, sd, well=None):
        self.name, self.sd, self.well = name, sd, well
        self.y = self.height = 0.0


ROWS = [Row("F", "up"), Row("P", "down", "VDD"), Row("N2", "up"), Row("N1", "up"),
        Row("R", "down", "VREF")]

CHANNELS = [
    "PDB",
    "VSS+ BOT+ VDD STACK1/PDB STACK2/S2B EN/S1B S0B",
    "S2 S2B S1 S1B S0 S0B EN/PD",
    "VSS EN/PDB ENR/S2B STACK1/S1B STACK2/S0B",
    "VSS ENR VREF IN OUT",
    "ENR EN/A B C",
]


# ============================================================================
# Slices
# ============================================================================
# One slice a tap, centred under the string gap where the tap leaves, and an
# end slice at each side for the select inverters, the power-down inverter
# and the foot switch. An entry is (name, kind, w, l, ng, strips, gate);
# strips name the nets of the source and drain strips from the left, and a
# tie's w is its height.

# NOR3 decode on VDD with an NMOS switch (taps 1 to 4) or a transmission
# gate whose PMOS gate is driven on VREF (taps 5 to 12), and NAND3 decode on
# VREF with a PMOS switch (taps 13 to 16). A net written "A~" is the net of
# A on a track of the slice's own. The VREF well is tied in the slices of
# taps 5 to 12 and in the right end slice, which keeps the PMOS slices as
# narrow as the others.

# The NOR3 PMOS are longer than the NMOS below them, so the NMOS are spaced
# to keep each gate contact over its partner's.
NOR_P = [
    ("XPA", "pmos", "0.5u", "0.3u", 1, "VDD STACK1",    "A"),
    ("XPB", "pmos", "0.5u", "0.3u", 1, "STACK1 STACK2", "B"),
    ("XPC", "pmos", "0.5u", "0.3u", 1, "STACK2 EN",     "C"),
    ("TN",  "ntap", "1.0",  "",     0, "VDD",           None),
]
NOR_N = [
    ("S1",  "space", "0.085", "",      0, "",       None),
    ("XNA", "nmos",  "0.3u",  "0.13u", 1, "EN VSS", "A"),
    ("S2",  "space", "0.17",  "",      0, "",       None),
    ("XNB", "nmos",  "0.3u",  "0.13u", 1, "VSS EN", "B"),
    ("S3",  "space", "0.17",  "",      0, "",       None),
    ("XNC", "nmos",  "0.3u",  "0.13u", 1, "EN VSS", "C"),
]

TAP_NMOS = {
    "F":  [],
    "P":  NOR_P,
    "N2": NOR_N,
    "N1": [("XNS", "nmos", "1u", "0.13u", 1, "IN OUT", "EN")],
    "R":  [],
}
TAP_NMOS_COLUMNS = [
    ("EN", 0.35, [1, 3]),
]

# The VREF inverter's thick-oxide NMOS sits beside the switch, clear of it,
# where it does not widen the slice.
TAP_GATE = {
    "F":  [],
    "P":  NOR_P,
    "N2": NOR_N,
    "N1": [
        ("XNS", "nmos",   "2u",   "0.25u", 1, "IN OUT",  "EN"),
        ("S4",  "space",  "0.10", "",      0, "",        None),
        ("XNR", "nmosHV", "0.6u", "0.45u", 1, "VSS ENR", "EN"),
    ],
    "R":  [
        ("XPS", "pmos", "4u", "0.18u", 1, "IN OUT",   "ENR"),
        ("XPR", "pmos", "1u", "0.13u", 1, "ENR VREF", "EN"),
        ("TV",  "ntap", "1.0", "",     0, "VREF",     None),
    ],
}
TAP_GATE_COLUMNS = [
    ("EN",  0.35, [1, 2, 3, 5]),
    ("ENR", 0.80, [4, 5]),
    ("VSS", 1.25, [3, 4]),
]

TAP_PMOS = {
    "F":  [],
    "P":  [],
    "N2": [
        ("XNA", "nmosHV", "0.6u", "0.45u", 1, "ENR STACK1",    "A"),
        ("XNB", "nmosHV", "0.6u", "0.45u", 1, "STACK1 STACK2", "B"),
        ("XNC", "nmosHV", "0.6u", "0.45u", 1, "STACK2 VSS",    "C"),
    ],
    "N1": [],
    "R":  [
        ("XPS", "pmos", "2u",   "0.18u", 1, "IN OUT",   "ENR"),
        ("XPA", "pmos", "0.5u", "0.13u", 1, "ENR VREF", "A~"),
        ("XPB", "pmos", "0.5u", "0.13u", 1, "VREF ENR", "B~"),
        ("XPC", "pmos", "0.5u", "0.13u", 1, "ENR VREF", "C~"),
    ],
}
TAP_PMOS_COLUMNS = [
    ("ENR", 0.35, [3, 4, 5]),
    ("A",   0.80, [2, (5, "A~")]),
    ("B",   1.25, [2, (5, "B~")]),
    ("C",   1.70, [2, (5, "C~")]),
]


def inverters(kind, width):
    return [(f"X{kind.upper()[0]}{bit}", kind, width, "0.13u", 1, f"S{bit}B {'VDD' if kind == 'pmos' else 'VSS'}",
             f"S{bit}") for bit in (2, 1, 0)]


# The foot switch is far wider than a slice, so it has a row of its own
# under the LO selector, with a tie at each end.
END_LEFT = {
    "F":  [("TF1", "ptap", "10.0", "", 0, "VSS", None),
           ("S1", "space", "0.8", "", 0, "", None),
           ("XNSW", "nmosHV", "400u", "0.45u", 40, alternate("VSS", "BOT", 41), "PDB"),
           ("S2", "space", "0.8", "", 0, "", None),
           ("TF2", "ptap", "10.0", "", 0, "VSS", None)],
    "P":  [("XPPD", "pmos", "2u", "0.13u", 1, "PDB VDD", "PD")] + inverters("pmos", "0.6u")
          + [("TN", "ntap", "1.0", "", 0, "VDD", None)],
    "N2": [("XNPD", "nmos", "1u", "0.13u", 1, "PDB VSS", "PD")] + inverters("nmos", "0.3u")
          + [("TP", "ptap", "1.0", "", 0, "VSS", None)],
    "N1": [],
    "R":  [],
}
END_LEFT_COLUMNS = [
    ("PDB", 0.35, [0, 1, 3]),
    ("S2B", 0.80, [1, 2, 3]),
    ("S1B", 1.25, [1, 2, 3]),
    ("S0B", 1.70, [1, 2, 3]),
    ("VSS", 2.15, [1, 3]),
]

END_RIGHT = {
    "F":  [],
    "P":  inverters("pmos", "0.6u") + [("TN", "ntap", "1.0", "", 0, "VDD", None)],
    "N2": inverters("nmos", "0.3u") + [("TP", "ptap", "0.6", "", 0, "VSS", None)],
    "N1": [],
    "R":  [("TV", "ntap", "1.0", "", 0, "VREF", None)],
}
END_RIGHT_COLUMNS = [
    ("S2B", 0.35, [1, 2, 3]),
    ("S1B", 1.65, [1, 2, 3]),
    ("S0B", 2.95, [1, 2, 3]),
]

BLOCK_NETS = {"VDD", "VSS", "VREF", "PD", "PDB", "BOT"}
GROUP_NETS = {"OUT": "TH_{}", "S2": "SEL_{}2", "S1": "SEL_{}1", "S0": "SEL_{}0",
              "S2B": "SEL_{}2B", "S1B": "SEL_{}1B", "S0B": "SEL_{}0B"}


class Slice:
    def __init__(self, name, template, columns, group, nets=None):
        self.name, self.template, self.columns, self.group = name, template, columns, group
        self.nets = nets or {}
        self.left = 0.0

    def width(self):
        widest = 0.0
        for row, entries in self.template.items():
            if row == "F":
                continue
            total = sum(size(entry)[0] for entry in entries) + GAP * max(len(entries) - 1, 0)
            widest = max(widest, total)
        return math.ceil((widest + 0.60) / 0.05) * 0.05

    def resolve(self, name):
        """Real net, track name and scope of a net of the template."""
        if name.endswith("~"):
            return self.resolve(name[:-1])[0], name[:-1], self.name
        name = self.nets.get(name, name)
        if name in BLOCK_NETS:
            return name, name, "block"
        if name in GROUP_NETS:
            return GROUP_NETS[name].format(self.group), name, self.group
        if name == "IN":
            return self.nets["TAP"], name, self.name
        return f"{name}_{self.name}", name, self.name


# ============================================================================
# Floor plan
# ============================================================================

def code_nets(code, literal, tap):
    """Select literals of a tap: the bit itself where the code's bit equals
    literal, its complement elsewhere."""
    nets = {"TAP": tap}
    for name, bit in (("A", 2), ("B", 1), ("C", 0)):
        nets[name] = f"S{bit}" if (code >> bit) & 1 == literal else f"S{bit}B"
    return nets


TAPS = ["BOT"] + [f"T{k}" for k in range(1, 16)] + ["VREF"]
SLICES = [Slice("LEFT", END_LEFT, END_LEFT_COLUMNS, "LO")]
for k in range(1, 17):
    group, code = ("LO", k - 1) if k <= 8 else ("HI", k - 9)
    if k <= 4:
        template, columns, literal = TAP_NMOS, TAP_NMOS_COLUMNS, 0
    elif k <= 12:
        template, columns, literal = TAP_GATE, TAP_GATE_COLUMNS, 0
    else:
        template, columns, literal = TAP_PMOS, TAP_PMOS_COLUMNS, 1
    SLICES.append(Slice(f"T{k}", template, columns, group, code_nets(code, literal, TAPS[k])))
SLICES.append(Slice("RIGHT", END_RIGHT, END_RIGHT_COLUMNS, "HI"))

STRING_PITCH = max(3.0, max(piece.width() for piece in SLICES[1:-1]))
EDGE = 0.50
SLICES[0].left = EDGE
x = EDGE + SLICES[0].width()
for piece in SLICES[1:-1]:
    piece.left = x
    x += STRING_PITCH
SLICES[-1].left = x
RIGHT = x + SLICES[-1].width()


def centre(piece):
    return piece.left + STRING_PITCH / 2


# ---------------------------------------------------------------- rows

for row in ROWS:
    row.height = max(size(entry)[1] for piece in SLICES for entry in piece.template[row.name])

MARGIN = {"gate": 0.60, "strips": 0.30, "edge": 0.30}


def facing(row, side):
    """What a row shows to the channel on its side ('up' or 'down')."""
    if row is None:
        return "edge"
    return "strips" if row.sd == side else "gate"


class Channel:
    """Tracks from the bottom. A track written NAME+ is a feed, WIDE_TRACK
    wide on two pitches."""

    def __init__(self, number, spec):
        self.number = number
        self.tracks = [slot.rstrip("+").split("/") for slot in spec.split()]
        self.pitches = [2 * PITCH if slot.endswith("+") else PITCH for slot in spec.split()]
        self.index = {name: index for index, slot in enumerate(self.tracks) for name in slot}
        self.pins, self.stops = {}, {}
        self.height = sum(self.pitches)

    def y(self, name):
        index = self.index[name]
        return self.bottom + self.low + sum(self.pitches[:index]) + self.pitches[index] / 2

    def width(self, name):
        return WIDE_TRACK if self.pitches[self.index[name]] > PITCH else TRACK


channels = [Channel(number, spec) for number, spec in enumerate(CHANNELS)]
y = 0.0
for number, channel in enumerate(channels):
    below = ROWS[number - 1] if number > 0 else None
    above = ROWS[number] if number < len(ROWS) else None
    channel.low = MARGIN[facing(below, "up")]
    channel.bottom = y
    channel.top = y + channel.low + channel.height + MARGIN[facing(above, "down")]
    y = channel.top
    if above is not None:
        above.y = y
        y += above.height
SELECTOR_TOP = channels[-1].top

# ---------------------------------------------------------------- devices

for row_number, row in enumerate(ROWS):
    below, above = channels[row_number], channels[row_number + 1]
    extent, kinds = [], []
    for piece in SLICES:
        x = piece.left + 0.30
        for entry in piece.template[row.name]:
            pins = device(entry, x, row, piece.resolve)
            for pin in pins:
                channel = above if pin.toward > 0 else below
                channel.pins.setdefault((pin.key, pin.scope), []).append(pin)
            if entry[1] != "space":
                extent += [x, x + size(entry)[0]]
                kinds.append((x, x + size(entry)[0], entry[1], size(entry)[1]))
            x += size(entry)[0] + GAP
    # Implants and thick oxide of neighbours closer than their spacing rules
    # are filled between them.
    kinds.sort()
    for first, second in zip(kinds, kinds[1:]):
        if first[2] == second[2] == "pmos" and second[0] - first[1] < 1.0:
            rect("pSD", first[1], row.y - 0.30, second[0], row.y + row.height + 0.30)
        if first[2] == second[2] == "nmosHV" and second[0] - first[1] < 2.0:
            height = min(first[3], second[3])
            low = row.y if row.sd == "down" else row.y + row.height - height
            rect("ThickGateOx", first[1], low - 0.52, second[0], low + height + 0.52)
    if row.well:
        rect("NWell", min(extent) - 0.31, row.y - 0.31, max(extent) + 0.31, row.y + row.height + 0.31)

# ---------------------------------------------------------------- columns
# (net, x, [(channel, key, scope)])

COLUMNS = []
for piece in SLICES:
    for name, offset, numbers in piece.columns:
        stops = []
        for number in numbers:
            number, alias = number if isinstance(number, tuple) else (number, name)
            net, key, scope = piece.resolve(alias)
            stops.append((channels[number], key, scope))
            channels[number].stops.setdefault((key, scope), []).append(piece.left + offset)
        COLUMNS.append((net, piece.left + offset, stops, [], TRACK))


# ============================================================================
# String
# ============================================================================
# Eighteen rppd segments in one row and one orientation: a dummy, the
# sixteen segments of the string from the foot up, and a dummy. Current
# flows upwards in every segment, so each top head returns on Metal2 down
# the gap to its right to the bottom head of the next segment, and the tap
# leaves downwards from the foot of that gap on Metal3 to its slice. Both
# heads of each dummy are on VSS, so LVS drops them.

SEGMENT = {"w": "2u", "l": "23.9u", "b": "0"}
SEGMENTS = 16
TIE_LOW = SELECTOR_TOP + 0.60
HEAD_LOW = TIE_LOW + 1.60
STRING_Y = HEAD_LOW + 0.28

gap_x = [piece.left + STRING_PITCH / 2 for piece in SLICES[1:-1]]
gap_x.insert(0, gap_x[0] - STRING_PITCH)
heads = []
for index in range(SEGMENTS + 2):
    x = SLICES[1].left - 1.0 + (index - 1) * STRING_PITCH
    cell = place(variant("rppd", SEGMENT), x, STRING_Y)
    ends = boxes(cell, "Metal1", x, STRING_Y)
    heads.append((min(ends, key=lambda box: box.bottom), max(ends, key=lambda box: box.bottom)))
HEAD_HIGH = heads[0][1].center().y
STRING_LEFT = heads[0][0].left - 1.20
STRING_RIGHT = heads[-1][0].right + 1.20

# top heads down their gaps
for segment in range(1, SEGMENTS + 1):
    high = heads[segment][1]
    via1(high.center().x, HEAD_HIGH)
    horizontal("Metal2", HEAD_HIGH, high.center().x - 0.145, gap_x[segment] + WIRE / 2, WIRE)
    vertical("Metal2", gap_x[segment], HEAD_LOW - WIRE / 2, HEAD_HIGH + WIRE / 2, WIRE)

# bottom heads to the foot of the gap on their left
for segment in range(1, SEGMENTS + 1):
    low = heads[segment][0]
    via1(low.center().x, HEAD_LOW)
    horizontal("Metal2", HEAD_LOW, gap_x[segment - 1] - WIRE / 2, low.center().x + 0.145, WIRE)

# dummies and ties
tie_rail(min(STRING_LEFT, EDGE), TIE_LOW, max(STRING_RIGHT, RIGHT))
TIE_HIGH = HEAD_HIGH + 1.20
tie_rail(STRING_LEFT, TIE_HIGH, STRING_RIGHT)
for x in (STRING_LEFT + 0.30, STRING_RIGHT - 0.30):
    vertical("Metal1", x, TIE_LOW + 0.05, TIE_HIGH + 0.35, 0.30)
for index in (0, SEGMENTS + 1):
    low, high = heads[index]
    vertical("Metal1", low.center().x, TIE_LOW + 0.2, low.top, 1.0)
    vertical("Metal1", high.center().x, high.bottom, TIE_HIGH + 0.2, 1.0)

# The tie under the string joins VSS in channel 3.
tie_x = gap_x[0] + 1.00
COLUMNS.append(("VSS", tie_x, [(channels[3], "VSS", "block")], [TIE_LOW + 0.20], TRACK))
channels[3].stops.setdefault(("VSS", "block"), []).append(tie_x)
stacked(tie_x, TIE_LOW + 0.20)

# taps down to their slices
for index, net in enumerate(TAPS):
    key = "BOT" if net == "BOT" else "IN"
    scope = "block" if net == "BOT" else SLICES[index].name
    stops = [(channels[1 if net == "BOT" else 4], key, scope)]
    if net == "VREF":
        stops.append((channels[4], "VREF", "block"))
    width = COLUMN_FEED if net == "BOT" else TRACK
    COLUMNS.append((net, gap_x[index], stops, [HEAD_LOW], width))
    for channel, name, where in stops:
        for offset in via_offsets(width):
            channel.stops.setdefault((name, where), []).append(gap_x[index] + offset)

# The string current enters at the top head of the last segment and leaves
# through the foot switch. Both ends get several vias and wide metal,
# because every ohm there moves the taps.
top_head, foot_head = heads[SEGMENTS][1], heads[1][0]
for offset in (-0.82, -0.41, 0.41, 0.82):
    via1(top_head.center().x + offset, HEAD_HIGH)
    via1(foot_head.center().x + offset, HEAD_LOW)
horizontal("Metal2", HEAD_HIGH, top_head.left, max(STRING_RIGHT, RIGHT) + 0.10, FEED)
horizontal("Metal2", HEAD_LOW, gap_x[0] - COLUMN_FEED / 2, foot_head.right, FEED)


# ============================================================================
# Ports
# ============================================================================
# Each port's track reaches the edge of the block on its side.

PORTS = [
    ("VDD", 1, "VDD", "block", "left"), ("PD", 2, "PD", "block", "left"),
    ("VSS", 1, "VSS", "block", "left"),
    ("TH_LO", 4, "OUT", "LO", "left"), ("TH_HI", 4, "OUT", "HI", "right"),
] + [(f"SEL_{group}{bit}", 2, f"S{bit}", group, side)
     for group, side in (("LO", "left"), ("HI", "right")) for bit in (2, 1, 0)]
BLOCK_LEFT = min(STRING_LEFT, EDGE) - 0.10
BLOCK_RIGHT = max(STRING_RIGHT, RIGHT) + 0.10
for net, number, key, scope, side in PORTS:
    channels[number].stops.setdefault((key, scope), []).append(BLOCK_LEFT if side == "left" else BLOCK_RIGHT)


# ============================================================================
# Wiring
# ============================================================================
# Pins reach their track on Metal1 and a Via1. Metal1 of two nets, the
# wires on one track and the columns are checked for clearance before the
# layout is written.

metal1 = [(net, x1, y1, x2, y2) for net, x1, y1, x2, y2 in GATE_PADS]
for channel in channels:
    on_track = {}
    for key, scope in set(channel.pins) | set(channel.stops):
        if key not in channel.index:
            raise LayoutError(f"channel {channel.number} has no track for {key}")
        pins = channel.pins.get((key, scope), [])
        xs = [pin.x for pin in pins] + channel.stops.get((key, scope), [])
        low, high = min(xs) - 0.145, max(xs) + 0.145
        if high - low < 0.75:
            middle = (low + high) / 2
            low, high = middle - 0.375, middle + 0.375
        low, high = max(low, BLOCK_LEFT), min(high, BLOCK_RIGHT)
        y = channel.y(key)
        horizontal("Metal2", y, low, high, channel.width(key))
        on_track.setdefault(channel.index[key], []).append((low, high, key, scope))
        last = None
        for pin in sorted(pins, key=lambda pin: pin.x):
            rect("Metal1", pin.x - LINE / 2, min(pin.y, y), pin.x + LINE / 2, max(pin.y, y))
            metal1.append((pin.net, pin.x - LINE / 2, min(pin.y, y), pin.x + LINE / 2, max(pin.y, y)))
            if last is not None and pin.x - last < 0.5:
                rect("Metal1", last - PAD_X / 2, y - PAD_Y / 2, pin.x + PAD_X / 2, y + PAD_Y / 2)
                continue
            via1(pin.x, y)
            metal1.append((pin.net, pin.x - PAD_X / 2, y - PAD_Y / 2, pin.x + PAD_X / 2, y + PAD_Y / 2))
            last = pin.x
    for track, wires in on_track.items():
        wires.sort()
        for first, second in zip(wires, wires[1:]):
            if second[0] < first[1] + 0.22:
                raise LayoutError(f"channel {channel.number}, track {track}: {first[2]} of {first[3]} "
                                  f"and {second[2]} of {second[3]} overlap at {second[0]:.2f}")

for number, (net, x1, y1, x2, y2) in enumerate(metal1):
    for other, u1, v1, u2, v2 in metal1[number + 1:]:
        if net != other and overlaps(x1, x2, u1, u2, 0.18) and overlaps(y1, y2, v1, v2, 0.18):
            raise LayoutError(f"Metal1 of {net} and {other} touch near ({x1:.2f}, {y1:.2f})")

drawn = []
for net, x, stops, ends, width in COLUMNS:
    ys = [channel.y(key) for channel, key, _ in stops] + ends
    for y in ys:
        for offset in via_offsets(width):
            via2(x + offset, y)
    low, high = min(ys) - 0.145, max(ys) + 0.145
    vertical("Metal3", x, low, high, width)
    for other, other_x, other_low, other_high, other_width in drawn:
        if other != net and abs(other_x - x) < (width + other_width) / 2 + 0.22 and \
                overlaps(low, high, other_low, other_high, 0.22):
            raise LayoutError(f"columns of {net} and {other} touch at {x:.2f}")
    drawn.append((net, x, low, high, width))

for net, number, key, scope, side in PORTS:
    label("Metal2", net, BLOCK_LEFT + 0.2 if side == "left" else BLOCK_RIGHT - 0.2, channels[number].y(key))
label("Metal2", "VREF", BLOCK_RIGHT - 0.2, HEAD_HIGH)

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
