"""Latch-up tie distance (LU.b) and wide-metal spacing of a flattened layout cell, on IHP SG13G2 layers."""

import math
import os
import sys

import klayout.db as db

# layer and datatype, as in the kit's DRC layer definitions
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
DIGISUB = (60, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

LU_B_REACH = 20.0

# We draw the reach as a 256-sided polygon with its corners on the circle, so the reach is short of a true
# circle by at most 1.5 nm. A point within that of the 20 um limit may be flagged, but none beyond it is missed.
CIRCLE_SIDES = 256

# rule, layer, spacing, width above which a line is wide, parallel run above which the spacing applies (um)
WIDE_SPACING_RULES = [
    ("M1.e", METAL1, 0.22, 0.3, 1.0),
    ("M1.f", METAL1, 0.6, 10.0, 10.0),
    ("M2.e", METAL2, 0.24, 0.39, 1.0),
    ("M2.f", METAL2, 0.6, 10.0, 10.0),
    ("M3.e", METAL3, 0.24, 0.39, 1.0),
    ("M3.f", METAL3, 0.6, 10.0, 10.0),
    ("M4.e", METAL4, 0.24, 0.39, 1.0),
    ("M4.f", METAL4, 0.6, 10.0, 10.0),
    ("M5.e", METAL5, 0.24, 0.39, 1.0),
    ("M5.f", METAL5, 0.6, 10.0, 10.0),
    ("TM2.bR", TOPMETAL2, 5.0, 5.0, 50.0),
]

METAL_NAMES = {METAL1: "Metal1", METAL2: "Metal2", METAL3: "Metal3", METAL4: "Metal4", METAL5: "Metal5",
               TOPMETAL2: "TopMetal2"}


class LayoutError(Exception):
    pass


class FlatCell:
    """The shapes of one cell with everything below it, a layer at a time, in database units."""

    def __init__(self, path, cell_name):
        if not os.path.isfile(path):
            raise LayoutError(f"{path} does not exist")
        self.layout = db.Layout()
        try:
            self.layout.read(path)
        except RuntimeError as error:
            raise LayoutError(f"{path} cannot be read: {error}") from error
        self.cell = self.layout.cell(cell_name)
        if self.cell is None:
            raise LayoutError(f"{path} has no cell {cell_name}")
        self.dbu = self.layout.dbu

    def region(self, layer):
        index = self.layout.find_layer(*layer)
        if index is None:
            return db.Region()
        return db.Region(self.cell.begin_shapes_rec(index))

    def to_dbu(self, microns):
        return round(microns / self.dbu)

    def box_text(self, box):
        return (f"({box.left * self.dbu:.3f}, {box.bottom * self.dbu:.3f}) to "
                f"({box.right * self.dbu:.3f}, {box.top * self.dbu:.3f}) um")


def circle(radius):
    points = [db.Point(round(radius * math.cos(2 * math.pi * step / CIRCLE_SIDES)),
                       round(radius * math.sin(2 * math.pi * step / CIRCLE_SIDES)))
              for step in range(CIRCLE_SIDES)]
    return db.Polygon(points)


def substrate_layers(flat):
    """N+ active in PWell and the P+ substrate ties, derived as in the kit's common DRC derivations."""
    activ = flat.region(ACTIV)
    psd = flat.region(PSD)
    chip = db.Region(flat.cell.bbox())
    digisub = flat.region(DIGISUB)
    digisub_gap = digisub - digisub.sized(-flat.to_dbu(0.001))
    pwell = chip - flat.region(PWELL_BLOCK) - flat.region(NWELL) - digisub_gap

    nactiv = activ - (psd + flat.region(NSD_BLOCK))
    pactiv = activ & psd
    return nactiv & pwell, pactiv & pwell


def lu_b_violations(flat):
    """Each N+ active part in PWell with some point farther than 20 um from every substrate tie."""
    nact_fet, ptap = substrate_layers(flat)

    # The kit's deck grows the ties as octagons in 0.5 um steps, which reach up to 21.6 um between the axes and
    # the diagonals, and passes an N+ part that touches the grown ties anywhere. We take the Euclidean distance
    # instead and require every point of the part to be within reach, which is what the rule asks.
    reach = ptap.minkowski_sum(circle(flat.to_dbu(LU_B_REACH))).merged()
    beyond = nact_fet - reach

    lines = []
    for part in nact_fet.interacting(beyond).each():
        outside = beyond & db.Region(part)
        lines.append(f"LU.b: N+ active {flat.box_text(part.bbox())} lies beyond {LU_B_REACH:g} um of every "
                     f"substrate tie over {flat.box_text(outside.bbox())}")
    return lines


def wide_spacing_violations(flat):
    """Spacing next to wide lines, as the kit's M1.e, M1.f, Mn.e, Mn.f (Metal2 to Metal5) and TM2.bR."""
    lines = []
    for rule, layer, space, width, run in WIDE_SPACING_RULES:
        metal = flat.region(layer)
        if metal.is_empty():
            continue

        # wide parts, taken by opening with half the width as the kit does, and never under the inductor marker
        candidates = metal - flat.region(IND) if layer == TOPMETAL2 else metal
        half = flat.to_dbu(width / 2)
        wide = candidates.sized(-half).sized(half)

        # The parallel run is the projection of one edge on the other, above the run plus 1 nm as in the kit's
        # deck. Shielding is off because the wide parts' edges lie on the metal's own edges, and with shielding
        # on they hide the gap between two wide lines, which the kit's deck then misses. A line standing behind
        # a narrower one in the gap is now flagged too, so this can only add violations.
        pairs = metal.separation_check(wide, flat.to_dbu(space), False, db.Region.Euclidian, None,
                                       flat.to_dbu(run + 0.001), None, False)

        # Two wide lines give the same gap twice, once from each side, so a gap counts once.
        boxes = sorted({(pair.bbox().left, pair.bbox().bottom, pair.bbox().right, pair.bbox().top)
                        for pair in pairs.each()})
        for box in boxes:
            lines.append(f"{rule}: {METAL_NAMES[layer]} closer than {space:g} um beside a line wider than "
                         f"{width:g} um over more than {run:g} um at {flat.box_text(db.Box(*box))}")
    return lines


def same_layout_as_netlist(flat, cell_name, netlist):
    """The layout measured must be the one extracted, so its gate count must equal the netlist's
    MOS count (the extraction lists each finger as a device)."""
    gates = (flat.region(GATPOLY) & flat.region(ACTIV)).count()
    try:
        with open(netlist) as handle:
            text = handle.read().lower()
    except OSError as error:
        raise LayoutError(f"can't read the netlist {netlist}: {error}")
    if f".subckt {cell_name.lower()} " not in text:
        raise LayoutError(f"the netlist {netlist} holds no subcircuit {cell_name}")
    devices = sum(1 for line in text.splitlines()
                  if line.startswith("x") and ("sg13_lv_nmos" in line or "sg13_lv_pmos" in line))
    if gates != devices:
        raise LayoutError(f"{cell_name} has {gates} gates but the netlist {netlist} has {devices} "
                          "transistors, so the layout measured is not the one extracted")


def main(argv):
    netlist = None
    if len(argv) == 5 and argv[3] == "--netlist":
        netlist = argv[4]
        argv = argv[:3]
    if len(argv) != 3:
        print("usage: layout_rules.py GDS CELL [--netlist EXTRACTED]", file=sys.stderr)
        return 2
    path, cell_name = argv[1], argv[2]
    try:
        flat = FlatCell(path, cell_name)
        checked = [ACTIV, METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL2]
        if all(flat.region(layer).is_empty() for layer in checked):
            raise LayoutError(f"{cell_name} in {path} has no Activ and no metal")
        if netlist:
            same_layout_as_netlist(flat, cell_name, netlist)
        lu_b = lu_b_violations(flat)
        wide = wide_spacing_violations(flat)
    except LayoutError as error:
        print(f"layout_rules: {error}", file=sys.stderr)
        return 1

    for line in lu_b + wide:
        print(line)
    print(f"lu_b_violations = {len(lu_b)}")
    print(f"wide_spacing_violations = {len(wide)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
