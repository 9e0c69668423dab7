#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py  Renders the built core GDS to a PNG
# ---------------------------------------------------------------------------

import os
import sys

import klayout.lay as lay

WIDTH, HEIGHT = 1000, 1000
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")
SHOWN = {"64/20", "65/20", "65/44", "66/20", "67/20", "68/20", "69/20", "70/20"}


def main(source, target):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(source, True)
    view.load_layer_props(LAYER_PROPERTIES)

    # layers shown
    node = view.begin_layers()
    while not node.at_end():
        properties = node.current()
        properties.visible = properties.source.split("@")[0] in SHOWN
        node.next()

    view.max_hier()
    view.zoom_fit()
    view.save_image(target, WIDTH, HEIGHT)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
