"""The small layouts of the layout rule tests, one top cell a case, written into one GDS."""

import sys

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD = (7, 0)
PSD = (14, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)


class Drawing:
    def __init__(self):
        self.layout = db.Layout()
        self.layout.dbu = 0.001

    def box(self, cell, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def nmos(self, cell, left, bottom, width=2.0, height=2.0):
        """N+ active with a gate across it, at the given lower left corner (um)."""
        self.box(cell, ACTIV, left, bottom, left + width, bottom + height)
        self.box(cell, NSD, left - 0.1, bottom - 0.1, left + width + 0.1, bottom + height + 0.1)
        middle = left + width / 2
        self.box(cell, GATPOLY, middle - 0.065, bottom - 0.18, middle + 0.065, bottom + height + 0.18)

    def ptap(self, cell, left, bottom, size=2.0):
        self.box(cell, ACTIV, left, bottom, left + size, bottom + size)
        self.box(cell, PSD, left - 0.1, bottom - 0.1, left + size + 0.1, bottom + size + 0.1)

    def pair(self, cell, layer, wide, narrow, gap, run):
        """A wide line and a parallel neighbour at the given gap, both run long (um)."""
        self.box(cell, layer, 0, 0, wide, run)
        self.box(cell, layer, wide + gap, 0, wide + gap + narrow, run)


def draw(drawing):
    layout = drawing.layout

    # latch-up, the gaps edge to edge
    cell = layout.create_cell("lu_near")
    drawing.nmos(cell, 0, 0)
    drawing.ptap(cell, 12, 0)

    cell = layout.create_cell("lu_far")
    drawing.nmos(cell, 0, 0)
    drawing.ptap(cell, 27, 0)

    # 18 um apart along each axis, so 25.5 um apart
    cell = layout.create_cell("lu_diagonal")
    drawing.nmos(cell, 0, 0)
    drawing.ptap(cell, 20, 20)

    # the tie is 5 um from one end of a 40 um strip
    cell = layout.create_cell("lu_long")
    drawing.nmos(cell, 0, 0, height=40)
    drawing.ptap(cell, 7, 0)

    cell = layout.create_cell("lu_ntap")
    drawing.nmos(cell, 0, 0)
    drawing.box(cell, NWELL, -1, -1, 3, 3)

    cell = layout.create_cell("lu_tie_in_nwell")
    drawing.nmos(cell, 0, 0)
    drawing.ptap(cell, 12, 0)
    drawing.box(cell, NWELL, 11, -1, 15, 3)

    # Metal1 and Metal3 beside a 0.5 um line
    drawing.pair(layout.create_cell("m1_apart"), METAL1, 0.5, 0.2, 0.24, 2)
    drawing.pair(layout.create_cell("m1_close"), METAL1, 0.5, 0.2, 0.20, 2)
    drawing.pair(layout.create_cell("m1_short_run"), METAL1, 0.5, 0.2, 0.20, 0.8)
    drawing.pair(layout.create_cell("m1_narrow"), METAL1, 0.28, 0.28, 0.20, 2)
    drawing.pair(layout.create_cell("m1_both_wide"), METAL1, 0.5, 0.5, 0.20, 2)
    drawing.pair(layout.create_cell("m3_apart"), METAL3, 0.5, 0.2, 0.25, 2)
    drawing.pair(layout.create_cell("m3_close"), METAL3, 0.5, 0.2, 0.22, 2)

    # 11 um lines over 12 um
    drawing.pair(layout.create_cell("m1_wide_apart"), METAL1, 11, 11, 0.7, 12)
    drawing.pair(layout.create_cell("m1_wide_close"), METAL1, 11, 11, 0.5, 12)
    drawing.pair(layout.create_cell("m5_wide_close"), METAL5, 11, 11, 0.5, 12)
    drawing.pair(layout.create_cell("m1_wide_beside_narrow"), METAL1, 11, 1, 0.5, 12)

    # TopMetal2, 6 um lines over 60 um
    drawing.pair(layout.create_cell("tm2_apart"), TOPMETAL2, 6, 6, 5.5, 60)
    drawing.pair(layout.create_cell("tm2_close"), TOPMETAL2, 6, 6, 4, 60)
    drawing.pair(layout.create_cell("tm2_beside_narrow"), TOPMETAL2, 6, 2, 4, 60)

    # Metal2 at a gap that Metal1 would allow
    drawing.pair(layout.create_cell("m2_at_m1_spacing"), METAL2, 0.5, 0.2, 0.22, 2)

    # poly alone, which the rules do not read
    drawing.box(layout.create_cell("poly_only"), GATPOLY, 0, 0, 1, 1)


def main(argv):
    if len(argv) != 2:
        print("usage: rule_layouts.py OUT.gds", file=sys.stderr)
        return 2
    drawing = Drawing()
    draw(drawing)
    drawing.layout.write(argv[1])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
