"""jaslna_decap, the vcc_rf decoupling of spice/jaslna_decap.spice: seven equal MIM units in
rows of four, bottom plates bridged to vss on Metal5 and top plates strapped on TopMetal2.

Nothing here is matched.
"""

import math

import pya

from drawing import (METALS, RING_METAL, label, microns, place, schematic_sizes, strap, tie_ring,
                     via_array, via_stack)


def draw(cell):
    size = schematic_sizes(cell.name)
    names = sorted(name for name in size if name.startswith("xcd"))
    side = microns(size[names[0]]["w"])
    pitch, columns = side + 2.0, 4
    units = len(names)
    rows = math.ceil(units / columns)
    plate = 0.6                          # Metal5 beyond the MIM
    strap_width = 30.0
    ring = 4.0                           # ring line to the Metal5 edge

    # CAPACITOR ARRAY
    for unit in range(units):
        row, column = divmod(unit, columns)
        device = size[names[unit]]
        place(cell, "cmim", column * pitch, row * pitch, w=device["w"], l=device["l"])
    width = columns * pitch - (pitch - side)
    height = rows * pitch - (pitch - side)

    # VSS, bottom plates bridged on Metal5 and taken down at both sides
    for row in range(rows):
        in_row = min(columns, units - row * columns)
        strap(cell, "Metal5", -plate, row * pitch - plate,
              (in_row - 1) * pitch + side + plate, row * pitch + side + plate)
        if row:
            strap(cell, "Metal5", -plate, row * pitch - (pitch - side) - plate,
                  (in_row - 1) * pitch + side + plate, row * pitch + plate)
    left, right = -plate - ring, width + plate + ring
    bottom, top = -plate - ring, height + plate + ring
    for x, end in ((left, -plate), (right, width + plate)):
        strap(cell, "Metal5", x, -plate, end, side + plate)
        via_stack(cell, "Metal1", "Metal5", x - RING_METAL / 2, bottom, x + RING_METAL / 2, top)
    tie_ring(cell, left, bottom, right, top)
    label(cell, "Metal5", left, side / 2, "vss")

    # VCC_RF, one TopMetal2 strap a row over the top plates and a spine at the left
    for row in range(rows):
        in_row = min(columns, units - row * columns)
        middle = row * pitch + side / 2
        strap(cell, "TopMetal2", 0, middle - strap_width / 2,
              (in_row - 1) * pitch + side, middle + strap_width / 2)
        for column in range(in_row):
            x = column * pitch
            box = pya.DBox(x + 1, middle - strap_width / 2, x + side - 1, middle + strap_width / 2)
            via_array(cell, box, METALS.index("TopMetal1"))
    spine = strap(cell, "TopMetal2", side / 2 - strap_width / 2, side / 2,
                  side / 2 + strap_width / 2, (rows - 1) * pitch + side / 2)
    label(cell, "TopMetal2", spine.center().x, spine.center().y, "vcc_rf")
