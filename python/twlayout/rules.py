# ----------------------------------------------------------------------------
# rules.py   LU.b and wide-metal spacing measured on a GDS
# ----------------------------------------------------------------------------

import argparse
import math
import sys
from collections import namedtuple

import klayout.db as db


class RuleError(Exception):
    """A layout on which the rules cannot be measured."""


# ---------------------------------------------------------------- layers and limits

# GDS layer and datatype, from SG13G2 Layout Rules, section 2 (Layer Table)
LAYERS = {
    "activ":       (1, 0),
    "nsd":         (7, 0),
    "nsd_block":   (7, 21),
    "metal1":      (8, 0),
    "metal2":      (10, 0),
    "psd":         (14, 0),
    "ind":         (27, 0),
    "metal3":      (30, 0),
    "nwell":       (31, 0),
    "pwell":       (46, 0),
    "pwell_block": (46, 21),
    "metal4":      (50, 0),
    "metal5":      (67, 0),
    "topmetal2":   (134, 0),
}

# LU.b, SG13G2 Layout Rules, section 7.2.2 (Additional Rules for Substrate
# and NWell Ties)
LU_B_DISTANCE = 20.0

# The reach of a tie is its Minkowski sum with this many-sided polygon, with
# the corners truncated inwards onto the grid. It never credits more than
# 20 um and falls short of the circle by at most 1.5 nm and one grid step.
CIRCLE_SIDES = 256

# M1.e and M1.f, Mn.e and Mn.f, TM2.bR (not checked in IND), SG13G2 Layout
# Rules, sections 5.16 (Metal1), 5.17 (Metal(n=2-5)) and 5.25 (TopMetal2).
# The line must be wider than width and the parallel run longer than run.
SpaceRule = namedtuple("SpaceRule", "name width run space")

WIDE_SPACE = {
    "metal1": [SpaceRule("M1.e",   0.30,  1.0, 0.22),
               SpaceRule("M1.f",  10.00, 10.0, 0.60)],
    "metal2": [SpaceRule("M2.e",   0.39,  1.0, 0.24),
               SpaceRule("M2.f",  10.00, 10.0, 0.60)],
    "metal3": [SpaceRule("M3.e",   0.39,  1.0, 0.24),
               SpaceRule("M3.f",  10.00, 10.0, 0.60)],
    "metal4": [SpaceRule("M4.e",   0.39,  1.0, 0.24),
               SpaceRule("M4.f",  10.00, 10.0, 0.60)],
    "metal5": [SpaceRule("M5.e",   0.39,  1.0, 0.24),
               SpaceRule("M5.f",  10.00, 10.0, 0.60)],
    "topmetal2": [SpaceRule("TM2.bR", 5.00, 50.0, 5.00)],
}


# ---------------------------------------------------------------- reading

def load(path, top=None):
    """The layout in path and its top cell, or the cell named top."""
    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise RuleError(f"cannot read {path}: {error}") from None

    if top is not None:
        cell = layout.cell(top)
        if cell is None:
            raise RuleError(f"{path} has no cell {top}")
        return layout, cell

    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RuleError(f"{path} has {len(tops)} top cells ({names}), name one with --top")
    return layout, tops[0]


def shapes(layout, cell, name):
    """Merged, flat region of one layer below cell, empty where the layer is absent."""
    index = layout.find_layer(*LAYERS[name])
    if index is None:
        return db.Region()
    region = db.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def to_dbu(layout, value):
    """A length in um as an exact count of database units."""
    count = round(value / layout.dbu)
    if abs(count * layout.dbu - value) > 1e-9:
        raise RuleError(f"the database unit {layout.dbu} um does not resolve {value} um")
    return count


# ---------------------------------------------------------------- LU.b

def circle(radius):
    points = []
    for step in range(CIRCLE_SIDES):
        angle = 2 * math.pi * step / CIRCLE_SIDES
        points.append(db.Point(int(radius * math.cos(angle)), int(radius * math.sin(angle))))
    return db.Polygon(points)


