# ----------------------------------------------------------------------------
# tw_core.py   layout of one comparator channel
# ----------------------------------------------------------------------------
# klayout -zz -r layout/tw_core.py, with KLAYOUT_PATH on the kit's klayout
# folder. Writes build/gds/tw_core.gds.

import os
import pya

OUTPUT = os.environ.get("TW_CORE_GDS", "build/gds/tw_core.gds")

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

GRID      = 0.005
CUT       = 0.16     # Cont
CUT_SPACE = 0.18
VIA       = 0.19     # Via1, Via2
PITCH     = 0.42     # Metal2 tracks
TRACK     = 0.20     # Metal2 and Metal3 width
LINE      = 0.16     # Metal1 width
PAD_X     = 0.29     # Metal1 under a Via1, end caps across the line
PAD_Y     = 0.21
GAP       = 0.50     # Activ to Activ inside a row

class LayoutError(Exception):
    pass


layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tw_core")
layers = {name: layout.layer(*number) for name, number in LAYER.items()}


def snap(value):
    return round(value / GRID) * GRID


def rect(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
    top.shapes(layers[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def cuts(x1, y1, x2, y2):
    """Cont array centred in a box, one column or row where it is narrow."""
    def places(low, high):
        count = max(1, int((high - low + CUT_SPACE) // (CUT + CUT_SPACE)))
        start = (low + high) / 2 - (count * CUT + (count - 1) * CUT_SPACE) / 2
        return [start + i * (CUT + CUT_SPACE) for i in range(count)]
    for x in places(x1, x2):
        for y in places(y1, y2):
            rect("Cont", x, y, x + CUT, y + CUT)


def via1(x, y):
    rect("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
    rect("Metal1", x - PAD_X / 2, y - PAD_Y / 2, x + PAD_X / 2, y + PAD_Y / 2)


def via2(x, y):
    rect("Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def label(layer, text, x, y):
    top.shapes(layers[layer + ".text"]).insert(pya.DText(text, pya.DTrans(x, y)))
    rect(layer + ".pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# ============================================================================
# Devices
# ============================================================================
# A device is placed with its Activ at (x, y). Its source and drain strips
# leave on one side (sd = "down" or "up") and its gates are joined by a poly
# bar with one contact on the other side.

library = pya.Library.library_by_name("SG13_dev", "sg13g2")
variants = {}


class Pin:
    def __init__(self, net, x, y, toward):
        self.net, self.x, self.y, self.toward = net, x, y, toward


class Device:
    def __init__(self, pcell, params, x, y):
        key = (pcell, tuple(sorted(params.items())))
        if key not in variants:
            variants[key] = layout.create_cell(pcell, "SG13_dev", params)
        cell = variants[key]
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))

        def boxes(name):
            region = pya.Region(cell.begin_shapes_rec(layers[name])).merged()
            found = [polygon.bbox().to_dtype(layout.dbu).moved(x, y) for polygon in region.each()]
            return sorted(found, key=lambda box: box.left)

        self.activ = boxes("Activ")[0]
        self.strips = [box for box in boxes("Metal1") if box.height() > 0.1 and box.width() < 0.2]
        self.fingers = [box for box in boxes("GatPoly") if box.top > self.activ.top]
        self.x, self.y = x, y

    def sd(self, nets, side):
        toward = -1 if side == "down" else 1
        edge = self.activ.bottom if side == "down" else self.activ.top
        return [Pin(net, strip.center().x, edge, toward)
                for net, strip in zip(nets.split(), self.strips) if net != "-"]

    def gate(self, net, side):
        """Poly bar over the finger ends and a contact at the centre."""
        centre = (self.activ.left + self.activ.right) / 2
        left = min(self.fingers[0].left, centre - 0.15)
        right = max(self.fingers[-1].right, centre + 0.15)
        if side == "up":
            base, sign = self.activ.top, 1
        else:
            base, sign = self.activ.bottom, -1
        rect("GatPoly", left, base + sign * 0.12, right, base + sign * 0.50)
        rect("Cont", centre - CUT / 2, base + sign * 0.26, centre + CUT / 2, base + sign * 0.42)
        rect("Metal1", centre - 0.13, base + sign * 0.21, centre + 0.13, base + sign * 0.47)
        return Pin(net, centre, base + sign * 0.47, sign)


def mos(kind, w, l, ng, x, y):
    return Device(kind, {"w": w, "l": l, "ng": str(ng)}, x, y)


# ============================================================================
# Channels
# ============================================================================
# Metal2 tracks run along a channel, one net a track, listed from the bottom.
# Pins reach their track on Metal1 and a Via1. A pin from above must land on
# a higher track than a pin from below that it would touch.

class Channel:
    def __init__(self, name, tracks):
        self.name = name
        self.track = {net: index for index, shared in enumerate(tracks.split()) for net in shared.split("/")}
        self.nets = list(self.track)
        self.pins = {net: [] for net in self.nets}
        self.columns = {net: [] for net in self.nets}
        self.height = len(tracks.split()) * PITCH

    def place(self, bottom):
        self.bottom = bottom
        self.top = bottom + self.height
        return self.top

    def y(self, net):
        return self.bottom + (self.track[net] + 0.5) * PITCH

    def add(self, pins):
        for pin in pins:
            if pin.net not in self.pins:
                raise LayoutError(f"{self.name}: no track for {pin.net}")
            self.pins[pin.net].append(pin)

    def span(self, net):
        xs = [pin.x for pin in self.pins[net]] + self.columns[net]
        if not xs:
            raise LayoutError(f"{self.name}: {net} has no pin")
        middle, half = (min(xs) + max(xs)) / 2, max((max(xs) - min(xs)) / 2 + 0.145, 0.38)
        return middle - half, middle + half

    def draw(self):
        for net in self.nets:
            y = self.y(net)
            left, right = self.span(net)
            for other in self.nets:
                if other != net and self.track[other] == self.track[net]:
                    if not (self.span(other)[0] > right + 0.21 or self.span(other)[1] < left - 0.21):
                        raise LayoutError(f"{self.name}: {net} and {other} overlap on one track")
            rect("Metal2", left, y - TRACK / 2, right, y + TRACK / 2)
            last = None
            for pin in sorted(self.pins[net], key=lambda pin: pin.x):
                rect("Metal1", pin.x - LINE / 2, pin.y, pin.x + LINE / 2, y)
                # Pins of one net closer than a via pitch share one via.
                if last is not None and pin.x - last < 0.5:
                    rect("Metal1", last - PAD_X / 2, y - PAD_Y / 2, pin.x + PAD_X / 2, y + PAD_Y / 2)
                    continue
                via1(pin.x, y)
                last = pin.x
        self.check()

    def check(self):
        everything = [pin for net in self.nets for pin in self.pins[net]]
        for upper in everything:
            for lower in everything:
                if upper.net == lower.net or abs(upper.x - lower.x) > 0.48:
                    continue
                if upper.toward < 0 < lower.toward and self.y(upper.net) <= self.y(lower.net):
                    raise LayoutError(f"{self.name}: {upper.net} at {upper.x:.2f} crosses {lower.net}")
                if upper.toward == lower.toward and abs(upper.x - lower.x) < 0.46:
                    raise LayoutError(f"{self.name}: {upper.net} and {lower.net} too close at {upper.x:.2f}")


def column(net, x, channels):
    """Metal3 line joining the tracks of one net in several channels."""
    ys = []
    for channel in [channel for channel in channels if net in channel.track]:
        channel.columns[net].append(x)
        ys.append(channel.y(net))
        via2(x, channel.y(net))
    rect("Metal3", x - TRACK / 2, min(ys) - 0.145, x + TRACK / 2, max(ys) + 0.145)


# ============================================================================
# Taps and rings
# ============================================================================

def tap(kind, x, y, height, net, side):
    """Well or substrate tie of one contact column, in a row of devices."""
    rect("Activ", x, y, x + 0.30, y + height)
    if kind == "ptap":
        rect("pSD", x - 0.10, y - 0.10, x + 0.40, y + height + 0.10)
    cuts(x + 0.07, y + 0.07, x + 0.23, y + height - 0.07)
    rect("Metal1", x + 0.07, y, x + 0.23, y + height)
    toward = -1 if side == "down" else 1
    return Pin(net, x + 0.15, y if side == "down" else y + height, toward)


def frame(x1, y1, x2, y2, width):
    """Activ ring, contacted on its two upright sides."""
    outer = pya.DBox(x1, y1, x2, y2)
    inner = outer.enlarged(-width, -width)
    region = pya.Region(outer.to_itype(layout.dbu)) - pya.Region(inner.to_itype(layout.dbu))
    top.shapes(layers["Activ"]).insert(region)
    sides = []
    for left in (x1, x2 - width):
        cuts(left + 0.07, y1 + width, left + width - 0.07, y2 - width)
        sides.append(left + width / 2)
    return sides


def upright(x, y1, y2):
    rect("Metal1", x - 0.13, y1, x + 0.13, y2)


def row(entries, x, y, sd):
    """Devices and ties left to right, Activ bottoms at y. The strips of a
    device in FLIPPED leave on the gate side of the row and its gate on
    the other, and its pins join the other channel."""
    gate_side = "up" if sd == "down" else "down"
    sd_pins, gate_pins, devices = [], [], {}
    for name, kind, w, l, ng, nets, gate in entries:
        if name in FLIPPED:
            device = mos(kind, w, l, ng, x, y)
            gate_pins += device.sd(nets, gate_side)
            sd_pins.append(device.gate(gate, sd))
            devices[name] = device
            x = device.activ.right + GAP
            continue
        if kind == "space":
            x += float(w)
            continue
        if kind in ("ntap", "ptap"):
            sd_pins.append(tap(kind, x, y, float(w), nets, sd))
            x += 0.30 + float(l)
            continue
        device = mos(kind, w, l, ng, x, y)
        sd_pins += device.sd(nets, sd)
        gate_pins.append(device.gate(gate, gate_side))
        devices[name] = device
        x = device.activ.right + GAP
    return devices, sd_pins, gate_pins, x - GAP


# ============================================================================
# Rows
# ============================================================================
# Row A holds the tails and the matched PMOS groups, row N every NMOS
# device, row C the small PMOS of the latch and the set-reset stage. Strips
# list the nets of the source and drain strips from the left.

DUMMY = "VDD VDD"

# Stage 2 sends its outputs up into channel 0, which carries no clocked
# net, so that nothing switching lies beside the latch inputs.
FLIPPED = {"DM1", "XM3A", "XM4A", "XM4B", "XM3B", "DM2"}

ROW_A = [
    # name      kind    w       l       ng  strips                                  gate
    ("T1",     "ntap", "2.0",  "0.8",  0,  "VDD",                                  None),
    ("XT1",    "pmos", "16u",  "1u",   8,  "VDD CS1 VDD CS1 VDD CS1 VDD CS1 VDD",  "IBN"),
    ("XBIAS",  "pmos", "2u",   "1u",   1,  "VDD IBN",                              "IBN"),
    ("XCAP",   "pmos", "3u",   "3u",   1,  "VDD VDD",                              "IBN"),
    ("XT2",    "pmos", "16u",  "1u",   8,  "VDD CS2 VDD CS2 VDD CS2 VDD CS2 VDD",  "IBN"),
    ("S1",     "space", "0.3", "",     0,  "",                                     None),
    ("T2",     "ntap", "2.0",  "0.8",  0,  "VDD",                                  None),
    ("DM1",    "pmos", "6u",   "1u",   1,  DUMMY,                                  "VDD"),
    ("XM3A",   "pmos", "6u",   "1u",   1,  "AMPN CS2",                             "D2"),
    ("XM4A",   "pmos", "6u",   "1u",   1,  "CS2 AMPP",                             "D1"),
    ("XM4B",   "pmos", "6u",   "1u",   1,  "AMPP CS2",                             "D1"),
    ("XM3B",   "pmos", "6u",   "1u",   1,  "CS2 AMPN",                             "D2"),
    ("DM2",    "pmos", "6u",   "1u",   1,  DUMMY,                                  "VDD"),
    ("S2",     "space", "0.3", "",     0,  "",                                     None),
    ("T3",     "ntap", "2.0",  "0.8",  0,  "VDD",                                  None),
    ("DI1",    "pmos", "4u",   "0.4u", 1,  DUMMY,                                  "VDD"),
    ("XINPA",  "pmos", "8u",   "0.4u", 2,  "TAIL FN TAIL",                         "AMPP"),
    ("XINNA",  "pmos", "8u",   "0.4u", 2,  "TAIL FP TAIL",                         "AMPN"),
    ("XINNB",  "pmos", "8u",   "0.4u", 2,  "TAIL FP TAIL",                         "AMPN"),
    ("XINPB",  "pmos", "8u",   "0.4u", 2,  "TAIL FN TAIL",                         "AMPP"),
    ("DI2",    "pmos", "4u",   "0.4u", 1,  DUMMY,                                  "VDD"),
    ("S3",     "space", "0.3", "",     0,  "",                                     None),
    ("T4",     "ntap", "2.0",  "0.8",  0,  "VDD",                                  None),
]

ROW_N = [
    # name      kind    w       l       ng  strips                                  gate
    ("P1",     "ptap", "1.0",  "0.6",  0,  "VSS",                                  None),
    ("XCKIN",  "nmos", "0.5u", "0.13u", 1, "CLKN VSS",                             "CLK"),
    ("XEVN1",  "nmos", "0.5u", "0.13u", 1, "EVAL VSS",                             "CLKN"),
    ("XEVN2",  "nmos", "0.5u", "0.13u", 1, "VSS EVAL",                             "PD"),
    ("XCKBN",  "nmos", "2u",   "0.13u", 2, "VSS CLKB VSS",                         "EVAL"),
    ("P2",     "ptap", "1.0",  "0.6",  0,  "VSS",                                  None),
    ("DN1",    "nmos", "2u",   "0.5u", 1,  "VSS VSS",                              "VSS"),
    ("XCNP",   "nmos", "2u",   "0.5u", 1,  "SET VSS",                              "RESET"),
    ("XCNN",   "nmos", "2u",   "0.5u", 1,  "VSS RESET",                            "SET"),
    ("DN2",    "nmos", "2u",   "0.5u", 1,  "VSS VSS",                              "VSS"),
    ("XRSFP",  "nmos", "0.5u", "0.13u", 1, "FP VSS",                               "CLKB"),
    ("XRSOP",  "nmos", "0.3u", "0.13u", 1, "SET VSS",                              "CLKB"),
    ("XRSON",  "nmos", "0.3u", "0.13u", 1, "VSS RESET",                            "CLKB"),
    ("XRSFN",  "nmos", "0.5u", "0.13u", 1, "VSS FN",                               "CLKB"),
    ("P3",     "ptap", "1.0",  "0.6",  0,  "VSS",                                  None),
    ("XPDINN", "nmos", "0.3u", "0.13u", 1, "PDB VSS",                              "PD"),
    ("XC1",    "nmos", "2u",   "0.5u", 1,  "D1 VSS",                               "D1"),
    ("XEQ1",   "nmos", "1u",   "0.13u", 1, "D1 D2",                                "EQ"),
    ("XC2",    "nmos", "2u",   "0.5u", 1,  "VSS D2",                               "D2"),
    ("XEQ2",   "nmos", "1u",   "0.13u", 1, "AMPP AMPN",                            "EQ"),
    ("P4",     "ptap", "1.0",  "0.6",  0,  "VSS",                                  None),
    ("XSNN",   "nmos", "1u",   "0.13u", 1, "SN VSS",                               "SET"),
    ("XSPN",   "nmos", "0.3u", "0.13u", 1, "SP VSS",                               "SN"),
    ("XRPN",   "nmos", "0.3u", "0.13u", 1, "VSS RP",                               "RN"),
    ("XRNN",   "nmos", "1u",   "0.13u", 1, "VSS RN",                               "RESET"),
    ("XSAN1",  "nmos", "0.3u", "0.13u", 1, "SAME SAN1",                            "SN"),
    ("XSAN2",  "nmos", "0.3u", "0.13u", 1, "SAN1 VSS",                             "RP"),
    ("XSAN4",  "nmos", "0.3u", "0.13u", 1, "VSS SAN2",                             "RN"),
    ("XSAN3",  "nmos", "0.3u", "0.13u", 1, "SAN2 SAME",                            "SP"),
    ("XEQN2",  "nmos", "0.3u", "0.13u", 1, "EQ VSS",                               "SAME"),
    ("XEQN1",  "nmos", "0.3u", "0.13u", 1, "VSS EQ",                               "CLKB"),
    ("XPDNN",  "nmos", "0.3u", "0.13u", 1, "PDN VSS",                              "PD"),
    ("XQIN1",  "nmos", "1u",   "0.13u", 1, "VSS QIM",                              "SN"),
    ("XQIN2",  "nmos", "1u",   "0.13u", 1, "QIM QI",                               "QB"),
    ("XQBN1",  "nmos", "2u",   "0.13u", 2, "VSS QBM1 VSS",                         "RN"),
    ("XQBN2",  "nmos", "2u",   "0.13u", 2, "QBM1 QBM2 QBM1",                       "PDN"),
    ("XQBN3",  "nmos", "2u",   "0.13u", 2, "QBM2 QB QBM2",                         "QI"),
    ("XOUTN",  "nmos", "1.5u", "0.13u", 1, "OUT VSS",                              "QB"),
    ("P5",     "ptap", "1.0",  "0.6",  0,  "VSS",                                  None),
]

ROW_C = [
    # name      kind    w       l       ng  strips                                  gate
    ("T5",     "ntap", "1.0",  "0.8",  0,  "VDD",                                  None),
    ("XPDINP", "pmos", "0.6u", "0.13u", 1, "PDB VDD",                              "PD"),
    ("XPDOFF", "pmos", "1u",   "0.13u", 1, "VDD IBN",                              "PDB"),
    ("XTAIL",  "pmos", "4u",   "0.13u", 2, "VDD TAIL VDD",                         "CLKB"),
    ("DP1",    "pmos", "3u",   "0.3u", 1,  DUMMY,                                  "VDD"),
    ("XCPP",   "pmos", "3u",   "0.3u", 1,  "SET FP",                               "RESET"),
    ("XCPN",   "pmos", "3u",   "0.3u", 1,  "FN RESET",                             "SET"),
    ("DP2",    "pmos", "3u",   "0.3u", 1,  DUMMY,                                  "VDD"),
    ("XCKIP",  "pmos", "0.5u", "0.13u", 1, "CLKN VDD",                             "CLK"),
    ("XEVP1",  "pmos", "2u",   "0.13u", 2, "VDD EVMID VDD",                        "PD"),
    ("XEVP2",  "pmos", "2u",   "0.13u", 2, "EVAL EVMID EVAL",                      "CLKN"),
    ("XCKBP",  "pmos", "2u",   "0.13u", 2, "VDD CLKB VDD",                         "EVAL"),
    ("S4",     "space", "0.3", "",     0,  "",                                     None),
    ("T6",     "ntap", "1.0",  "0.8",  0,  "VDD",                                  None),
    ("XSNP",   "pmos", "0.5u", "0.13u", 1, "SN VDD",                               "SET"),
    ("XSPP",   "pmos", "0.5u", "0.13u", 1, "VDD SP",                               "SN"),
    ("XRPP",   "pmos", "0.5u", "0.13u", 1, "RP VDD",                               "RN"),
    ("XRNP",   "pmos", "0.5u", "0.13u", 1, "VDD RN",                               "RESET"),
    ("XSAP1",  "pmos", "0.6u", "0.13u", 1, "VDD SAMEM",                            "SN"),
    ("XSAP3",  "pmos", "0.6u", "0.13u", 1, "SAMEM SAME",                           "SP"),
    ("XSAP4",  "pmos", "0.6u", "0.13u", 1, "SAME SAMEM",                           "RN"),
    ("XSAP2",  "pmos", "0.6u", "0.13u", 1, "SAMEM VDD",                            "RP"),
    ("XEQP2",  "pmos", "0.6u", "0.13u", 1, "EQ EQM",                               "SAME"),
    ("XEQP1",  "pmos", "0.6u", "0.13u", 1, "EQM VDD",                              "CLKB"),
    ("XPDNP",  "pmos", "0.3u", "0.13u", 1, "VDD PDN",                              "PD"),
    ("XQIP1",  "pmos", "2u",   "0.13u", 2, "VDD QI VDD",                           "SN"),
    ("XQIP2",  "pmos", "0.5u", "0.13u", 1, "QI VDD",                               "QB"),
    ("XQBP1",  "pmos", "2u",   "0.13u", 2, "VDD QB VDD",                           "RN"),
    ("XQBP2",  "pmos", "0.5u", "0.13u", 1, "QB VDD",                               "QI"),
    ("XQBP3",  "pmos", "0.5u", "0.13u", 1, "VDD QB",                               "PDN"),
    ("XOUTP",  "pmos", "3u",   "0.13u", 2, "VDD OUT VDD",                          "QB"),
    ("S5",     "space", "0.3", "",     0,  "",                                     None),
    ("T7",     "ntap", "1.0",  "0.8",  0,  "VDD",                                  None),
]


def place_row(entries, x, y, sd):
    devices, sd_pins, gate_pins, right = row(entries, x, y, sd)
    activ = [device.activ for device in devices.values()]
    height = max(box.top for box in activ) - y
    if entries[1][1] == "pmos":
        implant = pya.Region()
        for box in activ:
            implant.insert(box.enlarged(0.18, 0.30).to_itype(layout.dbu))
        grow = int(0.25 / layout.dbu)
        top.shapes(layers["pSD"]).insert(implant.sized(grow).sized(-grow))
        rect("NWell", x - 0.31, y - 0.31, right + 0.31, y + height + 0.31)
    return devices, sd_pins, gate_pins, right, height


# ============================================================================
# Input quad
# ============================================================================
# Four thick-oxide units in wells of their own, XM1A XM2A XM2B XM1B. Each
# well is tied by an n+ ring, and a p+ ladder with a rung between wells
# surrounds them. Sources and drains leave downwards over the uncontacted
# bottom bars of the rings, gates and well ties upwards.

UNIT_NETS = [
    # name     well   strips
    ("XM1A",  "INP", "CS1 D1 CS1 D1 CS1 D1"),
    ("XM2A",  "INN", "CS1 D2 CS1 D2 CS1 D2"),
    ("XM2B",  "INN", "D2 CS1 D2 CS1 D2 CS1"),
    ("XM1B",  "INP", "D1 CS1 D1 CS1 D1 CS1"),
]

RING_BELOW = 0.60    # Activ of a unit to its n+ ring, bottom and sides
RING_ABOVE = 0.80    # room for the gate bar
RING       = 0.36
WELL       = 0.62    # n+ ring to its well edge, NW.e1 inside ThickGateOx
LADDER_GAP = 0.64    # well to p+ ladder, over NW.f1 inside ThickGateOx
RUNG       = 0.56


def quad(x, y):
    """Returns the pins of the sources and drains, and those of the ties."""
    down, up, wells = [], [], []
    for name, well, strips in UNIT_NETS:
        unit = mos("pmosHV", "50u", "0.5u", 5, x, y)
        down += unit.sd(strips, "down")
        up.append(unit.gate("VSS", "up"))
        activ = unit.activ
        outer = pya.DBox(activ.left - RING_BELOW - RING, activ.bottom - RING_BELOW - RING,
                         activ.right + RING_BELOW + RING, activ.top + RING_ABOVE + RING)
        for side in frame(outer.left, outer.bottom, outer.right, outer.top, RING):
            upright(side, outer.bottom + RING, outer.top + LADDER_GAP + WELL + RUNG)
            up.append(Pin(well, side, outer.top + LADDER_GAP + WELL + RUNG, 1))
        nwell = outer.enlarged(WELL, WELL)
        rect("NWell", nwell.left, nwell.bottom, nwell.right, nwell.top)
        wells.append(nwell)
        x = nwell.right + LADDER_GAP + RUNG + LADDER_GAP + (activ.left - nwell.left)

    inner = pya.DBox(wells[0].left, wells[0].bottom, wells[-1].right, wells[-1].top).enlarged(LADDER_GAP, LADDER_GAP)
    outer = inner.enlarged(RUNG, RUNG)
    ladder = pya.Region(outer.to_itype(layout.dbu)) - pya.Region(inner.to_itype(layout.dbu))
    uprights = [outer.left + RUNG / 2, outer.right - RUNG / 2]
    for left, right in zip(wells, wells[1:]):
        rung = pya.DBox(left.right + LADDER_GAP, inner.bottom, right.left - LADDER_GAP, inner.top)
        ladder.insert(rung.to_itype(layout.dbu))
        uprights.append(rung.center().x)
    top.shapes(layers["Activ"]).insert(ladder.merged())
    top.shapes(layers["pSD"]).insert(ladder.merged().sized(int(0.1 / layout.dbu)))
    for centre in uprights:
        cuts(centre - 0.08, inner.bottom, centre + 0.08, inner.top)
        upright(centre, inner.bottom + 0.05, outer.top)
        up.append(Pin("VSS", centre, outer.top, 1))
    oxide = outer.enlarged(0.30, 0.30)
    rect("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
    return down, up, oxide


# ============================================================================
# Loads
# ============================================================================
# rppd in segments of the PCell's own serial string. An even count puts
# both ends at the bottom.

def load(x, y, w, length, segments, spacing, nets):
    params = {"w": w, "l": length, "b": "0", "NumberOfSegments": segments,
              "SegmentConnection": "Serial", "SegmentSpacing": spacing}
    key = ("rppd", tuple(sorted(params.items())))
    if key not in variants:
        variants[key] = layout.create_cell("rppd", "SG13_dev", params)
    cell = variants[key]
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
    heads = pya.Region(cell.begin_shapes_rec(layers["Metal1"])).merged()
    heads = sorted((polygon.bbox().to_dtype(layout.dbu).moved(x, y) for polygon in heads.each()),
                   key=lambda box: (box.bottom, box.left))
    bottom = [box for box in heads if box.top < y]
    ends = [bottom[0], bottom[-1]]
    return [Pin(net, end.center().x, end.bottom, -1) for net, end in zip(nets.split(), ends)], \
        cell.dbbox().moved(x, y)


# ============================================================================
# Floor plan
# ============================================================================
# From the bottom: gate channel of row C, row C, channel 2, row N,
# channel 1, row A, channel 0, input quad and loads, top channel.

# Tracks from the bottom; nets that share a track are joined by a slash.
CH3 = Channel("ch3", "PD/QB PDB/CLKB/QI/PDN VDD/SP/SAME RESET/RP SET/SN CLKN/RN "
                     "CLK/EVAL")
CH2 = Channel("ch2", "VDD PDB/TAIL CLK/EVMID/SAMEM/EQM/PDN IBN/RN CLKN/D2/QI "
                     "EVAL/RP/QB SET/OUT PD FP VSS/D1 FN RESET CLKB SP SAME EQ SN")
CH1 = Channel("ch1", "VSS CLKN/RESET/AMPP/SN/RP/RN/SAN1/SAN2/QI/QBM1/OUT "
                     "EVAL/D1/PDN/QB PDB/D2/QIM/QBM2 CLKB/FN CS1/FP SET/CS2/TAIL "
                     "IBN/AMPN/EQ SP/SAME VDD")
CH0 = Channel("ch0", "IBN/AMPP D2 VDD AMPN VSS CS2 CS1 D1")
CHT = Channel("top", "VSS INP INN")
CHANNELS = [CH3, CH2, CH1, CH0, CHT]

# Metal3 columns between the channels of one net
COLUMNS = {
    "VDD":    25.07,   "VSS":    21.77,   "PDB":     3.56,   "CLKB":   17.17,
    "RESET":  12.64,   "SET":    11.60,   "CLKN":   11.06,   "EVAL":   15.44,
    "SN":     31.02,   "RN":     33.94,   "SP":     30.16,   "RP":     31.98,
    "SAME":   34.74,   "QB":     43.02,   "QI":     40.15,   "PDN":    41.90,
    "IBN":    14.57,   "D1":     32.52,   "D2":     26.45,   "PD":     20.91,
    "CLK":    13.16,   "TAIL":   53.42,   "FP":     52.64,   "FN":     50.28,
    "EQ":     29.66,   "OUT":    51.99,   "AMPP":   26.94,   "AMPN":   27.45,
    "CS1":    14.03,   "CS2":    37.00,
}

# Port labels on Metal2, each on its own track near this x
PORTS = {
    "VDD": (CH1, 2.0),  "VSS": (CH1, 2.0),  "INP": (CHT, 4.0),  "INN": (CHT, 4.0),
    "IBN": (CH0, 12.0), "CLK": (CH3, 8.0),  "PD":  (CH2, 8.0),  "OUT": (CH1, 55.0),
}

LEFT = 0.0

CH3.place(0.0)
row_c, c_sd, c_gates, c_right, c_height = place_row(ROW_C, LEFT + 0.4, CH3.top + 0.65, "up")
CH2.place(CH3.top + 0.65 + c_height + 0.30)
row_n, n_sd, n_gates, n_right, n_height = place_row(ROW_N, LEFT + 0.4, CH2.top + 0.65, "up")
CH1.place(CH2.top + 0.65 + n_height + 0.30)
row_a, a_sd, a_gates, a_right, a_height = place_row(ROW_A, LEFT + 0.4, CH1.top + 0.30, "down")
CH0.place(CH1.top + 0.30 + a_height + 0.65)

BAND = CH0.top + 2.77
quad_down, quad_up, oxide = quad(LEFT + 2.77, BAND)
r12_pins, r12_box = load(oxide.right + 0.8, CH0.top + 0.9, "1u", "15u", 4, "2u", "D1 VSS")
r12b_pins, r12b_box = load(r12_box.right + 0.8, CH0.top + 0.9, "1u", "15u", 4, "2u", "D2 VSS")
r34_pins, r34_box = load(r12b_box.right + 0.8, CH0.top + 0.9, "0.5u", "12.5u", 6, "1.5u", "AMPN VSS")
r34b_pins, r34b_box = load(r34_box.right + 0.8, CH0.top + 0.9, "0.5u", "12.5u", 6, "1.5u", "AMPP VSS")
CHT.place(max(oxide.top, r12_box.top) + 0.3)

CH3.add(c_gates)
CH2.add(c_sd + n_gates)
CH1.add(n_sd + a_sd)
CH0.add(a_gates + quad_down + r12_pins + r12b_pins + r34_pins + r34b_pins)
CHT.add(quad_up)

for net, x in COLUMNS.items():
    column(net, x, CHANNELS)
for channel in CHANNELS:
    channel.draw()


# ============================================================================
# Ports
# ============================================================================

for net, (channel, x) in PORTS.items():
    left, right = channel.span(net)
    label("Metal2", net, min(max(x, left + 0.2), right - 0.2), channel.y(net))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)
