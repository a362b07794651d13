# ----------------------------------------------------------------------------
# drawing.py   drawing primitives shared by the layout scripts
# ----------------------------------------------------------------------------

import pya

GRID      = 0.005
CUT       = 0.16     # Cont
CUT_SPACE = 0.18
VIA       = 0.19     # Via1, Via2
PAD_X     = 0.29     # Metal1 under a Via1
PAD_Y     = 0.21


class LayoutError(Exception):
    pass


def snap(value):
    return round(value / GRID) * GRID


# ============================================================================
# Drawing
# ============================================================================
# Everything is drawn into one cell. The threshold block snaps the start of
# each contact array to the grid before it steps along, and the other blocks
# snap only the corners of each cut; snap_cuts keeps each block as it was.

class Drawing:
    def __init__(self, layout, cell, layers, snap_cuts=False):
        self.layout, self.cell, self.layers = layout, cell, layers
        self.snap_cuts = snap_cuts
        self.variants = {}

    # ---------------------------------------------------------------- shapes

    def rect(self, layer, x1, y1, x2, y2):
        x1, y1, x2, y2 = snap(x1), snap(y1), snap(x2), snap(y2)
        self.cell.shapes(self.layers[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))

    def cuts(self, x1, y1, x2, y2):
        """Cont array centred in a box, one column or row where it is narrow."""
        def places(low, high):
            count = max(1, int((high - low + CUT_SPACE) // (CUT + CUT_SPACE)))
            start = (low + high) / 2 - (count * CUT + (count - 1) * CUT_SPACE) / 2
            if self.snap_cuts:
                start = snap(start)
            return [start + i * (CUT + CUT_SPACE) for i in range(count)]
        for x in places(x1, x2):
            for y in places(y1, y2):
                self.rect("Cont", x, y, x + CUT, y + CUT)

    def via1(self, x, y):
        self.rect("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)
        self.rect("Metal1", x - PAD_X / 2, y - PAD_Y / 2, x + PAD_X / 2, y + PAD_Y / 2)

    def via2(self, x, y):
        self.rect("Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    def stacked(self, x, y):
        """Metal1 to Metal3, with a Metal2 pad of the minimum area."""
        self.via1(x, y)
        self.via2(x, y)
        self.rect("Metal2", x - 0.20, y - 0.18, x + 0.20, y + 0.18)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.layers[layer + ".text"]).insert(pya.DText(text, pya.DTrans(x, y)))
        self.rect(layer + ".pin", x - 0.1, y - 0.1, x + 0.1, y + 0.1)

    def tie_rail(self, x1, y, x2, height=0.40):
        """Substrate tie: Activ under pSD, one row of contacts, Metal1 on top."""
        self.rect("Activ", x1, y, x2, y + height)
        self.rect("pSD", x1 - 0.10, y - 0.10, x2 + 0.10, y + height + 0.10)
        self.cuts(x1 + 0.07, y + 0.07, x2 - 0.07, y + height - 0.07)
        self.rect("Metal1", x1, y + 0.05, x2, y + height - 0.05)

    # ---------------------------------------------------------------- PCells

    def variant(self, name, params):
        """The kit's PCell with these parameters, made once."""
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", params)
        return self.variants[key]

    def place(self, cell, x, y):
        self.cell.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        return cell

    def boxes(self, cell, layer, x=0.0, y=0.0):
        """Boxes of the merged shapes of a cell on one layer, moved to (x, y)."""
        region = pya.Region(cell.begin_shapes_rec(self.layers[layer])).merged()
        found = [polygon.bbox().to_dtype(self.layout.dbu).moved(x, y) for polygon in region.each()]
        return sorted(found, key=lambda box: (box.left, box.bottom))
