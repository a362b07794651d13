# ----------------------------------------------------------------------------
# tw_core.py   layout of one comparator channel
# ----------------------------------------------------------------------------
# make gds runs it in KLayout on the kit's klayout folder, with a temporary
# folder of its own. Writes build/gds/tw_core.gds and the input-well record.

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from drawing import CUT, PAD_X, PAD_Y, Drawing, LayoutError, snap

OUTPUT = os.environ.get("TW_CORE_GDS", "build/gds/tw_core.gds")
WELLS  = os.path.splitext(OUTPUT)[0] + "_wells.txt"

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

PITCH     = 0.42     # Metal2 tracks
TRACK     = 0.20     # Metal2 and Metal3 width
LINE      = 0.16     # Metal1 width
GAP       = 0.50     # Activ to Activ inside a row
REACH     = 0.41     # Metal1 or Metal3 lines of two nets closer than this touch
END_GAP   = 0.50     # end to end of two wires on one track
SHIELD    = 0.60     # a shield track beyond the ends of what it guards

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tw_core")
layers = {name: layout.layer(*number) for name, number in LAYER.items()}

draw = Drawing(layout, top, layers)
rect, cuts, via1, via2, label = draw.rect, draw.cuts, draw.via1, draw.via2, draw.label
variant, place, boxes = draw.variant, draw.place, draw.boxes


def base(key):
    """Net of a wire key: VSS' and VSS'' are further tracks of VSS."""
    return key.rstrip("'")


# ============================================================================
# Devices
# ============================================================================
# A device is placed with its Activ at (x, y). Its source and drain strips
# leave on one side (sd = "down" or "up") and its gates are joined by a poly
# bar with one contact on the other side.

class Pin:
    def __init__(self, net, x, y, toward, key=None):
        self.net, self.x, self.y, self.toward = net, x, y, toward
        self.key = key


class Device:
    def __init__(self, pcell, params, x, y):
        cell = place(variant(pcell, params), x, y)
        self.activ = boxes(cell, "Activ", x, y)[0]
        self.strips = [box for box in boxes(cell, "Metal1", x, y) if box.height() > 0.1 and box.width() < 0.2]
        self.fingers = [box for box in boxes(cell, "GatPoly", x, y) if box.top > self.activ.top]
        self.nets = []
        self.x, self.y = x, y

    def sd(self, nets, side):
        toward = -1 if side == "down" else 1
        edge = self.activ.bottom if side == "down" else self.activ.top
        self.nets = nets.split()
        return [Pin(net, strip.center().x, edge, toward)
                for net, strip in zip(self.nets, self.strips) if net != "-"]

    def gate(self, net, side):
        """Poly bar over the finger ends and a contact at the centre."""
        centre = (self.activ.left + self.activ.right) / 2
        left = min(self.fingers[0].left, centre - 0.15)
        right = max(self.fingers[-1].right, centre + 0.15)
        if side == "up":
            base_y, sign = self.activ.top, 1
        else:
            base_y, sign = self.activ.bottom, -1
        rect("GatPoly", left, base_y + sign * 0.12, right, base_y + sign * 0.50)
        rect("Cont", centre - CUT / 2, base_y + sign * 0.26, centre + CUT / 2, base_y + sign * 0.42)
        rect("Metal1", centre - 0.13, base_y + sign * 0.21, centre + 0.13, base_y + sign * 0.47)
        return Pin(net, centre, base_y + sign * 0.47, sign)

    def tie(self, net, side):
        """Gate contact joined on Metal1 to the strip of net, as a diode."""
        pin = self.gate(net, side)
        strip = min((strip for name, strip in zip(self.nets, self.strips) if name == net),
                    key=lambda strip: abs(strip.center().x - pin.x))
        edge = self.activ.bottom if side == "down" else self.activ.top
        near = pin.y - pin.toward * 0.26
        rect("Metal1", min(pin.x - 0.13, strip.left), min(pin.y, near),
             max(pin.x + 0.13, strip.right), max(pin.y, near))
        rect("Metal1", strip.left, min(pin.y, edge) - 0.05, strip.right, max(pin.y, edge) + 0.05)


def mos(kind, w, l, ng, x, y):
    return Device(kind, {"w": w, "l": l, "ng": str(ng)}, x, y)


def width(kind, w, l, ng):
    if kind == "space":
        return float(w)
    if kind in ("ntap", "ptap"):
        return 0.30
    return boxes(variant(kind, {"w": w, "l": l, "ng": str(ng)}), "Activ")[0].width()


# ============================================================================
# Channels
# ============================================================================
# Metal2 tracks run along a channel, listed from the bottom. A track holds
# one wire or several that share it by x ("A/B"), and "*" leaves it open to
# the nets that no track names, which are then placed by the channel. A net
# may own more than one track (VSS, VSS', VSS''): pins from above land on its
# highest, pins from below on its lowest. A wire written VSS'(D1+D2) is a
# shield that reaches past both ends of D1 and D2. A shield with no pin is
# joined on Metal1 at its ends to the nearest wire of its net. A blank
# written -(A+B) keeps its track empty beside A and B and open elsewhere.
# Pins reach their wire on Metal1 and a Via1.

def overlaps(low1, high1, low2, high2, margin):
    return low1 < high2 + margin and low2 < high1 + margin


