"""A small PNG of a drawn cell, from its GDS, with the kit's layer colours (KLayout batch mode).

Usage: $PYTHON_EXE tools/layout_png.py build/layout/core.gds doc/core_layout.png [pixels]
Run by `make core-png`; needs the klayout Python module and $PDK_ROOT.
"""
import os
import sys

import klayout.db as db
import klayout.lay as lay

gds, png = sys.argv[1], sys.argv[2]
pixels = int(sys.argv[3]) if len(sys.argv) > 3 else 900
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, 0)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
box = view.cellview(0).layout().top_cell().dbbox().enlarged(5, 5)
height = int(round(pixels * box.height() / box.width()))
view.resize(pixels, height)
view.zoom_box(box)
view.save_image(png, pixels, height)
print(f"{png}: {pixels} x {height} pixels of {box.width():.1f} x {box.height():.1f} um")
