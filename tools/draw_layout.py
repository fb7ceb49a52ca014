#!/usr/bin/env python3
"""Draw a GDS cell to a PNG with the PDK's KLayout layer colours: draw_layout.py GDS PNG."""
import os
import sys

import klayout.lay as lay

WIDTH = 800

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"))
view.max_hier()
box = view.active_cellview().cell.dbbox().enlarged(1.0, 1.0)
height = round(WIDTH * box.height() / box.width())
view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)