class Channel:
    def __init__(self, name, tracks, pairs=()):
        self.name = name
        self.count = len(tracks.split())
        self.index, self.guards, self.open = {}, {}, []
        for index, slot in enumerate(tracks.split()):
            for entry in slot.split("/"):
                if entry == "*":
                    self.open.append(index)
                    continue
                key, _, guarded = entry.partition("(")
                if key == "-":
                    key = f"-{index}"
                self.index[key] = index
                if guarded:
                    self.guards[key] = guarded.rstrip(")").split("+")
        self.pairs = list(pairs)
        self.pins, self.stops, self.links, self.spans = {}, {}, [], {}
        self.height = self.count * PITCH

    def place(self, bottom):
        self.bottom = bottom
        self.top = bottom + self.height
        return self.top

    def y(self, key):
        return self.bottom + (self.index[key] + 0.5) * PITCH

    def keys_of(self, net):
        return sorted((key for key in self.index if base(key) == net), key=lambda key: self.index[key])

    def wires(self):
        return [key for key in self.index if not key.startswith("-")]

    def landing(self, pin):
        if pin.key:
            return pin.key
        if pin.net not in self.index:
            return pin.net
        keys = self.keys_of(pin.net)
        return keys[-1] if pin.toward < 0 else keys[0]

    def add(self, pins):
        for pin in pins:
            self.pins.setdefault(self.landing(pin), []).append(pin)

    def stop(self, key, x):
        self.stops.setdefault(key, []).append(x)

    def known(self, key):
        return key in self.index or key in self.pins or key in self.stops

    # ---------------------------------------------------------------- spans

    def raw(self, key):
        xs = [pin.x for pin in self.pins.get(key, [])] + self.stops.get(key, [])
        if not xs:
            return None
        middle, half = (min(xs) + max(xs)) / 2, max((max(xs) - min(xs)) / 2 + 0.145, 0.38)
        return middle - half, middle + half

    def measure(self):
        spans = {key: self.raw(key) for key in set(self.index) | set(self.pins) | set(self.stops)}
        for first, second in self.pairs:
            both = [span for span in (spans[first], spans[second]) if span]
            if not both:
                raise LayoutError(f"{self.name}: pair {first}/{second} has no pin")
            union = (min(span[0] for span in both), max(span[1] for span in both))
            spans[first] = spans[second] = union
        for key, guarded in self.guards.items():
            covered = [spans[net] for net in guarded if spans.get(net)]
            if not covered:
                raise LayoutError(f"{self.name}: shield {key} guards nothing")
            low = min(span[0] for span in covered) - SHIELD
            high = max(span[1] for span in covered) + SHIELD
            if spans[key]:
                low, high = min(low, spans[key][0]), max(high, spans[key][1])
            spans[key] = (low, high)
        for key, span in spans.items():
            if span is None:
                raise LayoutError(f"{self.name}: {key} has neither pin nor column")
        self.spans = spans

    # ---------------------------------------------------------------- placing

    def lines(self, key, y):
        """Metal1 lines of the pins of one wire as (net, x, low, high)."""
        found = []
        for pin in self.pins.get(key, []):
            if pin.toward < 0:
                found.append((base(key), pin.x, y - PAD_Y / 2, pin.y))
            else:
                found.append((base(key), pin.x, pin.y, y + PAD_Y / 2))
        return found

    def fits(self, key, index, placed):
        low, high = self.spans[key]
        for other, other_index in placed.items():
            if other_index == index:
                other_low, other_high = self.spans[other]
                if overlaps(low, high, other_low, other_high, END_GAP):
                    return False
        mine = self.lines(key, self.bottom + (index + 0.5) * PITCH)
        for other, other_index in placed.items():
            if base(other) == base(key):
                continue
            for net, x, low, high in self.lines(other, self.bottom + (other_index + 0.5) * PITCH):
                for _, my_x, my_low, my_high in mine:
                    if abs(x - my_x) < REACH and overlaps(low, high, my_low, my_high, 0.18):
                        return False
        return True

    def route(self):
        """Places the nets that no track names on the open tracks, from the
        bottom up, each net above every net that a pin of it from above
        would otherwise cross."""
        self.measure()
        free = sorted((key for key in self.spans if key not in self.index),
                      key=lambda key: (self.spans[key][0], -self.spans[key][1]))
        pins = [(key, pin) for key, group in self.pins.items() for pin in group]
        lower = {key: set() for key in free}
        for key, pin in pins:
            for other, other_pin in pins:
                if key in lower and other in lower and base(other) != base(key) and \
                        pin.toward < 0 < other_pin.toward and abs(pin.x - other_pin.x) < REACH:
                    lower[key].add(other)
        placed = dict(self.index)
        for index in sorted(self.open):
            for key in free:
                if key in placed or any(other not in placed or placed[other] >= index for other in lower[key]):
                    continue
                if self.fits(key, index, placed):
                    placed[key] = index
        left = [key for key in free if key not in placed]
        if left:
            key = left[0]
            low, high = self.spans[key]
            busy = ", ".join(f"{other}@{index}" for other, index in sorted(placed.items(), key=lambda item: item[1])
                             if overlaps(low, high, *self.spans[other], END_GAP))
            raise LayoutError(f"{self.name}: no open track for {', '.join(left)}; {key} at {low:.2f}..{high:.2f} "
                              f"must lie above {', '.join(sorted(lower[key]))} ({busy})")
        self.index = placed
        self.join_shields()

    def join_shields(self):
        anchored = {key for key in self.index if self.pins.get(key) or self.stops.get(key)}
        loose = [key for key in self.wires() if key not in anchored]
        while loose:
            def distance(key):
                return min([abs(self.index[other] - self.index[key])
                            for other in self.keys_of(base(key)) if other in anchored] or [99])
            key = min(loose, key=distance)
            if distance(key) == 99:
                raise LayoutError(f"{self.name}: shield {key} has no wire of its net to join")
            nearest = min((other for other in self.keys_of(base(key)) if other in anchored),
                          key=lambda other: abs(self.index[other] - self.index[key]))
            left, right = self.spans[key]
            for x, outward in ((left + 0.2, -0.05), (right - 0.2, 0.05)):
                x = self.clear_of_pins(base(key), x, outward, key, nearest)
                self.links.append((base(key), x, key, nearest))
                self.stop(nearest, x)
                self.stop(key, x)
            anchored.add(key)
            loose.remove(key)
        self.measure()
        for track in range(self.count):
            wires = sorted((self.spans[key], key) for key in self.index if self.index[key] == track)
            for (first, first_key), (second, second_key) in zip(wires, wires[1:]):
                if second[0] < first[1] + 0.21:
                    raise LayoutError(f"{self.name}: {first_key} and {second_key} overlap on track {track}")

    def clear_of_pins(self, net, x, outward, key, nearest):
        """First x from the end of a shield, going outward, where its joining
        line touches no pin of another net."""
        low, high = sorted((self.y(key), self.y(nearest)))
        low, high = low - PAD_Y / 2, high + PAD_Y / 2
        lines = [line for other in self.wires() for line in self.lines(other, self.y(other)) if line[0] != net]
        for step in range(60):
            if all(abs(x - other_x) >= REACH or not overlaps(low, high, other_low, other_high, 0.18)
                   for _, other_x, other_low, other_high in lines):
                return x
            x += outward
        raise LayoutError(f"{self.name}: no room to join shield {key} to {nearest}")

    # ---------------------------------------------------------------- drawing

    def draw(self):
        verticals, vias = [], {key: [] for key in self.wires()}
        for key in self.wires():
            y = self.y(key)
            left, right = self.spans[key]
            rect("Metal2", left, y - TRACK / 2, right, y + TRACK / 2)
            for pin in self.pins.get(key, []):
                rect("Metal1", pin.x - LINE / 2, pin.y, pin.x + LINE / 2, y)
                vias[key].append(pin.x)
            verticals += self.lines(key, y)
        for net, x, key, nearest in self.links:
            low, high = sorted((self.y(key), self.y(nearest)))
            rect("Metal1", x - LINE / 2, low, x + LINE / 2, high)
            vias[key].append(x)
            vias[nearest].append(x)
            verticals.append((net, x, low - PAD_Y / 2, high + PAD_Y / 2))
        for key, xs in vias.items():
            y, last = self.y(key), None
            for x in sorted(xs):
                # Lines of one wire closer than a via pitch share one via.
                if last is not None and x - last < 0.5:
                    rect("Metal1", last - PAD_X / 2, y - PAD_Y / 2, x + PAD_X / 2, y + PAD_Y / 2)
                    continue
                via1(x, y)
                last = x
        for number, (net, x, low, high) in enumerate(verticals):
            for other_net, other_x, other_low, other_high in verticals[number + 1:]:
                if net != other_net and abs(x - other_x) < REACH and overlaps(low, high, other_low, other_high, 0.18):
                    raise LayoutError(f"{self.name}: {net} at {x:.2f} {low:.2f}..{high:.2f} touches {other_net} at {other_x:.2f} {other_low:.2f}..{other_high:.2f}")


