"""Renders an array's GDS with KLayout and the kit's layer properties, without the boundary layer.

    $PYTHON_EXE doc/tile_png.py build/gds/cf.gds doc/tile_cf.png
"""

import os
import sys

import klayout.lay as lay

BOUNDARY = (235, 4)
WIDTH, HEIGHT = 960, 420

gds, png = sys.argv[1], sys.argv[2]
view = lay.LayoutView()
view.load_layout(gds, True)
view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
layers = view.begin_layers()
while not layers.at_end():
    node = layers.current()
    if (node.source_layer, node.source_datatype) == BOUNDARY:
        node.visible = False
    layers.next()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.max_hier()
view.zoom_fit()
view.save_image(png, WIDTH, HEIGHT)