def lu_b(layout, cell):
    """Parts of N+Activ inside PWell that lie farther than 20 um from a substrate tie."""
    chip = db.Region(cell.bbox())
    activ = shapes(layout, cell, "activ")

    # derived layers, SG13G2 Layout Rules, section 4.2 (Special Layer Configuration)
    pwell = chip - (shapes(layout, cell, "nwell") + shapes(layout, cell, "pwell_block"))
    pwell = pwell + shapes(layout, cell, "pwell")
    nsd = chip - (shapes(layout, cell, "psd") + shapes(layout, cell, "nsd_block"))
    nsd = nsd + shapes(layout, cell, "nsd")
    nplus = activ & nsd & pwell
    tie = activ & shapes(layout, cell, "psd") & pwell

    # The kit's deck keeps an N+ shape that touches the grown ties anywhere
    # (not_interacting), which passes a long strip with one end near a tie.
    # The covered area is subtracted instead, as the rule reads "any portion".
    reach = tie.minkowski_sum(circle(to_dbu(layout, LU_B_DISTANCE)))
    return (nplus - reach).merged(), nplus, tie


# ---------------------------------------------------------------- wide-metal spacing

def wide_space(layout, metal, rule, exclude=None):
    """Marker areas where metal comes closer than rule.space to a wide line."""
    # wide part and parallel run as in the kit's KLayout DRC deck, tables 5.16,
    # 5.17 and 5.25
    half = to_dbu(layout, rule.width / 2)
    wide = metal.sized(-half).sized(half)
    if exclude is not None:
        wide = wide - exclude

    # Projection metrics, so the marker covers just the parallel run. The run
    # must exceed the limit, hence one unit more as the inclusive minimum.
    # Shielding is off because the edges of a wide line lie on the edges of
    # its own metal, and with shielding on, two lines that are both wide hide
    # each other and pass at any space.
    pairs = metal.separation_check(
        wide, to_dbu(layout, rule.space), False, db.Region.Projection, None,
        to_dbu(layout, rule.run) + 1, None, False)
    return pairs.polygons()


def metal_markers(layout, cell, name):
    """Merged markers of every wide-space rule of one metal layer."""
    metal = shapes(layout, cell, name)
    exclude = shapes(layout, cell, "ind") if name == "topmetal2" else None
    markers = db.Region()
    for rule in WIDE_SPACE[name]:
        markers += wide_space(layout, metal, rule, exclude)
    return markers.merged(), metal


# ---------------------------------------------------------------- measurement

def measure(layout, cell):
    """Violation counts by name, in print order, and notes on the layout."""
    notes = []

    if shapes(layout, cell, "activ").is_empty():
        raise RuleError(f"{cell.name} has no Activ, so LU.b has nothing to measure")
    uncovered, nplus, tie = lu_b(layout, cell)
    if not nplus.is_empty() and tie.is_empty():
        notes.append(f"{cell.name} has N+Activ in PWell and no substrate tie")
    counts = {"lu_b_violations": uncovered.count()}

    total = 0
    for name in WIDE_SPACE:
        markers, metal = metal_markers(layout, cell, name)
        if name == "metal1" and metal.is_empty():
            raise RuleError(f"{cell.name} has no Metal1, so the wide-metal spacing has nothing to measure")
        counts[f"{name}_wide_space_violations"] = markers.count()
        total += markers.count()
    counts["metal_wide_space_violations"] = total
    return counts, notes


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="twlayout.rules",
        description="Measure LU.b and the wide-metal spacing rules of IHP SG13G2 on a GDS.")
    parser.add_argument("gds")
    parser.add_argument("--top", help="cell to measure (default: the only top cell)")
    args = parser.parse_args(argv)

    try:
        layout, cell = load(args.gds, args.top)
        counts, notes = measure(layout, cell)
    except RuleError as error:
        print(f"rules: {error}", file=sys.stderr)
        return 2

    for note in notes:
        print(f"rules: {note}", file=sys.stderr)
    for name, count in counts.items():
        print(f"{name} = {count}")
    return 1 if any(counts.values()) else 0


if __name__ == "__main__":
    sys.exit(main())