# ============================================================================
# Columns
# ============================================================================
# Metal3 lines join the wires of one net in several channels. Each stop is a
# channel, or a channel and a wire key where the net owns several wires.

COLUMNS = []
JOINED  = []     # wires joined otherwise, as (net, [(channel, key), ...])


def column(net, x, stops):
    joined = []
    for stop in stops:
        channel, key = stop if isinstance(stop, tuple) else (stop, net)
        if not channel.known(key):
            key = net
        channel.stop(key, x)
        joined.append((channel, key))
    COLUMNS.append((net, x, joined))


def columns_for_the_rest(channels, keep_out):
    """One column for each net whose wires in several channels no column
    joins yet, near the pins of the smallest unjoined part."""
    nets = sorted({base(key) for channel in channels for key in channel.pins})
    for net in nets:
        nodes = [(channel, key) for channel in channels for key in channel.pins if base(key) == net]
        nodes += [(channel, key) for channel in channels for key in channel.index
                  if base(key) == net and key not in channel.guards and (channel, key) not in nodes]
        group = {node: node for node in nodes}

        def find(node):
            while group[node] != node:
                node = group[node]
            return node
        for _, _, joined in COLUMNS + [(other, None, members) for other, members in JOINED]:
            joined = [node for node in joined if node in group]
            for node in joined[1:]:
                group[find(node)] = find(joined[0])
        parts = {}
        for node in nodes:
            parts.setdefault(find(node), []).append(node)
        if len(parts) < 2:
            continue
        if net in keep_out:
            raise LayoutError(f"{net} needs a column of its own: "
                              + ", ".join(f"{channel.name} {part[0][1]}" for part in parts.values()
                                          for channel in [part[0][0]]))
        stops, used = [], set()
        for part in sorted(parts.values(), key=len):
            choice = [node for node in part if node[0] not in used]
            if not choice:
                raise LayoutError(f"{net}: two wires in one channel need a column of their own")
            stops.append(choice[0])
            used.add(choice[0][0])
        # near the pins of the smallest part, so that few wires grow to reach it
        pinned = [part for part in parts.values() if any(channel.pins.get(key) for channel, key in part)]
        smallest = min(pinned, key=lambda part: sum(len(channel.pins.get(key, [])) for channel, key in part))
        xs = sorted(pin.x for channel, key in smallest for pin in channel.pins.get(key, []))
        low = min(channel.bottom for channel, _ in stops)
        high = max(channel.top for channel, _ in stops)
        middle = xs[len(xs) // 2]
        for step in range(400):
            x = snap(middle + (step + 1) // 2 * 0.05 * (1 if step % 2 else -1))
            if all(abs(x - other_x) >= REACH + 0.04 or
                   not overlaps(low, high, min(c.bottom for c, _ in joined), max(c.top for c, _ in joined), 0.3)
                   for _, other_x, joined in COLUMNS):
                break
        else:
            raise LayoutError(f"no room for a column of {net}")
        column(net, x, stops)


def draw_columns():
    for net, x, joined in COLUMNS:
        ys = [channel.y(key) for channel, key in joined]
        for y in ys:
            via2(x, y)
        rect("Metal3", x - TRACK / 2, min(ys) - 0.145, x + TRACK / 2, max(ys) + 0.145)
    for number, (net, x, joined) in enumerate(COLUMNS):
        ys = [channel.y(key) for channel, key in joined]
        for other_net, other_x, other_joined in COLUMNS[number + 1:]:
            other_ys = [channel.y(key) for channel, key in other_joined]
            if net != other_net and abs(x - other_x) < REACH and \
                    overlaps(min(ys), max(ys), min(other_ys), max(other_ys), 0.5):
                raise LayoutError(f"columns of {net} and {other_net} touch at {x:.2f}")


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


# ============================================================================
# Rows
# ============================================================================
# A row is a list of segments, each placed from its own x. An entry is a
# device, a tie or a space. Strips list the nets of the source and drain
# strips from the left. A gate written "=NET" is tied to the strip of NET.

def row(segments, y, sd, flipped=(), beside=()):
    """The strips of a device in flipped leave on the gate side of the row
    and its gate on the other, and its pins join the other channel. The
    gate of a device in beside leaves with its strips, between two of
    them, so it needs an odd finger count."""
    gate_side = "up" if sd == "down" else "down"
    sd_pins, gate_pins, devices = [], [], {}
    left = right = None
    for x, entries in segments:
        left = x if left is None else left
        for name, kind, w, l, ng, nets, gate in entries:
            if kind == "space":
                x += float(w)
                continue
            if kind in ("ntap", "ptap"):
                sd_pins.append(tap(kind, x, y, float(w), nets, sd))
                right = x + 0.30
                x += 0.30 + float(l)
                continue
            device = mos(kind, w, l, ng, x, y)
            strips_side, gate_to = (gate_side, sd) if name in flipped else (sd, gate_side)
            if name in beside:
                gate_to = sd
            pins = device.sd(nets, strips_side)
            if gate.startswith("="):
                device.tie(gate[1:], gate_to)
            else:
                pin = device.gate(gate, gate_to)
            if name in beside:
                sd_pins += pins + ([] if gate.startswith("=") else [pin])
            elif name in flipped:
                gate_pins += pins
                sd_pins += [] if gate.startswith("=") else [pin]
            else:
                sd_pins += pins
                gate_pins += [] if gate.startswith("=") else [pin]
            devices[name] = device
            right = device.activ.right
            x = device.activ.right + GAP
    return devices, sd_pins, gate_pins, left, right


def span_of(entries):
    total = 0.0
    for number, (name, kind, w, l, ng, nets, gate) in enumerate(entries):
        total += width(kind, w, l, ng)
        if kind in ("ntap", "ptap"):
            total += float(l)
        elif kind != "space" and number < len(entries) - 1:
            total += GAP
    return total


def right_of(entries, name):
    """Right edge of a device from the start of its segment."""
    return span_of(entries[:[entry[0] for entry in entries].index(name) + 1])


def well_and_implant(devices, left, right, y, pmos):
    activ = [device.activ for device in devices.values()]
    height = max(box.top for box in activ) - y
    if pmos:
        implant = pya.Region()
        for box in activ:
            implant.insert(box.enlarged(0.18, 0.30).to_itype(layout.dbu))
        grow = int(0.25 / layout.dbu)
        top.shapes(layers["pSD"]).insert(implant.sized(grow).sized(-grow))
        rect("NWell", left - 0.31, y - 0.31, right + 0.31, y + height + 0.31)
    return height


# Row A holds the tails, stage 2 and the latch input pair, row G beside it
# the NMOS of the preamp, row N every other NMOS device and row C the other
# PMOS devices. The latch and its reset devices form mirror-image blocks
# under the latch input pair, and the set-reset logic and the clock buffer
# lie to their left.

DUMMY = "VDD VDD"

ROW_A = [
    # name      kind    w       l       ng  strips                                  gate
    ("T1",     "ntap", "2.0",  "0.8",  0,  "VDD",                                  None),
    ("XT1",    "pmos", "8u",   "1u",   4,  "VDD CS1 VDD CS1 VDD",                  "IBN"),
    ("XBIAS",  "pmos", "2u",   "1u",   1,  "VDD IBN",                              "IBN"),
    ("XCAP",   "pmos", "3u",   "3u",   1,  "VDD VDD",                              "IBN"),
    ("XT2",    "pmos", "8u",   "1u",   4,  "VDD CS2 VDD CS2 VDD",                  "IBN"),
    ("S1",     "space", "0.3", "",     0,  "",                                     None),
    ("T2",     "ntap", "2.0",  "0.8",  0,  "VDD",                                  None),
    ("DM1",    "pmos", "6u",   "1u",   1,  DUMMY,                                  "VDD"),
    ("XM3A",   "pmos", "6u",   "1u",   1,  "CS2 AMPN",                             "D2"),
    ("XM4A",   "pmos", "6u",   "1u",   1,  "AMPP CS2",                             "D1"),
    ("XM4B",   "pmos", "6u",   "1u",   1,  "CS2 AMPP",                             "D1"),
    ("XM3B",   "pmos", "6u",   "1u",   1,  "AMPN CS2",                             "D2"),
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

# Stage 2 sends its outputs up into channel 0, which carries no clocked
# net, and takes its gates from the quiet top of channel 1.
STAGE_2 = {"DM1", "XM3A", "XM4A", "XM4B", "XM3B", "DM2"}

ROW_G = [
    ("P6",     "ptap", "2.0",  "0.6",  0,  "VSS",                                  None),
    ("XC1",    "nmos", "2u",   "0.5u", 1,  "VSS D1",                               "=D1"),
    ("XEQ1",   "nmos", "1u",   "0.13u", 1, "D1 D2",                                "EQ"),
    ("XC2",    "nmos", "2u",   "0.5u", 1,  "D2 VSS",                               "=D2"),
    ("S6",     "space", "0.1", "",     0,  "",                                     None),
    ("P7",     "ptap", "2.0",  "0.6",  0,  "VSS",                                  None),
    ("XEQ2",   "nmos", "1u",   "0.13u", 1, "AMPP AMPN",                            "EQ"),
    ("S7",     "space", "0.1", "",     0,  "",                                     None),
    ("P8",     "ptap", "2.0",  "0.6",  0,  "VSS",                                  None),
]

# Stage-2 loads, beside the stage-1 loads. Each side is a diode and a
# device gated by the other output on a shared source, mirror-imaged about
# the row's centre. Every pin leaves downwards into channel 0, gates
# between the strips.
ROW_L = [
    ("P9",     "ptap", "3.2",  "0.6",  0,  "VSS",                                  None),
    ("XNX3",   "nmos", "12u",  "0.5u", 5,  "LSN AMPN LSN AMPN LSN AMPN",           "AMPP"),
    ("XND3",   "nmos", "16u",  "0.5u", 5,  "AMPN LSN AMPN LSN AMPN LSN",           "=AMPN"),
    ("XND4",   "nmos", "16u",  "0.5u", 5,  "LSP AMPP LSP AMPP LSP AMPP",           "=AMPP"),
    ("XNX4",   "nmos", "12u",  "0.5u", 5,  "AMPP LSP AMPP LSP AMPP LSP",           "AMPN"),
    ("P10",    "ptap", "3.2",  "0.6",  0,  "VSS",                                  None),
]

ROW_N = [
    # name      kind    w       l       ng  strips                                  gate
    ("P1",     "ptap", "1.0",  "0.6",  0,  "VSS",                                  None),
    ("XPDINN", "nmos", "0.3u", "0.13u", 1, "PDB VSS",                              "PD"),
    ("XCKIN",  "nmos", "0.5u", "0.13u", 1, "CLKN VSS",                             "CLK"),
    ("XEVN1",  "nmos", "0.5u", "0.13u", 1, "EVAL VSS",                             "CLKN"),
    ("XEVN2",  "nmos", "0.5u", "0.13u", 1, "VSS EVAL",                             "PD"),
    ("XCKBN",  "nmos", "2u",   "0.13u", 2, "VSS CLKB VSS",                         "EVAL"),
    ("P2",     "ptap", "1.0",  "0.6",  0,  "VSS",                                  None),
    ("XSPN",   "nmos", "0.3u", "0.13u", 1, "SP VSS",                               "SN"),
    ("XRPN",   "nmos", "0.3u", "0.13u", 1, "VSS RP",                               "RN"),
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
    ("P3",     "ptap", "1.0",  "0.6",  0,  "VSS",                                  None),
]

LATCH_N = [
    ("XSNN",   "nmos", "1u",   "0.13u", 1, "SN VSS",                               "SET"),
    ("S10",    "space", "0.1", "",     0,  "",                                     None),
    ("P4",     "ptap", "1.0",  "0.6",  0,  "VSS",                                  None),
    ("XRSFP",  "nmos", "0.5u", "0.13u", 1, "FP VSS",                               "CLKB"),
    ("XRSOP",  "nmos", "0.3u", "0.13u", 1, "SET VSS",                              "CLKB"),
    ("DN1",    "nmos", "2u",   "0.5u", 1,  "VSS VSS",                              "VSS"),
    ("XCNP",   "nmos", "2u",   "0.5u", 1,  "SET VSS",                              "RESET"),
    ("XCNN",   "nmos", "2u",   "0.5u", 1,  "VSS RESET",                            "SET"),
    ("DN2",    "nmos", "2u",   "0.5u", 1,  "VSS VSS",                              "VSS"),
    ("XRSON",  "nmos", "0.3u", "0.13u", 1, "VSS RESET",                            "CLKB"),
    ("XRSFN",  "nmos", "0.5u", "0.13u", 1, "VSS FN",                               "CLKB"),
    ("S8",     "space", "0.1", "",     0,  "",                                     None),
    ("P5",     "ptap", "1.0",  "0.6",  0,  "VSS",                                  None),
    ("XRNN",   "nmos", "1u",   "0.13u", 1, "VSS RN",                               "RESET"),
]

ROW_C = [
    # name      kind    w       l       ng  strips                                  gate
    ("T5",     "ntap", "1.0",  "0.8",  0,  "VDD",                                  None),
    ("XPDINP", "pmos", "0.6u", "0.13u", 1, "PDB VDD",                              "PD"),
    ("XPDOFF", "pmos", "1u",   "0.13u", 1, "VDD IBN",                              "PDB"),
    ("XCKIP",  "pmos", "0.5u", "0.13u", 1, "CLKN VDD",                             "CLK"),
    ("XEVP1",  "pmos", "2u",   "0.13u", 2, "VDD EVMID VDD",                        "PD"),
    ("XEVP2",  "pmos", "2u",   "0.13u", 2, "EVAL EVMID EVAL",                      "CLKN"),
    ("XCKBP",  "pmos", "2u",   "0.13u", 2, "VDD CLKB VDD",                         "EVAL"),
    ("S4",     "space", "0.3", "",     0,  "",                                     None),
    ("T6",     "ntap", "1.0",  "0.8",  0,  "VDD",                                  None),
    ("XSPP",   "pmos", "0.5u", "0.13u", 1, "VDD SP",                               "SN"),
    ("XRPP",   "pmos", "0.5u", "0.13u", 1, "RP VDD",                               "RN"),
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

LATCH_C = [
    ("XSNP",   "pmos", "0.5u", "0.13u", 1, "SN VDD",                               "SET"),
    ("S11",    "space", "0.3", "",     0,  "",                                     None),
    ("T8",     "ntap", "1.0",  "0.8",  0,  "VDD",                                  None),
    ("DP1",    "pmos", "3u",   "0.3u", 1,  DUMMY,                                  "VDD"),
    ("XCPP",   "pmos", "3u",   "0.3u", 1,  "SET FP",                               "RESET"),
    ("XTAIL",  "pmos", "4u",   "0.13u", 2, "VDD TAIL VDD",                         "CLKB"),
    ("XCPN",   "pmos", "3u",   "0.3u", 1,  "FN RESET",                             "SET"),
    ("DP2",    "pmos", "3u",   "0.3u", 1,  DUMMY,                                  "VDD"),
    ("S9",     "space", "0.3", "",     0,  "",                                     None),
    ("T9",     "ntap", "1.0",  "0.8",  0,  "VDD",                                  None),
    ("XRNP",   "pmos", "0.5u", "0.13u", 1, "VDD RN",                               "RESET"),
]


# ============================================================================
# Input quad
# ============================================================================
# Four thick-oxide units in wells of their own, XM1A XM2A XM2B XM1B. Each
# well is tied by an n+ ring, and a p+ ladder with a rung between wells
# surrounds them. Sources and drains leave downwards over the uncontacted
# bottom bars of the rings, gates and well ties upwards. The ladder is tied
# to VSS above and below.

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
    """Returns the pins of the sources and drains, those of the ties, the
    thick-oxide box and each unit's well."""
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
        wells.append((name, well, nwell))
        x = nwell.right + LADDER_GAP + RUNG + LADDER_GAP + (activ.left - nwell.left)

    boxes_ = [box for _, _, box in wells]
    inner = pya.DBox(boxes_[0].left, boxes_[0].bottom, boxes_[-1].right, boxes_[-1].top).enlarged(LADDER_GAP, LADDER_GAP)
    outer = inner.enlarged(RUNG, RUNG)
    ladder = pya.Region(outer.to_itype(layout.dbu)) - pya.Region(inner.to_itype(layout.dbu))
    uprights = [outer.left + RUNG / 2, outer.right - RUNG / 2]
    for left, right in zip(boxes_, boxes_[1:]):
        rung = pya.DBox(left.right + LADDER_GAP, inner.bottom, right.left - LADDER_GAP, inner.top)
        ladder.insert(rung.to_itype(layout.dbu))
        uprights.append(rung.center().x)
    top.shapes(layers["Activ"]).insert(ladder.merged())
    top.shapes(layers["pSD"]).insert(ladder.merged().sized(int(0.1 / layout.dbu)))
    for centre in uprights:
        cuts(centre - 0.08, inner.bottom, centre + 0.08, inner.top)
        upright(centre, outer.bottom, outer.top)
        up.append(Pin("VSS", centre, outer.top, 1))
        down.append(Pin("VSS", centre, outer.bottom, -1))
    oxide = outer.enlarged(0.30, 0.30)
    rect("ThickGateOx", oxide.left, oxide.bottom, oxide.right, oxide.top)
    return down, up, oxide, wells


# ============================================================================
# Loads
# ============================================================================
# rppd in segments of the PCell's own serial string. An even count puts
# both ends at the bottom.

def load(x, y, w, length, segments, spacing, nets):
    params = {"w": w, "l": length, "b": "0", "NumberOfSegments": segments,
              "SegmentConnection": "Serial", "SegmentSpacing": spacing}
    cell = place(variant("rppd", params), x, y)
    heads = sorted(boxes(cell, "Metal1", x, y), key=lambda box: (box.bottom, box.left))
    bottom = [box for box in heads if box.top < y]
    ends = [bottom[0], bottom[-1]]
    return [Pin(net, end.center().x, end.bottom, -1) for net, end in zip(nets.split(), ends)], \
        cell.dbbox().moved(x, y)


# ============================================================================
# Floor plan
# ============================================================================
# From the bottom: channel 3 (gates of row C), row C, channel 2, row N,
# channel 1, rows A and G, channel 0, input quad and loads, top channel.
# Channel 0 and the upper half of channel 1 carry the stage-1 drains and
# the stage-2 outputs, each pair between shields of one supply, and no
# clocked net. Every differential pair runs on two neighbouring tracks of
# equal length between two shields of one net.

CHT = Channel("top", "VSS(INP+INN) INP VSS'(INP+INN) INN VSS''(INP+INN)", pairs=[("INP", "INN")])
CH0 = Channel("ch0", "IBN/VDD CS2 VSS(AMPP+AMPN) AMPP AMPN VSS'(AMPP+AMPN+D2+D1) D2 D1 "
                     "VSS''(D2+D1) CS1 LSN LSP",
              pairs=[("AMPP", "AMPN"), ("D2", "D1")])
CH1 = Channel("ch1", "VSS * * * * * */VSS'(RESET+SET) */-(RESET+SET) */RESET */-(RESET+SET) */SET "
                     "*/-(RESET+SET) VSS''(RESET+SET+FP+FN+D2+D1) "
                     "CS2/VDD'(D2+D1)/FP IBN/D2/FN CS1/D1/VSS'''(FP+FN) VDD''(D2+D1)/TAIL VDD/EQ'",
              pairs=[("RESET", "SET"), ("FP", "FN"), ("D2", "D1")])
CH2 = Channel("ch2", "VDD */TAIL */VSS'(FP+FN) */FP */FN */VSS''(FP+FN+RESET+SET) */-(RESET+SET) "
                     "*/RESET */-(RESET+SET) */SET */-(RESET+SET) */VSS(RESET+SET) CLKB/* * *",
              pairs=[("FP", "FN"), ("RESET", "SET")])
CH3 = Channel("ch3", "EQ */VDD'(RESET+SET) */-(RESET+SET) */RESET */-(RESET+SET) */SET "
                     "*/-(RESET+SET) */VDD(RESET+SET) * *",
              pairs=[("RESET", "SET")])
CHANNELS = [CH3, CH2, CH1, CH0, CHT]

LEFT = 0.4

# ---------------------------------------------------------------- rows
# Row A first, from which the latch blocks of rows N and C take their axis.

CH3.place(0.0)
ROW_C_Y = CH3.top + 0.65

AXIS = LEFT + right_of(ROW_A, "XINNA") + GAP / 2
TAIL_HALF = width("pmos", "4u", "0.13u", 2) / 2

row_c, c_sd, c_gates, c_left, c_right = row(
    [(LEFT, ROW_C), (AXIS + TAIL_HALF - right_of(LATCH_C, "XTAIL"), LATCH_C)], ROW_C_Y, "up")
c_height = well_and_implant(row_c, c_left, c_right, ROW_C_Y, pmos=True)
CH2.place(ROW_C_Y + c_height + 0.30)

ROW_N_Y = CH2.top + 0.65
row_n, n_sd, n_gates, n_left, n_right = row(
    [(LEFT, ROW_N), (AXIS - GAP / 2 - right_of(LATCH_N, "XCNP"), LATCH_N)], ROW_N_Y, "up")
n_height = well_and_implant(row_n, n_left, n_right, ROW_N_Y, pmos=False)
CH1.place(ROW_N_Y + n_height + 0.30)

ROW_A_Y = CH1.top + 0.30
row_a, a_sd, a_gates, a_left, a_right = row([(LEFT, ROW_A)], ROW_A_Y, "down", flipped=STAGE_2)
a_height = well_and_implant(row_a, a_left, a_right, ROW_A_Y, pmos=True)
if abs((row_a["XINNA"].activ.right + row_a["XINNB"].activ.left) / 2 - AXIS) > 0.01:
    raise LayoutError("latch axis does not fall between XINNA and XINNB")

ROW_G_Y = ROW_A_Y + a_height - 2.0
row_g, g_sd, g_gates, g_left, g_right = row([(a_right + 0.31 + 0.30, ROW_G)], ROW_G_Y, "up")
CH0.place(ROW_A_Y + a_height + 0.65)

for gate in g_gates:
    gate.key = "EQ'"

# ---------------------------------------------------------------- quad and loads

BAND = CH0.top + 2.77
quad_down, quad_up, oxide, unit_wells = quad(LEFT + 2.37, BAND)
r1_pins, r1_box = load(oxide.right + 0.8, CH0.top + 0.9, "1u", "20u", 6, "2u", "D1 VSS")
r2_pins, r2_box = load(r1_box.right + 1.3, CH0.top + 0.9, "1u", "20u", 6, "2u", "D2 VSS")
row_l, l_sd, _, l_left, l_right = row([(r2_box.right + 0.8, ROW_L)], CH0.top + 1.0, "down",
                                      beside={name for name, *_ in ROW_L})
r5_pins, r5_box = load(l_right + 0.8, CH0.top + 0.9, "1u", "24u", 2, "2u", "LSN VSS")
r6_pins, r6_box = load(r5_box.right + 0.8, CH0.top + 0.9, "1u", "24u", 2, "2u", "VSS LSP")
CHT.place(max(oxide.top, r1_box.top) + 0.3)
RIGHT = max(r6_box.right + 0.5, g_right + 0.5)

CH3.add(c_gates)
CH2.add(c_sd + n_gates)
CH1.add(n_sd + a_sd + g_gates)
CH0.add(a_gates + g_sd + quad_down + r1_pins + r2_pins + l_sd + r5_pins + r6_pins)
CHT.add(quad_up)

# ---------------------------------------------------------------- columns

def centre(device):
    return (device.activ.left + device.activ.right) / 2


# The ladder's uprights join the VSS of the top channel to channel 0.
JOINED.append(("VSS", [(CHT, "VSS"), (CH0, "VSS''")]))

EDGE = LEFT + 0.55
column("VSS", EDGE, [CH0, (CH0, "VSS''"), CH1, (CH1, "VSS''")])
column("VDD", EDGE + 0.5, [CH1, CH2, CH3])
column("CS1", row_a["XT1"].activ.left + 0.6, [CH0, CH1])
column("IBN", centre(row_a["XBIAS"]), [CH0, CH1, CH2])
column("CS2", (row_a["XT2"].activ.right + row_a["DM1"].activ.left) / 2, [CH0, CH1])
column("D1", centre(row_a["DM1"]), [CH0, CH1])
column("D2", centre(row_a["DM2"]), [CH0, CH1])
column("VDD", (row_a["DM2"].activ.right + row_a["DI1"].activ.left) / 2, [CH0, CH1])
column("TAIL", AXIS, [CH1, CH2])
column("FP", AXIS - 1.0, [CH1, CH2])
column("FN", AXIS + 1.0, [CH1, CH2])
column("SET", AXIS - 3.5, [CH1, CH2, CH3])
column("RESET", AXIS + 3.5, [CH1, CH2, CH3])
column("CLKB", AXIS - 0.45, [CH2, CH3])
column("CLKB", AXIS + 0.45, [CH2, CH3])
column("VSS", centre(row_n["DN1"]), [(CH1, "VSS''"), CH1, CH2])
column("VSS", centre(row_n["DN2"]), [(CH1, "VSS''"), CH1, CH2])
column("VDD", row_c["DP1"].activ.left - 0.95, [CH2, CH3])
column("VDD", row_c["DP2"].activ.right + 0.95, [CH2, CH3])
column("EQ", g_right + 0.2, [CH3, (CH1, "EQ'")])
column("VSS", RIGHT - 0.2, [CH0, (CH0, "VSS''"), CH1, (CH1, "VSS''")])
columns_for_the_rest(CHANNELS, keep_out={"VDD", "VSS", "D1", "D2", "AMPP", "AMPN", "CS1", "CS2",
                                         "INP", "INN", "FP", "FN", "SET", "RESET", "TAIL"})

# Rails that run the whole width
for channel, key in ((CH1, "VSS"), (CH1, "VSS''"), (CH0, "VSS")):
    channel.stop(key, LEFT)
    channel.stop(key, RIGHT)

for channel in CHANNELS:
    channel.route()
for channel in CHANNELS:
    channel.draw()
draw_columns()


# ============================================================================
# Ports and well record
# ============================================================================

PORTS = {
    "VDD": (CH1, "VDD", 2.0),  "VSS": (CH1, "VSS", 2.0),  "INP": (CHT, "INP", 4.0),
    "INN": (CHT, "INN", 4.0),  "IBN": (CH0, "IBN", 12.0), "CLK": (CH3, "CLK", 8.0),
    "PD":  (CH3, "PD", 8.0),   "OUT": (CH1, "OUT", 40.0),
}

for net, (channel, key, x) in PORTS.items():
    left, right = channel.spans[key]
    label("Metal2", net, min(max(x, left + 0.2), right - 0.2), channel.y(key))

os.makedirs(os.path.dirname(OUTPUT), exist_ok=True)
layout.write(OUTPUT)

# Area and perimeter of each input well, for the well junction that the
# extraction leaves out
with open(WELLS, "w") as record:
    record.write("# unit  net  area_um2  perimeter_um\n")
    for name, net, box in unit_wells:
        record.write(f"{name} {net} {box.width() * box.height():.4f} {2 * (box.width() + box.height()):.4f}\n")
