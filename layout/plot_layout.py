"""Picture of a drawn cell for the documents, from the kit's layer colours."""
# Run with $PYTHON_EXE, which has the klayout module: plot_layout.py CELL.gds OUT.png
import os
import sys

import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, 0)
view.max_hier()
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout",
                                   "tech", "sg13g2.lyp"))

# device names and text markers only clutter a picture of the whole cell
for layer in view.each_layer():
    if layer.source_layer in (63, 51) or layer.source_datatype == 25:
        layer.visible = False
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.zoom_fit()
view.save_image(png, 1000, 900)
