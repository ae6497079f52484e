"""Kit device cells for the layout scripts, made by the kit's PCells in KLayout."""
# Run with $PYTHON_EXE, which has the klayout module: pcells.py OUT.gds < list.json
# Each entry of the list is [cell name, PCell name, parameters]. The PCells are made one at a
# time and flattened into plain cells, so gdstk can read them without the library.
import json
import os
import sys

kit = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path += [kit, os.path.join(kit, "pycell4klayout-api", "source", "python")]

import pya  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401  (registers SG13_dev)

out = sys.argv[1]
wanted = json.load(sys.stdin)

layout = pya.Layout()
layout.dbu = 0.001
for name, pcell, params in wanted:
    variant = layout.create_cell(pcell, "SG13_dev", params)
    if variant is None:
        sys.exit(f"pcells: the kit has no PCell {pcell}")
    cell = layout.create_cell(name)
    cell.copy_tree(variant)
    cell.flatten(True)

keep = {name for name, _, _ in wanted}
for cell in list(layout.each_cell()):
    if cell.name not in keep:
        layout.delete_cell(cell.cell_index())
layout.write(out)
