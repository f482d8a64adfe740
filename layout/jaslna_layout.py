import importlib
import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

# One drawing script a cell, each beside its netlist in name
CELLS = ["jaslna_bias", "jaslna_buffer", "jaslna_core", "jaslna_dac", "jaslna_decap", "jaslna_gain",
         "jaslna_load", "jaslna_sleep", "jaslna_supply"]


def new_leaf(name):
    layout = pya.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    return layout, layout.create_cell(name)


def write(layout, cell, folder):
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{cell.name}.gds")
    layout.write(path)
    return path


def main():
    folder = globals().get("out", "build/gds")
    wanted = globals().get("leaf", "")
    names = wanted.split(",") if wanted else CELLS
    for name in names:
        if name not in CELLS:
            raise SystemExit(f"jaslna_layout: no draw function for {name}")
        layout, cell = new_leaf(name)
        importlib.import_module(name).draw(cell)
        print(f"jaslna_layout: wrote {write(layout, cell, folder)}")


# KLayout ends with status 0 on a SystemExit that carries a message, so the message is printed
# here and the status set to 1, to avoid a stale GDS being taken for a new one.
try:
    main()
except SystemExit as stop:
    if stop.code is None or isinstance(stop.code, int):
        raise
    print(stop.code, file=sys.stderr)
    sys.exit(1)
