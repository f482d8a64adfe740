"""jaslna_dac, the 4-bit trim DAC of spice/jaslna_dac.spice: 44 equal nmosHV units in four
rows, their switches beside the array.

The units are placed common-centroid by the map in spice/dac_units.py, the lower two rows being
the upper two turned by 180 degrees, so every group's centroid sits on the array's centre. A ring
of dummy units, gates tied to sources, surrounds the array.
"""

import sys

import pya

from drawing import (CLEARANCE, SPICE, THICK_OXIDE, Tracks, column, cover, gate_bar, label, microns,
                     place, schematic_sizes, shapes_of, strap, tie_ring)

# The placement map lives in the script that types out the unit lines.
sys.path.insert(0, SPICE)
import dac_units  # noqa: E402


def draw(cell):
    size = schematic_sizes(cell.name)
    array, ring = dac_units.ARRAY, dac_units.RING
    rows, columns = len(array) + 2 * ring, len(array[0]) + 2 * ring
    unit = size["xmur1"]
    height = microns(unit["w"])
    pitch_x, pitch_y = 3.2, 5.2
    track_y = {net: 0.35 + index * 0.55
               for index, net in enumerate(["vss", "f", "a", "x", "b", "c", "d"])}
    track_y["nref"] = height + 0.705                 # over the gate pads
    right = [(net, columns * pitch_x + index * 0.9)
             for index, net in enumerate(["vss", "x", "f", "a", "b", "c", "d"])]
    straps = [("vss", -1.8), ("nref", -0.9)] + right
    tracks = Tracks(cell)

    def tap(row, net, x, lower="Metal1"):
        tracks.tap(net, row * pitch_y + track_y[net], x, lower)

    def group_of(row, column_index):
        inner_row, inner_column = row - ring, column_index - ring
        if 0 <= inner_row < len(array) and 0 <= inner_column < len(array[0]):
            return array[len(array) - 1 - inner_row][inner_column]
        return None

    # UNIT ARRAY
    # A dummy ties its gate to its source, a reference unit (r) its drain to its gate.
    for row in range(rows):
        top = row * pitch_y + height
        for column_index in range(columns):
            group = group_of(row, column_index)
            mos = place(cell, "nmosHV", column_index * pitch_x, row * pitch_y,
                        w=unit["w"], l=unit["l"], ng="1")
            source, drain = shapes_of(cell, mos, 8)
            bar = gate_bar(cell, mos)
            tap(row, "vss", source.center().x)
            if group is None:
                tap(row, "vss", drain.center().x)
                strap(cell, "Metal1", source.left, top, source.right, bar.top)
                strap(cell, "Metal1", source.left, bar.bottom, bar.right, bar.top)
                continue
            tap(row, "nref", bar.center().x)
            if group == "r":
                strap(cell, "Metal1", drain.left, top, drain.right, bar.top)
                strap(cell, "Metal1", bar.left, bar.bottom, drain.right, bar.top)
            else:
                tap(row, group, drain.center().x)

    # SWITCHES, beside the array in rows that carry their group's track
    switch_x = right[-1][1] + 1.6
    device_right = switch_x
    taken = set()
    for bit, group in enumerate("abcd"):
        index = next(i for i, text in enumerate(array) if group in text and i not in taken)
        taken.add(index)
        row = ring + len(array) - 1 - index
        switch = size[f"xms{group}"]
        fingers = round(microns(switch["w"]) / height)
        mos = place(cell, "nmosHV", switch_x, row * pitch_y, w=switch["w"], l=switch["l"],
                    ng=f"{fingers}")
        for number, stripe in enumerate(shapes_of(cell, mos, 8)):
            tap(row, "f" if number % 2 else group, stripe.center().x)
        bar = gate_bar(cell, mos)
        label(cell, "Metal1", bar.center().x, bar.center().y, f"t{bit}")
        device_right = max(device_right, mos.dbbox().right)

    # TIE RING, joined to the vss track of every row at both sides
    top = (rows - 1) * pitch_y + height + 0.85
    ring_box = pya.DBox(straps[0][1] - CLEARANCE, -CLEARANCE,
                        device_right + CLEARANCE, top + CLEARANCE)
    tie_ring(cell, ring_box.left, ring_box.bottom, ring_box.right, ring_box.top)
    for row in range(rows):
        tap(row, "vss", ring_box.left)
        tap(row, "vss", ring_box.right)

    # COLUMN STRAPS, joining each net's tracks over the rows
    ports = {"vss": "vss", "nref": "nref", "f": "pdac", "x": "pfix"}
    for net, x in straps:
        heights = [row * pitch_y + track_y[net] for row in range(rows)]
        band = column(cell, tracks, net, x, [y for y in heights if (net, y) in tracks.spans])
        if net in ports:
            label(cell, "Metal3", band.center().x, band.center().y, ports.pop(net))
    tracks.draw()
    cover(cell, THICK_OXIDE, pya.DBox(-0.27, -0.52, device_right + 0.27, top + 0.27))
