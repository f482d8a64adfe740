#!/usr/bin/env python3
import os
import sys

import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
WIDTH = 1000                  # pixels; the height follows the cell's aspect ratio
HIDDEN = ("TEXT", "Substrate", "HeatTrans", "HeatRes", "TRANS", "EXTBlock", "SalBlock",
          "PolyRes", "EmWind")


def plot(gds, png):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if not os.path.exists(LAYER_PROPERTIES):
        raise SystemExit(f"plot_layout: no layer properties at {LAYER_PROPERTIES}")
    view.load_layer_props(LAYER_PROPERTIES)

    # Device markers and texts clutter a small picture, so only masks are shown.
    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        if node.name.split(".")[0] in HIDDEN or node.source_datatype != 0:
            node.visible = False
        layers.next()

    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    box = view.active_cellview().cell.dbbox()
    height = max(200, round(WIDTH * box.height() / box.width()))
    view.save_image_with_options(png, WIDTH, height, 0, 0, 0, box, False)


def main(argv):
    if len(argv) != 3:
        print("usage: plot_layout.py LEAF.gds OUT.png", file=sys.stderr)
        return 2
    gds, png = argv[1:]
    if not os.path.exists(gds):
        print(f"plot_layout: {gds} does not exist (run make layout)", file=sys.stderr)
        return 1
    plot(gds, png)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
