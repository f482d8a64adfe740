import math
import os
import sys

import pya

# LAYERS
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
METAL_LAYER = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
               "TopMetal1": 126, "TopMetal2": 134}
LABEL_DATATYPE = 25
GRID = 0.005

# VIAS, from each metal to the one above: layer, size, space, lower and upper enclosure
# Enclosures are the endcap values on every side, so a via may sit at any end of a line,
# and Via1 to Via4 keep the 0.29 um space of arrays larger than 3 by 3 (V1.b1).
VIAS = [
    ((19, 0), 0.19, 0.29, 0.05, 0.05),
    ((29, 0), 0.19, 0.29, 0.05, 0.05),
    ((49, 0), 0.19, 0.29, 0.05, 0.05),
    ((66, 0), 0.19, 0.29, 0.05, 0.05),
    ((125, 0), 0.42, 0.42, 0.1, 0.42),
    ((133, 0), 0.9, 1.06, 0.5, 0.5),
]

# SUBSTRATE TIES
TIE = 1.0             # ptap1 tile side
TIE_PITCH = 5.0       # tile pitch along a ring side
RING_METAL = 1.6      # width of the Metal1 vss ring over the tiles


def snap(value):
    return round(value / GRID) * GRID


def metal_layer(layout, metal):
    return layout.layer(METAL_LAYER[metal], 0)


# SCHEMATIC SIZES
# Drawn sizes are read from the leaf's netlist, so a resized device only needs make layout.
SPICE = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir, "spice")


def schematic_sizes(leaf):
    """Parameters of every subcircuit instance in spice/LEAF.spice, by lower-case instance name."""
    devices = {}
    with open(os.path.join(SPICE, f"{leaf}.spice")) as netlist:
        for line in netlist:
            words = line.split(";")[0].split()
            if words and words[0][0] in "xX":
                parameters = (word.split("=", 1) for word in words if "=" in word)
                devices[words[0].lower()] = dict(parameters)
    return devices


def microns(value):
    return float(value.rstrip("u"))


# DEVICES
def place(cell, device, x, y, rotation=0, **params):
    """Kit PCell from SG13_dev at (x, y) um, parameters as strings."""
    layout = cell.layout()
    variant = layout.create_cell(device, "SG13_dev", params)
    if variant is None:
        raise RuntimeError(f"SG13_dev has no PCell {device}")
    transform = pya.DTrans(rotation, False, pya.DVector(snap(x), snap(y)))
    return cell.insert(pya.DCellInstArray(variant.cell_index(), transform))


def shapes_of(cell, instance, layer, datatype=0):
    """Merged shapes of an instance on one layer as DBoxes in the cell's frame, left to right."""
    layout = cell.layout()
    index = layout.find_layer(layer, datatype)
    if index is None:
        return []
    child = layout.cell(instance.cell_index)
    region = pya.Region(child.begin_shapes_rec(index)).merged()
    region.transform(instance.trans)
    boxes = [polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()]
    return sorted(boxes, key=lambda box: (round(box.left, 3), round(box.bottom, 3)))


def gate_contact(cell, mos, above=True):
    """Poly contact and Metal1 pad at one end of each gate of an nmosHV or pmosHV, which draw none.

    The contact sits 0.16 um off the Activ edge (Cnt.e 0.14) inside the thick-oxide marker, and
    the 0.26 um pad keeps 0.2 um from the source and drain Metal1. Returns the pads.
    """
    activ = shapes_of(cell, mos, 1)[0]
    pads = []
    for gate in shapes_of(cell, mos, 5):
        middle = gate.center().x
        edge = activ.top + 0.16 if above else activ.bottom - 0.32
        poly = pya.DBox(gate.left, min(gate.bottom, edge - 0.08),
                        gate.right, max(gate.top, edge + 0.24))
        contact = pya.DBox(middle - 0.08, edge, middle + 0.08, edge + 0.16)
        cell.shapes(cell.layout().layer(5, 0)).insert(poly)
        cell.shapes(cell.layout().layer(6, 0)).insert(contact)
        low, high = (edge - 0.05, edge + 0.69) if above else (edge - 0.53, edge + 0.21)
        pads.append(strap(cell, "Metal1", middle - 0.13, low, middle + 0.13, high))
    return pads


# WIRING
def strap(cell, metal, x1, y1, x2, y2):
    box = pya.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    cell.shapes(metal_layer(cell.layout(), metal)).insert(box)
    return box


def via_array(cell, box, level):
    """Largest regular array of one via level that fits box with the enclosures of both metals."""
    layer, size, space, lower, upper = VIAS[level]
    margin = max(lower, upper)
    columns = max(1, int((box.width() - 2 * margin + space) // (size + space)))
    rows = max(1, int((box.height() - 2 * margin + space) // (size + space)))
    pitch = size + space
    x0 = snap(box.center().x - (columns * pitch - space) / 2)
    y0 = snap(box.center().y - (rows * pitch - space) / 2)
    shapes = cell.shapes(cell.layout().layer(*layer))
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            shapes.insert(pya.DBox(x, y, x + size, y + size))


def via_stack(cell, bottom, top, x1, y1, x2, y2):
    """Metal on every level from bottom to top over the box, with full via arrays between them."""
    low, high = METALS.index(bottom), METALS.index(top)
    box = None
    for level in range(low, high + 1):
        box = strap(cell, METALS[level], x1, y1, x2, y2)
    for level in range(low, high):
        via_array(cell, box, level)
    return box


def label(cell, metal, x, y, name):
    """Port text on the metal's label layer, over a shape of that metal."""
    layout = cell.layout()
    layer = layout.layer(METAL_LAYER[metal], LABEL_DATATYPE)
    cell.shapes(layer).insert(pya.DText(name, pya.DTrans(pya.DVector(snap(x), snap(y)))))


# SUBSTRATE-TIE RING
def tie_ring(cell, left, bottom, right, top):
    """ptap1 tiles at TIE_PITCH along every side of the box, joined by a Metal1 ring on vss.

    The tiles are the leaf's only substrate ties besides the npn13G2 rings, so every
    MOS must sit within 20 um of a side (LU.b).
    """
    corners = [(left, bottom), (left, top), (right, top), (right, bottom)]
    half = RING_METAL / 2
    for side in range(4):
        (xa, ya), (xb, yb) = corners[side], corners[(side + 1) % 4]
        length = abs(xb - xa) + abs(yb - ya)
        tiles = max(1, round(length / TIE_PITCH))
        for tile in range(tiles):
            fraction = tile / tiles
            x = xa + (xb - xa) * fraction
            y = ya + (yb - ya) * fraction
            place(cell, "ptap1", x - TIE / 2, y - TIE / 2, w=f"{TIE}u", l=f"{TIE}u")
        strap(cell, "Metal1", min(xa, xb) - half, min(ya, yb) - half,
              max(xa, xb) + half, max(ya, yb) + half)


# LEAVES
def npn_pins(cell, transistor):
    """Collector and base strips on Metal1, emitter on Metal2."""
    metal1 = sorted(shapes_of(cell, transistor, 8), key=lambda box: box.bottom)
    return {"c": metal1[-1], "b": metal1[0], "e": shapes_of(cell, transistor, 10)[0]}


def draw_gain(cell):
    size = schematic_sizes(cell.name)
    q1_names = sorted(name for name in size if name.startswith("xq1"))
    q2_names = sorted(name for name in size if name.startswith("xq2"))

    # TRANSISTORS, Q2 over Q1 so that q1c is one short strap a column
    # The npn13G2 pSD outlines abut, so the pitch is the cell's own size.
    probe = place(cell, "npn13G2", 0, 0, Nx=size[q1_names[0]]["Nx"])
    pitch_x, pitch_y = probe.dbbox().width(), probe.dbbox().height()
    q1 = [probe] + [place(cell, "npn13G2", k * pitch_x, 0, Nx=size[name]["Nx"])
                    for k, name in enumerate(q1_names) if k]
    q2 = [place(cell, "npn13G2", k * pitch_x, pitch_y, Nx=size[name]["Nx"])
          for k, name in enumerate(q2_names)]
    first = npn_pins(cell, q1[0])
    last_q1 = npn_pins(cell, q1[-1])
    last_q2 = npn_pins(cell, q2[-1])
    array_left, array_right = q1[0].dbbox().left, q1[-1].dbbox().right

    # Q1 BASE, emitters and q1c
    base_low = first["b"].top - 1.0
    strap(cell, "Metal1", array_left - 4.65, base_low, last_q1["b"].right, first["b"].top)
    strap(cell, "Metal1", first["c"].left, first["c"].bottom, last_q1["c"].right, first["c"].top)
    vss_low, vss_high = -8.4, base_low - 2.0     # 2 um clear of the base bus
    via_stack(cell, "Metal1", "Metal2", array_left + 0.35, vss_low, array_right - 0.6, vss_high)
    for transistor in q1:
        emitter = npn_pins(cell, transistor)["e"]
        strap(cell, "Metal2", emitter.left, vss_low, emitter.right, emitter.top)
    for transistor in q2:
        pins = npn_pins(cell, transistor)
        middle = pins["c"].center().x
        link = strap(cell, "Metal2", middle - 1.0, first["c"].bottom + 0.02, middle + 1.0,
                     pins["e"].bottom + 0.5)
        via_array(cell, pya.DBox(link.left, first["c"].bottom, link.right, first["c"].top), 0)
    middle = (array_left + array_right) / 2
    label(cell, "Metal2", middle, (vss_low + vss_high) / 2, "vss")

    # Q2 BASE AND COLLECTOR
    cbase_low = first["b"].bottom + pitch_y - 0.55
    cbase_high = first["b"].top + pitch_y
    stack_left = array_right + 1.4
    strap(cell, "Metal1", first["b"].left, cbase_low, stack_left + 2.0, cbase_high)
    col_low, col_high = first["c"].bottom + pitch_y, 10.0
    strap(cell, "Metal1", array_left - 5.65, col_low, last_q2["c"].right, col_high)
    label(cell, "Metal1", middle, (col_low + col_high) / 2, "col")

    # INPUT AND FEEDBACK CAPACITORS
    # Both bottom plates are the base node: nothing of Metal1 to Metal4 runs under them.
    # Cin stands on the bottom ring's margin and grows upwards, so the clamps keep their place.
    clamp_y = -26.5
    bottom = clamp_y - 2.5
    cf_w, cf_l = microns(size["xcf"]["w"]), microns(size["xcf"]["l"])
    cin_w, cin_l = microns(size["xcin"]["w"]), microns(size["xcin"]["l"])
    cf_x, cf_y = array_left - 7.65 - cf_w, 1.0 - cf_l / 2
    cin_x, cin_y = cf_x - 2.0 - cin_w, bottom + 4.0
    place(cell, "cmim", cin_x, cin_y, w=size["xcin"]["w"], l=size["xcin"]["l"])
    place(cell, "cmim", cf_x, cf_y, w=size["xcf"]["w"], l=size["xcf"]["l"])
    strap(cell, "Metal5", cin_x + cin_w, cf_y, cf_x, cf_y + cf_l)
    pad = strap(cell, "TopMetal1", cin_x, cin_y + cin_l / 2 - 3.0,
                cin_x + 6.0, cin_y + cin_l / 2 + 3.0)
    label(cell, "TopMetal1", pad.center().x, pad.center().y, "in")

    # BASE NODE
    channel = array_left - 4.65
    via_stack(cell, "Metal1", "Metal5", channel, base_low, channel + 4.0, base_low + 2.0)
    strap(cell, "Metal5", cf_x + cf_w, base_low, channel + 4.0, base_low + 2.0)
    rb = place(cell, "rppd", channel + 2.0, -8.0, w=size["xrb"]["w"], l=size["xrb"]["l"], b="0")
    rb_low, rb_high = shapes_of(cell, rb, 8)
    strap(cell, "Metal1", rb_high.left, rb_high.bottom, rb_high.right, base_low)
    pad = strap(cell, "Metal1", rb_low.left - 0.3, rb_low.top - 2.0, rb_low.right + 0.3, rb_low.top)
    label(cell, "Metal1", pad.center().x, pad.bottom + 0.5, "vbias")

    # FEEDBACK, Rfa and the switched Rfb over the left end of the collector bus
    # The switch's drains drop straight onto the bus and Rfb stands between its sources and fb,
    # so none of the switch's capacitance reaches Cf's top plate.
    rfa_size, rfb_size, switch = size["xrfa"], size["xrfb"], size["xmsf"]
    rfa_x = channel - 1.0
    rfb_x = rfa_x + microns(rfa_size["w"]) + 1.0
    pmos_x = rfb_x + microns(rfb_size["w"]) + 0.7 + 0.62     # the well 0.7 um clear of Rfb
    pmos = place(cell, "pmosHV", pmos_x, q2[0].dbbox().top + 1.2,
                 w=switch["w"], l=switch["l"], ng=switch["ng"])
    activ = shapes_of(cell, pmos, 1)[0]
    stripes = shapes_of(cell, pmos, 8)
    for drain in stripes[1::2]:
        strap(cell, "Metal1", drain.left, col_high - 0.2, drain.right, drain.bottom)
    gate = gate_bar(cell, pmos)
    label(cell, "Metal1", gate.center().x, gate.center().y, "rf_gate")

    # Rfb from the sources, Rfa from the bus, both ending at one fb strap
    # The kit's rppd centres each contact 0.28 um beyond the body.
    fsw_y = activ.bottom + 0.35
    rfb = place(cell, "rppd", rfb_x, fsw_y + 0.28, w=rfb_size["w"], l=rfb_size["l"], b="0")
    rfb_low, rfb_high = shapes_of(cell, rfb, 8)
    rfa = place(cell, "rppd", rfa_x, rfb_high.center().y - 0.28 - microns(rfa_size["l"]),
                w=rfa_size["w"], l=rfa_size["l"], b="0")
    rfa_low, rfa_high = shapes_of(cell, rfa, 8)
    strap(cell, "Metal1", rfa_low.left, rfa_low.center().y, rfa_low.right, col_low + 0.1)
    for source in stripes[::2] + [rfb_low]:
        via(cell, "Metal1", "Metal2", source.center().x, fsw_y)
    strap(cell, "Metal2", rfb_low.left, fsw_y - 0.15, stripes[-1].center().x + VIA_PAD / 2,
          fsw_y + 0.15)
    fb = strap(cell, "Metal1", rfa_high.left, rfa_high.bottom, rfb_high.right, rfa_high.top)
    via_stack(cell, "Metal1", "TopMetal1", rfa_x, fb.bottom, rfa_x + 2.0, fb.bottom + 2.0)
    strap(cell, "TopMetal1", cf_x + cf_w - 1.0, fb.bottom, rfa_x + 2.0, fb.bottom + 2.0)

    # Switch well, tied to vcc_rf at its right
    # A well on col would couple col to fsw through the source junctions, and in the low band
    # that puts Rfb back in the feedback above 3 GHz.
    tie = place(cell, "ntap1", activ.right + TIE_GAP, activ.bottom, w="1u",
                l=f"{activ.height():g}u")
    tie_activ, tie_metal = shapes_of(cell, tie, 1)[0], shapes_of(cell, tie, 8)[0]
    well_pin = strap(cell, "Metal1", tie_metal.left, tie_metal.bottom, tie_metal.right, tie_metal.top)
    label(cell, "Metal1", well_pin.center().x, well_pin.center().y, "vcc_rf")
    well = pya.DBox(activ.left, activ.bottom, tie_activ.right, activ.top).enlarged(0.62, 0.62)
    cover(cell, NWELL, well)
    cover(cell, THICK_OXIDE, well)

    # CASCODE BASE, Rd at the right end and Cd over the array
    # Cd stands above the collector bus, not beside the array, so that the bus ends at the
    # leaf's right edge and the collector route to the load and follower stays short.
    cd_w, cd_l = microns(size["xcd"]["w"]), microns(size["xcd"]["l"])
    cd_x, cd_y = stack_left - 2.0 - cd_w, col_high + 3.0
    via_stack(cell, "Metal1", "TopMetal1", stack_left, cbase_low - 0.8,
              stack_left + 2.0, cbase_low + 1.2)
    place(cell, "cmim", cd_x, cd_y, w=size["xcd"]["w"], l=size["xcd"]["l"])
    strap(cell, "TopMetal1", stack_left, cbase_low - 0.8, stack_left + 2.0, cd_y + 3.0)
    strap(cell, "TopMetal1", cd_x + cd_w - 3.0, cd_y + 1.0, stack_left + 2.0, cd_y + 3.0)
    rd = place(cell, "rppd", stack_left - 1.0, 8.5, w=size["xrd"]["w"], l=size["xrd"]["l"], b="0")
    rd_low, rd_high = shapes_of(cell, rd, 8)
    strap(cell, "Metal1", stack_left, cbase_low + 1.1, stack_left + 2.0, rd_low.top)
    pad = strap(cell, "Metal1", rd_high.left, rd_high.bottom, rd_high.right, rd_high.top + 1.2)
    label(cell, "Metal1", pad.center().x, pad.top - 0.4, "vb2")

    # SLEEP CLAMPS, near the bottom ring and over 20 um from the npn13G2 rings
    for name, x, node_top, gate_name in (("xmc1", channel, base_low + 1.0, "clamp_q1"),
                                         ("xmc2", stack_left + 0.5, cbase_low, "clamp_cascode")):
        mos = place(cell, "nmosHV", x, clamp_y, w=size[name]["w"], l=size[name]["l"], ng="1")
        drain, source = shapes_of(cell, mos, 8)
        wide = via_stack(cell, "Metal1", "Metal2", x - 0.6, drain.bottom, drain.right, drain.top)
        strap(cell, "Metal2", wide.left, wide.bottom, wide.left + 0.7, node_top)
        strap(cell, "Metal1", source.left, bottom, source.right + 0.54, source.top)
        gate = gate_contact(cell, mos)[0]
        pad = strap(cell, "Metal1", gate.left - 0.04, gate.top, gate.left + 0.96, gate.top + 1.0)
        label(cell, "Metal1", pad.center().x, pad.center().y, gate_name)

    # SUBSTRATE TIES AND VSS
    left, right = cin_x - 4.0, cell.dbbox().right + 4.0
    top = max(cin_y + cin_l, cd_y + cd_l) + 4.0
    tie_ring(cell, left, bottom, right, top)
    strap(cell, "Metal1", middle - 4.0, bottom, middle + 4.0, vss_low)
    strap(cell, "Metal5", cd_x + cd_w, cd_y + 4.0, right, cd_y + cd_l - 4.0)
    via_stack(cell, "Metal1", "Metal5", right - RING_METAL / 2, cd_y + 4.0,
              right + RING_METAL / 2, cd_y + cd_l - 4.0)


def draw_decap(cell):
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


# COLLECTOR LOAD
def draw_load(cell):
    size = schematic_sizes(cell.name)
    rla, rlb, switch = size["xrla"], size["xrlb"], size["xmsl"]
    bus_width = 4.0                      # col and tap carry the stage's full 7 mA

    # RL SWITCH, its well tied to tap by an ntap1 at its right
    pmos = place(cell, "pmosHV", 0, 0, w=switch["w"], l=switch["l"], ng=switch["ng"])
    activ = shapes_of(cell, pmos, 1)[0]
    stripes = shapes_of(cell, pmos, 8)
    sources, drains = stripes[::2], stripes[1::2]
    tie = place(cell, "ntap1", activ.right + TIE_GAP, activ.bottom, w="1u",
                l=f"{activ.height():g}u")
    tie_activ, tie_metal = shapes_of(cell, tie, 1)[0], shapes_of(cell, tie, 8)[0]
    well = pya.DBox(activ.left, activ.bottom, tie_activ.right, activ.top).enlarged(0.62, 0.62)
    cover(cell, NWELL, well)
    cover(cell, THICK_OXIDE, well)

    # RLA AND RLB, turned so that each contact runs the full height of a band
    # Their col ends line up on one bus at the left. RLb stands beside the switch and RLa under it,
    # 1 um clear of the well and 1.5 um apart (the rppd's pSD reaches 0.2 um beyond its width).
    body_left = well.left - 1.0 - 0.61 - microns(rlb["l"])
    rla_y = activ.bottom - 1.5 - 0.4 - microns(rla["w"])
    ends, bodies = {}, {}
    for name, y in (("xrlb", activ.bottom), ("xrla", rla_y)):
        device = size[name]
        bodies[name] = place(cell, "rppd", body_left + microns(device["l"]), y, rotation=1,
                             w=device["w"], l=device["l"], b="0")
        ends[name] = shapes_of(cell, bodies[name], 8)

    # LSW, RLb's switch end to the drains on Metal2
    # The bar covers only the top of the fingers. Over their full height it laid 5 fF more on
    # lsw, which loads col in the low band.
    end = ends["xrlb"][1]
    lsw = strap(cell, "Metal1", end.left, end.bottom, end.right + 0.9, end.top)
    via_stack(cell, "Metal1", "Metal2", end.right, lsw.bottom, lsw.right, lsw.top)
    bar_low, bar_high = activ.top - 3.0, activ.top - 0.02
    for drain in drains:
        x = drain.center().x
        via_stack(cell, "Metal1", "Metal2", x - VIA_PAD / 2, bar_low, x + VIA_PAD / 2, bar_high)
    strap(cell, "Metal2", lsw.left, bar_low, drains[-1].center().x + VIA_PAD / 2, bar_high)

    # TAP, RLa's far end, the sources and the well tie on one Metal1 bus under the switch
    end = ends["xrla"][1]
    strap(cell, "Metal1", end.left, end.bottom, end.right + 0.7, end.top)
    bus = strap(cell, "Metal1", end.left, end.top - bus_width, tie_metal.right, end.top)
    for source in sources:
        strap(cell, "Metal1", source.left, bus.top - 0.1, source.right, source.bottom)
    strap(cell, "Metal1", tie_metal.left, bus.top - 0.1, tie_metal.right, tie_metal.bottom)

    # COL BUS over both col ends
    # The via arrays stop short of the resistor contacts.
    low, high = ends["xrla"][0], ends["xrlb"][0]
    col_left = low.left - bus_width
    strap(cell, "Metal1", col_left, low.bottom, low.right, high.top)
    col = via_stack(cell, "Metal1", "Metal3", col_left, low.bottom, low.left, high.top)

    # RL_GATE over the gate bar
    gate = gate_bar(cell, pmos)
    middle = gate.center().x
    gate_pad = via_stack(cell, "Metal1", "Metal3", middle - 1.0, gate.bottom, middle + 1.0,
                         gate.bottom + 2.0)

    # TIE RING
    ring = pya.DBox(col_left - 1.6, bodies["xrla"].dbbox().bottom - CLEARANCE,
                    well.right + CLEARANCE, gate_pad.top + 0.6 + RING_METAL / 2)
    tie_ring(cell, ring.left, ring.bottom, ring.right, ring.top)
    edge = ring.enlarged(RING_METAL / 2, RING_METAL / 2)

    # PORT PADS, carried over the ring to the leaf's edges on Metal3
    pad = strap(cell, "Metal3", edge.left, col.bottom, col.right, col.top)
    label(cell, "Metal3", pad.left + 2.0, pad.center().y, "col")
    middle = activ.center().x
    stack = via_stack(cell, "Metal1", "Metal3", middle - 3.0, ring.bottom + RING_METAL / 2 + 0.6,
                      middle + 3.0, bus.top)
    pad = strap(cell, "Metal3", stack.left, edge.bottom, stack.right, stack.top)
    label(cell, "Metal3", pad.center().x, pad.bottom + 2.0, "tap")
    pad = strap(cell, "Metal3", gate_pad.left, gate_pad.bottom, gate_pad.right, edge.top)
    label(cell, "Metal3", pad.center().x, pad.center().y, "rl_gate")
    x = col.right + 1.0
    pad = via_stack(cell, "Metal1", "Metal3", x, edge.top - 2.0, x + 2.0, edge.top)
    label(cell, "Metal3", pad.center().x, pad.center().y, "vss")


# OUTPUT BUFFER
def pcell_box(layout, device, **params):
    """Extent of a kit PCell variant before it is placed."""
    return layout.create_cell(device, "SG13_dev", params).dbbox()


def draw_buffer(cell):
    size = schematic_sizes(cell.name)
    layout = cell.layout()
    outside = 4.0                        # pad length beyond a capacitor's Metal5
    gap = 0.5
    supply_width = 10.0

    # FOLLOWER AND SINK, one column with Q3a and Q3b over Q4a and Q4b
    # Q4 lines up with Q3's right side, where the e3 bus runs.
    q3_box = pcell_box(layout, "npn13G2", Nx=size["xq3a"]["Nx"])
    pitch = q3_box.height()
    q3 = [place(cell, "npn13G2", 0, -index * pitch, Nx=size[name]["Nx"])
          for index, name in enumerate(("xq3a", "xq3b"))]
    q4 = []
    for index, name in enumerate(("xq4a", "xq4b")):
        box = pcell_box(layout, "npn13G2", Nx=size[name]["Nx"])
        q4.append(place(cell, "npn13G2", q3_box.right - box.right, -(index + 2) * pitch,
                        Nx=size[name]["Nx"]))
    follower = [npn_pins(cell, transistor) for transistor in q3]
    sink = [npn_pins(cell, transistor) for transistor in q4]
    column = q3[0].dbbox() + q4[-1].dbbox()

    # E3, Q3's emitters and Q4's collectors on one Metal2 bus at the right, stacked to TopMetal1
    bus_left, bus_right = follower[0]["e"].right + 0.4, column.right
    bus = strap(cell, "Metal2", bus_left, sink[-1]["c"].bottom, bus_right, follower[0]["e"].top)
    for pins in follower:
        strap(cell, "Metal2", pins["e"].right - 0.1, pins["e"].bottom, bus_left, pins["e"].top)
    for pins in sink:
        link = strap(cell, "Metal1", pins["c"].left, pins["c"].bottom, bus_right, pins["c"].top)
        via_array(cell, pya.DBox(bus_left, link.bottom, bus_right, link.top), 0)
    via_stack(cell, "Metal2", "TopMetal1", bus.left, bus.bottom, bus.right, bus.top)

    # VERTICAL FRAME, set by Cout between the vss strap and the top ring
    supply_low = column.top + gap
    top_edge = supply_low + supply_width
    cout_l = microns(size["xcout"]["l"])
    cout_x = bus_right + 1.0 + 0.6
    cout_y = top_edge - RING_METAL - gap - 0.6 - cout_l
    bottom_edge = cout_y - 0.6 - gap - supply_width
    vss_top = bottom_edge + supply_width

    # OUTPUT CAPACITOR, top plate on e3 and bottom plate out to the right edge
    cout = place(cell, "cmim", cout_x, cout_y, w=size["xcout"]["w"], l=size["xcout"]["l"])
    strap(cell, "TopMetal1", bus.left, bus.bottom, cout_x + 1.0, bus.top)
    right_edge = cout.dbbox().right + outside
    middle = cout_y + cout_l / 2
    strap(cell, "Metal5", cout.dbbox().right - 1.0, middle - 3.0, right_edge, middle + 3.0)
    label(cell, "Metal5", right_edge - 2.0, middle, "out")

    # BASE NETWORK at the left: Rs from cc and Rb3 from vcc_rf, both onto one b3 strap
    # Rb3's upper end joins Q3a's collector strip, and Rs sits under Rb3 beside Q3b's base.
    rs, rb3 = size["xrs"], size["xrb3"]
    b3_right = follower[0]["b"].left - 0.4
    rs_right = column.left - gap - 0.61                  # rppd pSD 0.61 um beyond its contacts
    rb3_x = rs_right - microns(rs["l"])
    rb3_y = follower[0]["c"].bottom - microns(rb3["l"]) - 0.13
    rb3_ends = shapes_of(cell, place(cell, "rppd", rb3_x, rb3_y, w=rb3["w"], l=rb3["l"], b="0"), 8)
    rs_y = rb3_y - 0.61 - gap - microns(rs["w"]) - 0.2
    rs_ends = shapes_of(cell, place(cell, "rppd", rs_right, rs_y, rotation=1, w=rs["w"],
                                    l=rs["l"], b="0"), 8)
    low, high = rs_ends[1], rb3_ends[0]
    strap(cell, "Metal1", b3_right - 1.0, low.bottom, b3_right, follower[0]["b"].top)
    for pins in follower:
        strap(cell, "Metal1", b3_right - 1.0, pins["b"].bottom, pins["b"].left, pins["b"].top)
    strap(cell, "Metal1", low.left, low.bottom, b3_right, low.top)
    strap(cell, "Metal1", high.left, high.bottom, b3_right, high.top)
    end = rb3_ends[1]
    strap(cell, "Metal1", end.left, end.bottom, follower[0]["c"].left + 0.5, end.top)

    # CC, Rs's far end through a stack to Metal5 and along it to Cc's bottom plate
    end = rs_ends[0]
    stack = via_stack(cell, "Metal1", "Metal5", end.left - 1.4, end.bottom, end.left - 0.2,
                      end.top)
    strap(cell, "Metal1", stack.left, end.bottom, end.right, end.top)
    vb3_x = stack.left - 0.4 - 0.3                      # centre of the vb3 line
    cc_w, cc_l = microns(size["xcc"]["w"]), microns(size["xcc"]["l"])
    cc_x = vb3_x - 0.3 - gap - 0.6 - cc_w
    cc_y = max(vss_top + gap + 0.6, (top_edge + bottom_edge) / 2 - cc_l / 2)
    cc = place(cell, "cmim", cc_x, cc_y, w=size["xcc"]["w"], l=size["xcc"]["l"])
    strap(cell, "Metal5", cc.dbbox().right - 1.0, stack.bottom, stack.right, stack.top)
    left_edge = cc.dbbox().left - outside
    middle = cc_y + cc_l / 2
    strap(cell, "TopMetal1", left_edge, middle - 3.0, cc_x + 1.0, middle + 3.0)
    label(cell, "TopMetal1", left_edge + 2.0, middle, "col")

    # VB3, from the top edge down beside Cc and across to Q4's bases
    jog = sink[0]["b"].center().y
    bases_right = sink[0]["b"].left - 0.4
    pad = strap(cell, "Metal3", vb3_x - 1.0, top_edge - 2.0, vb3_x + 1.0, top_edge)
    label(cell, "Metal3", pad.center().x, pad.center().y, "vb3")
    strap(cell, "Metal3", vb3_x - 0.3, jog - 0.3, vb3_x + 0.3, top_edge)
    strap(cell, "Metal3", vb3_x - 0.3, jog - 0.3, bases_right - 0.1, jog + 0.3)
    via_stack(cell, "Metal1", "Metal3", bases_right - 0.9, jog - 0.4, bases_right - 0.1, jog + 0.4)
    strap(cell, "Metal1", bases_right - 1.0, sink[-1]["b"].bottom, bases_right, jog + 0.4)
    for pins in sink:
        strap(cell, "Metal1", bases_right - 1.0, pins["b"].bottom, pins["b"].left, pins["b"].top)

    # Q3 COLLECTORS, Metal3 straps from both strips up under the vcc_rf strap
    strip = follower[0]["c"]
    count = 4
    for index in range(count):
        x = strip.left + 1.0 + index * (strip.width() - 2.0) / (count - 1)
        for pins in follower:
            via_stack(cell, "Metal1", "Metal3", x - 1.0, pins["c"].bottom, x + 1.0, pins["c"].top)
        strap(cell, "Metal3", x - 1.0, follower[-1]["c"].bottom, x + 1.0, supply_low + 2.0)
        via_stack(cell, "Metal3", "TopMetal2", x - 1.0, supply_low, x + 1.0, supply_low + 2.0)
    supply = strap(cell, "TopMetal2", pad.right + 1.0, supply_low, column.right, top_edge)
    label(cell, "TopMetal2", supply.center().x, supply.center().y, "vcc_rf")

    # SINK RETURN, Q4's emitters straight down to R4 and on to the vss strap
    r4 = size["xr4"]
    r4_w = microns(r4["w"])
    r4_x = sink[0]["e"].center().x - r4_w / 2
    r4_y = column.bottom - gap - 0.61 - microns(r4["l"])
    low, high = shapes_of(cell, place(cell, "rppd", r4_x, r4_y, w=r4["w"], l=r4["l"], b="0"), 8)
    emitters = strap(cell, "Metal1", r4_x, high.bottom, r4_x + r4_w, sink[-1]["b"].bottom - 0.5)
    via_array(cell, pya.DBox(r4_x, high.top, r4_x + r4_w, emitters.top), 0)
    strap(cell, "Metal2", r4_x, high.top, r4_x + r4_w, sink[0]["e"].top)
    stack = via_stack(cell, "Metal1", "TopMetal2", r4_x, low.bottom - 2.3, r4_x + r4_w,
                      low.bottom - 0.1)
    strap(cell, "Metal1", r4_x, stack.top, r4_x + r4_w, low.top)
    strap(cell, "TopMetal2", r4_x - 3.0, vss_top - 1.0, r4_x + r4_w + 3.0, stack.top)

    # TIE RING AND VSS STRAP, the ring taken up to the strap every 20 um along the bottom
    half = RING_METAL / 2
    ring = pya.DBox(left_edge + half, bottom_edge + half, right_edge - half, top_edge - half)
    tie_ring(cell, ring.left, ring.bottom, ring.right, ring.top)
    ground = strap(cell, "TopMetal2", left_edge, bottom_edge, right_edge, vss_top)
    label(cell, "TopMetal2", ground.center().x, ground.center().y, "vss")
    joints = max(2, round(ring.width() / 20.0))
    for index in range(joints + 1):
        x = ring.left + index * ring.width() / joints
        x = min(max(x, ring.left + 1.0), ring.right - 1.0)
        via_stack(cell, "Metal1", "TopMetal2", x - 1.0, bottom_edge, x + 1.0, bottom_edge + 2.0)


# DAC AND BIAS HELPERS
# The DAC's placement map lives in the script that types out its unit lines.
sys.path.insert(0, SPICE)
import dac_units  # noqa: E402

THICK_OXIDE = (44, 0)
NWELL = (31, 0)
VIA_PAD = 0.29        # one cut with the enclosures of VIAS
STACK_PAD = 0.4       # a lone Metal2 pad in a stack needs 0.144 um2 (M2.d)
STRAP = 0.4           # Metal3 column straps
CLEARANCE = 1.6       # device edge to the tie ring line
TIE_GAP = 0.86        # ntap1 Activ to P+ Activ: its nBuLay 0.5 um clear (NBL.f)


def cover(cell, layer, box):
    """One well or oxide region over a group of devices, so their own outlines leave no gaps."""
    cell.shapes(cell.layout().layer(*layer)).insert(box)


def via(cell, bottom, top, x, y, side=VIA_PAD):
    return via_stack(cell, bottom, top, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def gate_bar(cell, mos, above=True):
    """Metal1 bar over the far ends of a MOS's gate pads, clear of its source and drain."""
    pads = gate_contact(cell, mos, above)
    low = pads[0].top - VIA_PAD if above else pads[0].bottom
    return strap(cell, "Metal1", pads[0].left, low, pads[-1].right, low + VIA_PAD)


class Tracks:
    """Metal2 tracks that grow to every via dropped on them, drawn once all are known."""

    def __init__(self, cell):
        self.cell, self.spans = cell, {}

    def tap(self, net, y, x, lower="Metal1"):
        if lower == "Metal1":
            via(self.cell, "Metal1", "Metal2", x, y)
        elif lower == "Metal3":
            via(self.cell, "Metal2", "Metal3", x, y)
        low, high = self.spans.get((net, y), (x, x))
        self.spans[net, y] = (min(low, x), max(high, x))

    def draw(self):
        half = VIA_PAD / 2
        return {(net, y): strap(self.cell, "Metal2", low - half, y - half, high + half, y + half)
                for (net, y), (low, high) in self.spans.items()}


def column(cell, tracks, net, x, heights):
    """Metal3 strap joining the Metal2 tracks of one net at the given heights."""
    for y in heights:
        tracks.tap(net, y, x, "Metal3")
    return strap(cell, "Metal3", x - STRAP / 2, min(heights) - VIA_PAD / 2,
                 x + STRAP / 2, max(heights) + VIA_PAD / 2)


def emitter(cell, tracks, pin, vss_y):
    """npn13G2 emitter down to the vss track on Metal3."""
    x, y = pin.center().x, pin.center().y
    via(cell, "Metal2", "Metal3", x, y)
    strap(cell, "Metal3", x - STRAP / 2, vss_y, x + STRAP / 2, y)
    tracks.tap("vss", vss_y, x, "Metal3")


def diode(cell, transistor):
    """Collector joined to base beside the emitter; returns the collector strip, widened right."""
    pins = npn_pins(cell, transistor)
    edge = pins["c"].right + 0.7
    strap(cell, "Metal1", pins["b"].left, pins["b"].bottom, edge, pins["b"].top)
    strap(cell, "Metal1", edge - 0.3, pins["b"].bottom, edge, pins["c"].top)
    return strap(cell, "Metal1", pins["c"].left, pins["c"].bottom, edge, pins["c"].top)


def resistor(cell, tracks, device, x, low_y, low_net=None, high_net=None):
    """Upright rppd with its lower contact centred at low_y; a named end runs to its track."""
    # The PCell centres each contact 0.28 um beyond the ends of the body.
    body = place(cell, "rppd", x, low_y + 0.28, w=device["w"], l=device["l"], b=device["b"])
    ends = shapes_of(cell, body, 8)
    for end, target in ((ends[0], low_net), (ends[-1], high_net)):
        if target:
            net, y = target
            strap(cell, "Metal1", end.left, min(y, end.bottom), end.right, max(y, end.top))
            tracks.tap(net, y, end.center().x)
    return ends


def top_plate(cell, capacitor, x, y, lower):
    """TopMetal2 from a cap_cmim's top plate to a via stack at (x, y)."""
    half = 1.1
    via_stack(cell, lower, "TopMetal2", x - half, y - half, x + half, y + half)
    plate = capacitor.dbbox().enlarged(-0.83, -0.83)   # Metal5 outline to the TopMetal1 plate
    link = strap(cell, "TopMetal2", plate.center().x, y - 2.0, x + half, y + 2.0)
    via_array(cell, link & plate, METALS.index("TopMetal1"))


# TRIM DAC
def draw_dac(cell):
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


# BIAS MIRROR
def draw_bias(cell):
    size = schematic_sizes(cell.name)
    tracks = Tracks(cell)
    lower = {"vss": 0.6, "bb": 1.4, "clamp_cascode": 2.2}
    upper = {"vbias": 23.4, "vb2": 24.2, "d3": 25.0, "vb3": 25.8}
    npn_y, pmos_y = 6.5, 27.0
    rail = {net: pmos_y + offset for net, offset in
            {"vcc": 0.6, "pdac": 1.4, "pfix": 1.4, "vbias": 2.2, "vb2": 3.0, "d3": 3.8}.items()}

    # PMOS MIRROR, the fingers in netlist order, end dummies included
    # An ntap1 column stands at each end and in the middle, so that no P+ lies over 20 um from
    # one (LU.a). The middle one widens the row symmetrically, so both centroids stay at its centre.
    mirror = [name for name, device in size.items() if device == size["xmpo1"]]
    half = len(mirror) // 2
    fingers = {}
    for index, name in enumerate(mirror):
        x = index * 2.0 + (2.4 if index >= half else 0)
        fingers[name] = place(cell, "pmosHV", x, pmos_y, w=size[name]["w"], l=size[name]["l"],
                              ng="1")
    activ = [shapes_of(cell, fingers[mirror[index]], 1)[0] for index in (0, half - 1, -1)]
    ties = [activ[0].left - TIE_GAP - 1.0, activ[1].right + TIE_GAP, activ[2].right + TIE_GAP]

    top = activ[0].top
    pads = []
    for name, mos in fingers.items():
        source, drain = shapes_of(cell, mos, 8)
        bar = gate_bar(cell, mos)
        tracks.tap("vcc", rail["vcc"], source.center().x)
        if name.startswith("xmpx"):
            tracks.tap("vcc", rail["vcc"], drain.center().x)
            strap(cell, "Metal1", source.left, top, source.right, bar.top)
            strap(cell, "Metal1", source.left, bar.bottom, bar.right, bar.top)
            continue
        pads.append(bar)
        if name.startswith("xmpd"):
            strap(cell, "Metal1", drain.left, top, drain.right, bar.top)
        else:
            tracks.tap("vbias", rail["vbias"], drain.center().x)
    gate = strap(cell, "Metal1", pads[0].left, pads[0].bottom, pads[-1].right, pads[0].top)
    pdac_x = ties[1] + 0.5
    via(cell, "Metal1", "Metal3", pdac_x, gate.center().y, STACK_PAD)
    band = column(cell, tracks, "pdac", pdac_x, [rail["pdac"], gate.center().y])
    label(cell, "Metal3", band.center().x, band.center().y, "pdac")

    # FIXED BRANCH AND PULL-UPS
    drains = {"xmpdu": "pdac", "xmpfu": "pfix", "xmpfix": "pfix", "xmpb2": "vb2", "xmpb3": "d3"}
    x = ties[-1] + 1.0 + TIE_GAP
    devices = {}
    for name, net in drains.items():
        device = size[name]
        mos = place(cell, "pmosHV", x, pmos_y, w=device["w"], l=device["l"],
                    ng=device.get("ng", "1"))
        for number, stripe in enumerate(shapes_of(cell, mos, 8)):
            net_here = net if number % 2 else "vcc"
            tracks.tap(net_here, rail[net_here], stripe.center().x)
        devices[name] = mos
        x = mos.dbbox().right + (1.2 if name == "xmpfu" else 0.4)
    ties.append(shapes_of(cell, devices["xmpb3"], 1)[0].right + TIE_GAP)

    pull_up = [gate_bar(cell, devices[name]) for name in ("xmpdu", "xmpfu")]
    on_late = strap(cell, "Metal1", pull_up[0].left, pull_up[0].bottom,
                    pull_up[1].right, pull_up[1].top)
    label(cell, "Metal1", on_late.center().x, on_late.center().y, "on_late")

    # pfix gates: xmpfix and xmpb2 on one Metal1 bar, the shorter xmpb3 through Metal2
    pfix_x = devices["xmpfu"].dbbox().right + 0.2
    tall = [gate_bar(cell, devices[name]) for name in ("xmpfix", "xmpb2")]
    tall_bar = strap(cell, "Metal1", pfix_x - VIA_PAD / 2, tall[0].bottom,
                     tall[1].right, tall[0].top)
    via(cell, "Metal1", "Metal3", pfix_x, tall_bar.center().y, STACK_PAD)
    short = gate_bar(cell, devices["xmpb3"])
    tracks.tap("pfix", short.center().y, short.left + VIA_PAD / 2)
    band = column(cell, tracks, "pfix", pfix_x,
                  [rail["pfix"], short.center().y, tall_bar.center().y])
    label(cell, "Metal3", band.center().x, band.center().y, "pfix")

    # N-WELL TIES, then one well and one thick-oxide region over the whole band
    for x in ties:
        tie = place(cell, "ntap1", x, pmos_y + 0.2, w="1u", l=f"{top - pmos_y - 1.0:g}u")
        tracks.tap("vcc", rail["vcc"], shapes_of(cell, tie, 8)[0].center().x)
    well = pya.DBox(ties[0] - 0.62, pmos_y - 0.62, ties[-1] + 1.0 + 0.62, top + 1.12)
    cover(cell, NWELL, well)
    cover(cell, THICK_OXIDE, well)

    # QB, four instances side by side with N Rb beside them
    qb = [place(cell, "npn13G2", 4.0 + index * 7.1, npn_y, Nx=size[name]["Nx"])
          for index, name in enumerate(name for name in size if name.startswith("xqb"))]
    for transistor in qb:
        pins = npn_pins(cell, transistor)
        x = pins["c"].center().x
        strap(cell, "Metal1", x - 0.3, pins["c"].bottom, x + 0.3, upper["vbias"])
        tracks.tap("vbias", upper["vbias"], x)
        strap(cell, "Metal1", x - 0.3, lower["bb"], x + 0.3, pins["b"].top)
        tracks.tap("bb", lower["bb"], x)
        emitter(cell, tracks, pins["e"], lower["vss"])
    resistor(cell, tracks, size["xrnb"], qb[-1].dbbox().right + 0.6, 4.1,
             ("bb", lower["bb"]), ("vbias", upper["vbias"]))

    # CASCODE BIAS, Qd2 and R2
    qd2 = place(cell, "npn13G2", 35.0, npn_y, Nx=size["xqd2"]["Nx"])
    link = diode(cell, qd2)
    emitter(cell, tracks, npn_pins(cell, qd2)["e"], lower["vss"])
    end = resistor(cell, tracks, size["xr2"], 39.0, link.center().y,
                   high_net=("vb2", upper["vb2"]))[0]
    strap(cell, "Metal1", link.left, link.bottom, end.right, link.top)

    # BUFFER SINK BIAS, Qd3 over R3r, R3b to vb3
    qd3 = place(cell, "npn13G2", 45.6, npn_y, Nx=size["xqd3"]["Nx"])
    link = diode(cell, qd3)
    pins = npn_pins(cell, qd3)
    x = pins["c"].center().x
    strap(cell, "Metal1", x - 0.3, pins["c"].top, x + 0.3, upper["d3"])
    tracks.tap("d3", upper["d3"], x)
    end = resistor(cell, tracks, size["xr3b"], 49.6, link.center().y,
                   high_net=("vb3", upper["vb3"]))[0]
    strap(cell, "Metal1", link.left, link.bottom, end.right, link.top)
    end = resistor(cell, tracks, size["xr3r"], 40.6, npn_y - microns(size["xr3r"]["l"]) - 0.56,
                   low_net=("vss", lower["vss"]))[-1]
    via(cell, "Metal1", "Metal2", end.center().x, npn_y)
    strap(cell, "Metal2", end.center().x - VIA_PAD / 2, npn_y - 0.3, pins["e"].left, npn_y + 0.3)

    # SLEEP CLAMPS
    # The gate contact is at the bottom, so the source takes a jog to clear it on the way down.
    clamps = {"xmcb": "vbias", "xmcv2": "vb2", "xmcv3": "vb3", "xmcd3": "d3"}
    for index, (name, net) in enumerate(clamps.items()):
        mos = place(cell, "nmosHV", 52.0 + index * 2.6, 4.0, w=size[name]["w"], l=size[name]["l"],
                    ng="1")
        source, drain = shapes_of(cell, mos, 8)
        strap(cell, "Metal1", drain.left, drain.top, drain.right, upper[net])
        tracks.tap(net, upper[net], drain.center().x)
        jog = strap(cell, "Metal1", source.left - 0.52, source.bottom, source.right,
                    source.bottom + 0.3)
        strap(cell, "Metal1", jog.left, lower["vss"], jog.left + 0.26, jog.top)
        tracks.tap("vss", lower["vss"], jog.left + 0.13)
        pad = gate_contact(cell, mos, above=False)[0]
        strap(cell, "Metal1", pad.left, lower["clamp_cascode"], pad.right, pad.top)
        tracks.tap("clamp_cascode", lower["clamp_cascode"], pad.center().x)
        clamp_right = mos.dbbox().right
    cover(cell, THICK_OXIDE, pya.DBox(52.0 - 0.27, 3.0, clamp_right, 6.52))

    # DECOUPLING, beside both bands, top plates reached through TopMetal2
    caps = {}
    for name, y in (("xcb", 0.0), ("xcv3", 39.0)):
        caps[name] = place(cell, "cmim", -8.6 - microns(size[name]["w"]), y,
                           w=size[name]["w"], l=size[name]["l"])
    island_x, vb3_y = -5.5, 45.0
    band = column(cell, tracks, "vbias", -1.4, [upper["vbias"], rail["vbias"]])
    label(cell, "Metal3", band.center().x, band.center().y, "vbias")
    tracks.tap("vbias", upper["vbias"], island_x, lower=None)
    top_plate(cell, caps["xcb"], island_x, upper["vbias"], "Metal2")
    band = column(cell, tracks, "vb3", -3.0, [upper["vb3"]])
    band = strap(cell, "Metal3", band.left, band.bottom, band.right, vb3_y + STRAP / 2)
    strap(cell, "Metal3", island_x, vb3_y - STRAP / 2, band.right, vb3_y + STRAP / 2)
    top_plate(cell, caps["xcv3"], island_x, vb3_y, "Metal3")
    label(cell, "Metal3", band.center().x, band.center().y, "vb3")

    # STRAPS FROM THE PMOS BAND TO THE DEVICE ROW
    x = well.right + 0.6
    for net in ("vb2", "d3"):
        band = column(cell, tracks, net, x, [rail[net], upper[net]])
        x += 0.9
    label(cell, "Metal3", band.center().x - 0.9, band.center().y, "vb2")

    # TIE RING AND VSS
    plates = [capacitor.dbbox() for capacitor in caps.values()]
    ring_box = pya.DBox(min(box.left for box in plates) - CLEARANCE,
                        min([lower["vss"] - 0.6] + [box.bottom for box in plates]) - CLEARANCE,
                        x + CLEARANCE, well.top + CLEARANCE)
    tie_ring(cell, ring_box.left, ring_box.bottom, ring_box.right, ring_box.top)
    for box in plates:
        strap(cell, "Metal5", ring_box.left, box.bottom, box.left, box.top)
        via_stack(cell, "Metal1", "Metal5", ring_box.left - RING_METAL / 2, box.bottom,
                  ring_box.left + RING_METAL / 2, box.top)
    tracks.tap("vss", lower["vss"], ring_box.left, lower=None)   # the stack above lands it
    tracks.tap("vss", lower["vss"], ring_box.right)
    lines = tracks.draw()
    for net, y in (("vss", lower["vss"]), ("clamp_cascode", lower["clamp_cascode"]),
                   ("vcc", rail["vcc"])):
        line = lines[net, y]
        label(cell, "Metal2", line.center().x, line.center().y, net)


# SUPPLY HEADER
HEADER_ROWS = 2
BAND, BAND_GAP = 2.9, 0.4     # Metal2 source and drain bands across the header
BAND_INSET = 0.3
GATE_LINE = 1.3               # Metal2 gate lines at both ends of the fingers
LANDING = 6.0                 # via stacks from the collectors to TopMetal2
LANDING_PITCH = 10.0


def header_bands(left, right):
    """Band columns over the header, left to right, drains first.

    The bands are spread from one inset to the other at BAND_GAP or more. A band past the
    Activ would reach the gate line at the far end of the fingers.
    """
    span = right - left - 2 * BAND_INSET
    count = int((span + BAND_GAP) // (BAND + BAND_GAP))
    pitch = (span - BAND) / (count - 1)
    bands = []
    for index in range(count):
        low = snap(left + BAND_INSET + index * pitch)
        bands.append(("vcc_rf" if index % 2 == 0 else "vcc", low, low + BAND))
    return bands


def band_pads(cell, stripes, low, high):
    """Metal1 pads with a line of Via1 over each stripe, from low to high along it."""
    for stripe in stripes:
        if stripe.width() > stripe.height():
            middle = stripe.center().y
            pad = strap(cell, "Metal1", low, middle - VIA_PAD / 2, high, middle + VIA_PAD / 2)
        else:
            middle = stripe.center().x
            pad = strap(cell, "Metal1", middle - VIA_PAD / 2, low, middle + VIA_PAD / 2, high)
        via_array(cell, pad, 0)


def end_contacts(cell, mos):
    """Poly contacts and Metal1 pads at both ends of every finger of a turned pmosHV.

    The spacings are those of gate_contact, turned with the device. Returns the left and the
    right pads, bottom to top.
    """
    activ = shapes_of(cell, mos, 1)[0]
    pads = ([], [])
    for gate in shapes_of(cell, mos, 5):
        middle = gate.center().y
        for side, edge in enumerate((activ.left - 0.32, activ.right + 0.16)):
            cell.shapes(cell.layout().layer(5, 0)).insert(
                pya.DBox(edge - 0.08, gate.bottom, edge + 0.24, gate.top))
            cell.shapes(cell.layout().layer(6, 0)).insert(
                pya.DBox(edge, middle - 0.08, edge + 0.16, middle + 0.08))
            low, high = (edge - 0.53, edge + 0.21) if side == 0 else (edge - 0.05, edge + 0.69)
            pads[side].append(strap(cell, "Metal1", low, middle - 0.13, high, middle + 0.13))
    return pads


def tap_strip(cell, x1, x2, y):
    """ntap1 strip along the header; returns its Metal1."""
    tie = place(cell, "ntap1", x1, y, w=f"{x2 - x1:g}u", l="1u")
    return shapes_of(cell, tie, 8)[0]


def draw_supply(cell):
    size = schematic_sizes(cell.name)
    header = size["xmh"]
    fingers = int(header["ng"]) // HEADER_ROWS
    finger_w = microns(header["w"]) / int(header["ng"])
    nmos_x, gate_left = 4.0, (11.0, 12.5)
    column_x, keep_y, pull_up_y, tap_y = 13.5, 30.0, 36.8, 9.8
    rf_collector, vcc_collector = (2.0, 9.0), (65.5, 74.5)
    rf_top, vcc_bottom, height = 18.0, 63.5, 80.0
    loop_low, loop_high = 2.5, 4.5

    # KEEPER AND PULL-UP, left of the header in its well
    # The ntap1 column at their left keeps every P+ of both within 20 um of a tie (LU.a).
    pull_up = place(cell, "pmosHV", 21.0, pull_up_y, w=size["xmoff"]["w"], l=size["xmoff"]["l"],
                    ng=size["xmoff"]["ng"])
    pull_up_activ = shapes_of(cell, pull_up, 1)[0]
    column = place(cell, "ntap1", column_x, 13.0, w="1u", l=f"{pull_up_activ.top - 13.0:g}u")
    column_metal = shapes_of(cell, column, 8)[0]
    keep = place(cell, "pmosHV", column_x + 1.0 + TIE_GAP, keep_y, w=size["xmkeep"]["w"],
                 l=size["xmkeep"]["l"], ng="1")
    keep_activ = shapes_of(cell, keep, 1)[0]

    # HEADER, two pmosHV turned so that the fingers run along the leaf
    left = max(keep_activ.right, pull_up_activ.right) + 3.2
    rows = []
    y = tap_y + 1.0 + TIE_GAP
    for _ in range(HEADER_ROWS):
        row = place(cell, "pmosHV", 0.0, 0.0, rotation=1, w=f"{finger_w * fingers:g}u",
                    l=header["l"], ng=f"{fingers}")
        box = shapes_of(cell, row, 1)[0]
        row.transform(pya.DTrans(pya.DVector(snap(left - box.left), snap(y - box.bottom))))
        rows.append(row)
        y += box.height() + 1.0 + 2 * TIE_GAP
    activ = [shapes_of(cell, row, 1)[0] for row in rows]
    right = activ[0].right
    width = math.ceil(right + 6.1)

    # WELL TIES, below, between and above the rows
    ties = [tap_strip(cell, left - 0.5, right + 0.5, y)
            for y in (tap_y, activ[0].top + TIE_GAP, activ[1].top + TIE_GAP)]
    well = pya.DBox(column_x - 0.62, tap_y - 0.62, right + 1.12, activ[1].top + TIE_GAP + 1.62)
    cover(cell, NWELL, well)
    cover(cell, THICK_OXIDE, well)

    # BANDS AND COMBS
    # Each band runs over both rows with a Via1 line on every stripe of its net. A Metal3 tooth
    # doubles it over its whole length and joins the collector of its net.
    stripes = [shapes_of(cell, row, 8) for row in rows]
    for net, low, high in header_bands(left, right):
        if net == "vcc":
            band = strap(cell, "Metal2", low, ties[0].bottom, high, ties[-1].top)
            tooth = strap(cell, "Metal3", low, band.bottom, high, vcc_collector[0])
            for tie in ties:
                via_array(cell, pya.DBox(low, tie.bottom, high, tie.top), 0)
        else:
            band = strap(cell, "Metal2", low, activ[0].bottom, high, activ[1].top)
            tooth = strap(cell, "Metal3", low, rf_collector[1], high, band.top)
        for row_stripes in stripes:
            band_pads(cell, row_stripes[0 if net == "vcc" else 1::2], low, high)
        via_array(cell, band & tooth, 1)

    # GATE LINES at both ends of every finger, joined under the vcc_rf collector
    # The drivers sit at the left. The return strap takes their drive to the right ends, so
    # no finger is driven through its full length of poly.
    lines = []
    for side, edge in ((0, left - 0.56), (1, right + 0.56)):
        bars = []
        for row in rows:
            pads = end_contacts(cell, row)[side]
            x = pads[0].left if side == 0 else pads[0].right - VIA_PAD
            bars.append(strap(cell, "Metal1", x, pads[0].bottom, x + VIA_PAD, pads[-1].top))
            via_array(cell, bars[-1], 0)
        outer = edge - GATE_LINE if side == 0 else edge + GATE_LINE
        lines.append(strap(cell, "Metal2", edge, loop_low, outer, bars[-1].top))
    strap(cell, "Metal2", gate_left[0], loop_low, lines[1].right, loop_high)
    strap(cell, "Metal2", gate_left[0], loop_low, gate_left[1], 48.0)

    # Pull-up sources onto the column, which rises on Metal2 to the vcc collector
    riser = strap(cell, "Metal2", column_x - 0.1, column_metal.bottom, column_x + 1.1,
                  vcc_collector[0] + 2.0)
    via_array(cell, column_metal, 0)
    via_array(cell, pya.DBox(riser.left, vcc_collector[0], riser.right, riser.top), 1)
    pull_up_stripes = shapes_of(cell, pull_up, 8)
    low, high = pull_up_activ.bottom + 0.5, pull_up_activ.top - 0.5
    band_pads(cell, pull_up_stripes[::2], low, high)
    strap(cell, "Metal2", riser.left, low, pull_up_stripes[-2].center().x + VIA_PAD / 2, high)

    # Keeper: source to the column, gate down to the ring
    keep_source, keep_drain = shapes_of(cell, keep, 8)
    strap(cell, "Metal1", column_metal.right - 0.1, keep_source.bottom, keep_source.right,
          keep_source.top)
    keep_gate = gate_contact(cell, keep, above=False)[0]
    middle = keep_gate.center().x
    strap(cell, "Metal1", middle - 0.15, 0.8, middle + 0.15, keep_gate.top)

    # Both drains onto one bar under the pull-up, taken across to the left gate line
    bar_low = pull_up_activ.bottom - 1.2
    for drain in pull_up_stripes[1::2]:
        strap(cell, "Metal1", drain.left, bar_low, drain.right, drain.bottom)
    strap(cell, "Metal1", keep_drain.left, keep_drain.top, keep_drain.right, bar_low + 0.6)
    drain_bar = strap(cell, "Metal1", pull_up_stripes[1].left, bar_low, keep_drain.right,
                      bar_low + 0.6)
    via_array(cell, drain_bar, 0)
    strap(cell, "Metal2", drain_bar.left, bar_low, lines[0].right, bar_low + 0.6)

    # COLLECTORS AND SUPPLY STRAPS
    # Both TopMetal2 straps stay under 30 um tall, so neither needs slits (Slt.c), and the pads
    # at the left lie between them.
    landings = int((width - 6.0 - LANDING) // LANDING_PITCH) + 1
    spacing = (width - 6.0 - LANDING) / (landings - 1)
    for low, high in (rf_collector, vcc_collector):
        strap(cell, "Metal3", 3.0, low, width - 3.0, high)
        for landing in range(landings):
            x = 3.0 + landing * spacing
            middle = (low + high) / 2
            via_stack(cell, "Metal3", "TopMetal2", x, middle - LANDING / 2, x + LANDING,
                      middle + LANDING / 2)
    strap(cell, "TopMetal2", 0, 0, width, rf_top)
    strap(cell, "TopMetal2", 0, vcc_bottom, width, height)
    label(cell, "TopMetal2", width / 2, rf_top / 2, "vcc_rf")
    label(cell, "TopMetal2", width / 2, (vcc_bottom + height) / 2, "vcc")

    # RAIL DISCHARGE
    discharge = place(cell, "nmosHV", nmos_x, 16.0, w=size["xmdis"]["w"], l=size["xmdis"]["l"],
                      ng="1")
    source, drain = shapes_of(cell, discharge, 8)
    strap(cell, "Metal1", 0.8, source.bottom, source.right, source.top)
    strap(cell, "Metal1", drain.left, 8.0, drain.right, drain.bottom)
    via_stack(cell, "Metal1", "Metal3", drain.center().x - 0.45, 8.0, drain.center().x + 0.45,
              10.5)
    pad = gate_contact(cell, discharge)[0]
    via(cell, "Metal1", "Metal3", pad.center().x, pad.center().y, STACK_PAD)
    strap(cell, "Metal3", 0, pad.center().y - STACK_PAD / 2, pad.center().x + STACK_PAD / 2,
          pad.center().y - STACK_PAD / 2 + 2.2)
    label(cell, "Metal3", 1.0, pad.center().y + 0.9, "discharge")

    # SOFT START, the nref mirror under the wake switch
    mirror = place(cell, "nmosHV", nmos_x, 23.0, w=size["xmss2"]["w"], l=size["xmss2"]["l"],
                   ng="2")
    first, middle_stripe, last = shapes_of(cell, mirror, 8)
    bar = gate_bar(cell, mirror, above=False)
    via(cell, "Metal1", "Metal3", bar.center().x, bar.center().y, STACK_PAD)
    strap(cell, "Metal3", 0, bar.center().y - 1.0, bar.center().x + STACK_PAD / 2,
          bar.center().y + 1.0)
    label(cell, "Metal3", 1.0, bar.center().y, "nref")
    rail = first.top + 0.25
    for stripe in (first, last):
        strap(cell, "Metal1", stripe.left, stripe.top, stripe.right, rail + 0.5)
    strap(cell, "Metal1", 0.8, rail, last.right, rail + 0.5)
    via_stack(cell, "Metal1", "Metal3", 0, 27.0, 2.0, 29.0)
    label(cell, "Metal3", 1.0, 28.0, "vss")

    switch = place(cell, "nmosHV", middle_stripe.center().x - 0.15, 41.0, w=size["xmss1"]["w"],
                   l=size["xmss1"]["l"], ng="1")
    ssn, gate_drain = shapes_of(cell, switch, 8)
    x = middle_stripe.center().x
    band_pads(cell, [middle_stripe], middle_stripe.top - 6.0, middle_stripe.top - 0.5)
    band_pads(cell, [ssn], ssn.bottom + 0.5, ssn.bottom + 4.0)
    strap(cell, "Metal2", x - 0.2, middle_stripe.top - 6.0, x + 0.2, ssn.bottom + 4.0)
    band_pads(cell, [gate_drain], ssn.bottom + 5.0, ssn.top - 0.5)
    x = gate_drain.center().x
    strap(cell, "Metal2", x - VIA_PAD / 2, ssn.bottom + 5.0, x + VIA_PAD / 2, ssn.top - 0.5)
    strap(cell, "Metal2", x - VIA_PAD / 2, ssn.bottom + 5.0, gate_left[1], ssn.bottom + 7.0)
    cover(cell, THICK_OXIDE, pya.DBox(nmos_x - 0.27, 15.4, mirror.dbbox().right, 51.6))

    # WAKE, to the switch and the pull-up
    pad = gate_contact(cell, switch)[0]
    via(cell, "Metal1", "Metal3", pad.center().x, pad.center().y, STACK_PAD)
    pull_up_bar = gate_bar(cell, pull_up)
    via(cell, "Metal1", "Metal3", pull_up_bar.center().x, pull_up_bar.center().y, STACK_PAD)
    wake = strap(cell, "Metal3", 0, 56.0, pull_up_bar.center().x + STACK_PAD / 2, 58.0)
    strap(cell, "Metal3", pad.center().x - 0.2, pad.center().y - 0.2, pad.center().x + 0.2,
          wake.bottom)
    label(cell, "Metal3", 1.0, 57.0, "wake")

    # TIE RING
    tie_ring(cell, 0.8, 0.8, width - 0.8, height - 0.8)
# SLEEP SEQUENCER
# One row of hv CMOS gates on single fingers, each nMOS under its pMOS and joined to it by a
# Metal1 gate link. Gate nets run on Metal2 tracks in the gap between the two device rows, and
# Metal3 columns take the ports to pads on the top and bottom edges.
SLEEP_N_TOP = 5.8            # nMOS Activ tops
SLEEP_P_BOTTOM = 8.6         # pMOS Activ bottoms
SLEEP_JOG = 7.0              # drain-to-gate jogs and pin stacks
SLEEP_LOW = 7.6              # gap tracks
SLEEP_HIGH = 8.1
SLEEP_PITCH = 3.33           # keeps neighbouring bottom pads 0.4 um apart
SLEEP_PAD = 2.0
SLEEP_PIECES = 4             # series pieces of the delay resistor


class SleepRow:
    """Gate columns along one row, with the vcc straps drawn once the rail height is known."""

    def __init__(self, cell, size):
        self.cell, self.size = cell, size
        self.vcc, self.activ = [], []

    def column(self, x, nmos, pmos):
        """nMOS hanging from SLEEP_N_TOP under a pMOS standing on SLEEP_P_BOTTOM, gates linked.

        Returns the Metal1 stripes of each device, left to right, and the gate link.
        """
        column, pads = {}, []
        for key, name, device, above in (("n", nmos, "nmosHV", True),
                                         ("p", pmos, "pmosHV", False)):
            params = self.size[name]
            y = SLEEP_N_TOP - microns(params["w"]) if key == "n" else SLEEP_P_BOTTOM
            mos = place(self.cell, device, x, y, w=params["w"], l=params["l"], ng="1")
            column[key] = shapes_of(self.cell, mos, 8)
            self.activ.append(shapes_of(self.cell, mos, 1)[0])
            pads.append(gate_contact(self.cell, mos, above)[0])
        column["gate"] = strap(self.cell, "Metal1", pads[0].left, pads[0].bottom,
                               pads[1].right, pads[1].top)
        return column

    def inverter(self, x, nmos, pmos):
        column = self.column(x, nmos, pmos)
        self.to_vss(column["n"][0])
        self.vcc.append(column["p"][0])
        column["out"] = self.link(column["n"][1], column["p"][1])
        return column

    def link(self, low, high):
        return strap(self.cell, "Metal1", low.left, low.bottom, low.right, high.top)

    def to_vss(self, stripe):
        strap(self.cell, "Metal1", stripe.left, 0, stripe.right, stripe.top)

    def drive(self, driver, load):
        jog(self.cell, driver["out"], load["gate"].right)

    def rail(self, y):
        for stripe in self.vcc:
            strap(self.cell, "Metal1", stripe.left, stripe.bottom, stripe.right, y)


def jog(cell, drain, x):
    """Metal1 at the jog height from a drain line to x."""
    return strap(cell, "Metal1", drain.left, SLEEP_JOG - VIA_PAD / 2, x, SLEEP_JOG + VIA_PAD / 2)


def sleep_stack(cell, x, y):
    """Metal1 to Metal3 at a point, with a Metal1 pad narrow enough to sit on a gate link."""
    via(cell, "Metal1", "Metal2", x, y)
    half = STACK_PAD / 2
    return via_stack(cell, "Metal2", "Metal3", x - half, y - half, x + half, y + half)


def output_stack(cell, drain):
    """Stack on a stub to the right of a drain line, 0.18 um clear of the gate link beside it."""
    x = drain.center().x + 0.5
    jog(cell, drain, x + VIA_PAD / 2)
    sleep_stack(cell, x, SLEEP_JOG)
    return x, SLEEP_JOG


def input_stack(cell, column):
    x = column["gate"].center().x
    sleep_stack(cell, x, SLEEP_JOG)
    return x, SLEEP_JOG


def sleep_pad(cell, name, x, edge, inward, reach=None, width=SLEEP_PAD):
    """Metal3 pad growing inward (+1 up, -1 down) from an edge, with a column to height reach."""
    inner = edge + inward * SLEEP_PAD
    pad = strap(cell, "Metal3", x - width / 2, edge, x + width / 2, inner)
    if reach is not None:
        strap(cell, "Metal3", x - STRAP / 2, inner, x + STRAP / 2, reach)
    label(cell, "Metal3", pad.center().x, pad.center().y, name)
    return pad


def draw_sleep(cell):
    size = schematic_sizes(cell.name)
    tracks = Tracks(cell)
    row = SleepRow(cell, size)
    bottom_pins, top_pins = {}, {}

    # DELAY CAPACITOR
    # Nothing of Metal1 to Metal4 lies under it, so the top plate leaves on TopMetal1 for a
    # stack beside it.
    cdl = place(cell, "cmim", 2.6, 2.6, w=size["xcdl"]["w"], l=size["xcdl"]["l"])
    plate = cdl.dbbox()
    stack_x = plate.right + 0.8
    strap(cell, "TopMetal1", plate.right - 2.0, SLEEP_HIGH - 1.0, stack_x + 2.0, SLEEP_HIGH + 1.0)
    via_stack(cell, "Metal2", "TopMetal1", stack_x, SLEEP_HIGH - 1.0, stack_x + 2.0,
              SLEEP_HIGH + 1.0)
    tracks.tap("dly", SLEEP_HIGH, stack_x + 1.0, lower=None)

    # DELAY RESISTOR, right to left from sleep, the pieces joined at alternate ends
    rdl = size["xrdl"]
    piece = snap(microns(rdl["l"]) / SLEEP_PIECES)
    if abs(piece * SLEEP_PIECES - microns(rdl["l"])) > GRID / 2:
        raise RuntimeError(f"xrdl's {rdl['l']} does not split into {SLEEP_PIECES} pieces on the grid")
    ends = []
    for index in range(SLEEP_PIECES):
        x = stack_x + 3.0 + (SLEEP_PIECES - 1 - index) * 2.0
        body = place(cell, "rppd", x, 8.9, w=rdl["w"], l=f"{piece:g}u", b=rdl["b"])
        ends.append(shapes_of(cell, body, 8))
    for index in range(SLEEP_PIECES - 1):
        end = 1 - index % 2
        near, far = ends[index + 1][end], ends[index][end]
        strap(cell, "Metal1", near.left, near.bottom, far.right, near.top)
    for end, net, y in ((ends[0][0], "sleep", SLEEP_LOW), (ends[-1][0], "dly", SLEEP_HIGH)):
        strap(cell, "Metal1", end.left, y - VIA_PAD / 2, end.right, end.top)
        tracks.tap(net, y, end.center().x)
    resistor_middle = (ends[-1][0].left + ends[0][0].right) / 2

    # DELAY CHAIN AND PD BUFFER
    x_of = [ends[0][0].right + 3.0 + index * SLEEP_PITCH for index in range(24)]
    dly1 = row.inverter(x_of[0], "xmdl1n", "xmdl1p")
    dly2 = row.inverter(x_of[1], "xmdl2n", "xmdl2p")
    dly3 = row.inverter(x_of[2], "xmdl3n", "xmdl3p")
    tracks.tap("dly", SLEEP_HIGH, dly1["gate"].center().x)
    row.drive(dly1, dly2)
    row.drive(dly2, dly3)
    bottom_pins["clamp_base"] = output_stack(cell, dly2["out"])
    bottom_pins["on_late"] = output_stack(cell, dly3["out"])

    pd1 = row.inverter(x_of[3], "xmpd1n", "xmpd1p")
    pd2 = row.inverter(x_of[4], "xmpd2n", "xmpd2p")
    pd3 = row.inverter(x_of[5], "xmpd3n", "xmpd3p")
    top_pins["pd"] = input_stack(cell, pd1)
    row.drive(pd1, pd2)
    row.drive(pd2, pd3)
    tracks.tap("sleep", SLEEP_LOW, pd3["gate"].center().x)
    bottom_pins["wake"] = output_stack(cell, pd3["out"])

    # RAIL DETECT
    detect = row.inverter(x_of[6], "xmrdn", "xmrdp")
    bottom_pins["vcc_rf"] = input_stack(cell, detect)

    # LATE CLAMP, holdb = NAND(rail_low, clamp_base)
    # hn is bridged on Metal1 between the two nMOS, and a track joins the pMOS drains.
    low = row.column(x_of[7], "xmhnb", "xmhpb")
    high = row.column(x_of[8], "xmhna", "xmhpa")
    row.to_vss(low["n"][0])
    row.vcc += [low["p"][0], high["p"][0]]
    bridge_y = SLEEP_N_TOP - 1.0
    strap(cell, "Metal1", low["n"][1].left, bridge_y - 0.15, high["n"][0].right, bridge_y + 0.15)
    high["out"] = row.link(high["n"][1], high["p"][1])
    for stripe in (low["p"][1], high["p"][1]):
        tracks.tap("holdb", SLEEP_P_BOTTOM + 0.4, stripe.center().x)
    row.drive(detect, low)
    hold = row.inverter(x_of[9], "xmh2n", "xmh2p")
    row.drive(high, hold)
    bottom_pins["clamp_cascode"] = output_stack(cell, hold["out"])

    # Q1 BASE CLAMP, q1b = NOR(clamp_base, rail_low)
    # q1p is bridged on Metal1 between the two pMOS, and a track joins the nMOS drains.
    first = row.column(x_of[10], "xmq1na", "xmq1pa")
    second = row.column(x_of[11], "xmq1nb", "xmq1pb")
    row.link(first["n"][0], first["p"][0])
    row.to_vss(first["n"][1])
    row.to_vss(second["n"][0])
    row.vcc.append(second["p"][1])
    bridge_y = SLEEP_P_BOTTOM + 0.5
    strap(cell, "Metal1", first["p"][1].left, bridge_y - 0.15, second["p"][0].right,
          bridge_y + 0.15)
    out = second["n"][1]
    second["out"] = strap(cell, "Metal1", out.left, out.bottom, out.right, SLEEP_JOG)
    for stripe in (first["n"][0], out):
        tracks.tap("q1b", SLEEP_N_TOP - 0.5, stripe.center().x)
    clamp = row.inverter(x_of[12], "xmq12n", "xmq12p")
    row.drive(second, clamp)
    bottom_pins["clamp_q1"] = output_stack(cell, clamp["out"])

    for column in (dly3, high, first):
        tracks.tap("clamp_base", SLEEP_HIGH, column["gate"].center().x)
    for column in (low, second):
        tracks.tap("rail_low", SLEEP_LOW, column["gate"].center().x)

    # TRIM BUFFERS
    for bit in range(4):
        inner = row.inverter(x_of[13 + 2 * bit], f"xmt{bit}an", f"xmt{bit}ap")
        outer = row.inverter(x_of[14 + 2 * bit], f"xmt{bit}bn", f"xmt{bit}bp")
        row.drive(inner, outer)
        top_pins[f"trim{bit}"] = input_stack(cell, inner)
        bottom_pins[f"t{bit}"] = output_stack(cell, outer["out"])

    # GAIN SETTING DRIVE
    band = row.inverter(x_of[21], "xmlban", "xmlbap")
    rl_drive = row.inverter(x_of[22], "xmrlgn", "xmrlgp")
    rf_drive = row.inverter(x_of[23], "xmrfgn", "xmrfgp")
    top_pins["lowband"] = input_stack(cell, band)
    row.drive(band, rl_drive)
    for column in (rl_drive, rf_drive):
        tracks.tap("lowbandb", SLEEP_LOW, column["gate"].center().x)
    bottom_pins["rl_gate"] = output_stack(cell, rl_drive["out"])
    bottom_pins["rf_gate"] = output_stack(cell, rf_drive["out"])

    # VCC WELL, the ntap strip and rail over the whole row
    left = min(box.left for box in row.activ)
    right = max(box.right for box in row.activ)
    p_top = max(box.top for box in row.activ)
    strip = place(cell, "ntap1", left, p_top + TIE_GAP, w=f"{right - left:g}u", l="1u")
    strip_activ = shapes_of(cell, strip, 1)[0]
    rail = strip_activ.center().y
    row.rail(rail)
    rail_line = strap(cell, "Metal1", left - 0.5, rail - RING_METAL / 2, right + 0.5,
                      rail + RING_METAL / 2)
    well = pya.DBox(left, SLEEP_P_BOTTOM, right, strip_activ.top).enlarged(0.62, 0.62)
    cover(cell, NWELL, well)

    # REFERENCE SWITCH, in its own well on iref, over the nref pull-down
    # The two gates share the first gate link, and the pull-down's drain runs straight up
    # to the switch's first drain.
    switch_x = well.right + 2.0 + 0.62
    params = size["xmsw"]
    fingers = 4
    switch = place(cell, "pmosHV", switch_x, SLEEP_P_BOTTOM, w=params["w"], l=params["l"],
                   ng=f"{fingers}")
    params = size["xmnc"]
    pull = place(cell, "nmosHV", switch_x, SLEEP_N_TOP - microns(params["w"]),
                 w=params["w"], l=params["l"], ng="1")
    stripes, pull_stripes = shapes_of(cell, switch, 8), shapes_of(cell, pull, 8)
    pads = gate_contact(cell, switch, above=False)
    pull_pad = gate_contact(cell, pull)[0]
    strap(cell, "Metal1", pull_pad.left, pull_pad.bottom, pull_pad.right, pads[0].top)
    for pad in pads:
        tracks.tap("clamp_base", SLEEP_HIGH, pad.center().x)
    row.to_vss(pull_stripes[0])
    drain = row.link(pull_stripes[1], stripes[1])
    for stripe in stripes[1::2]:
        tracks.tap("nref", SLEEP_P_BOTTOM + 0.4, stripe.center().x)
    pull_activ = shapes_of(cell, pull, 1)[0]
    sleep_stack(cell, drain.center().x, pull_activ.center().y)
    bottom_pins["nref"] = (drain.center().x, pull_activ.center().y)

    activ = shapes_of(cell, switch, 1)[0]
    tie = place(cell, "ntap1", activ.right + TIE_GAP, activ.bottom, w="1u",
                l=f"{activ.height():g}u")
    tie_activ, tie_metal = shapes_of(cell, tie, 1)[0], shapes_of(cell, tie, 8)[0]
    bar_y = activ.top + 0.6
    bar = strap(cell, "Metal1", stripes[0].left, bar_y - 0.2, tie_metal.right, bar_y + 0.2)
    for stripe in stripes[::2] + [tie_metal]:
        strap(cell, "Metal1", stripe.left, stripe.bottom, stripe.right, bar.top)
    via(cell, "Metal1", "Metal3", activ.center().x, bar_y, STACK_PAD)
    top_pins["iref"] = (activ.center().x, bar_y)
    switch_well = pya.DBox(activ.left, activ.bottom, tie_activ.right,
                           activ.top).enlarged(0.62, 0.62)
    cover(cell, NWELL, switch_well)
    cover(cell, THICK_OXIDE, pya.DBox(well.left, min(box.bottom for box in row.activ) - 0.52,
                                      switch_well.right, well.top))

    # TIE RING, the row's vss rail along its bottom side
    ring = pya.DBox(0, 0, switch_well.right + CLEARANCE, plate.top + CLEARANCE)
    tie_ring(cell, ring.left, ring.bottom, ring.right, ring.top)
    strap(cell, "Metal5", ring.left - RING_METAL / 2, plate.bottom, plate.left, plate.top)
    via_stack(cell, "Metal1", "Metal5", ring.left - RING_METAL / 2, plate.bottom,
              ring.left + RING_METAL / 2, plate.top)

    # PADS
    bottom, top = ring.bottom - RING_METAL / 2, ring.top + RING_METAL / 2
    for name, (x, y) in bottom_pins.items():
        sleep_pad(cell, name, x, bottom, 1, y)
    for name, (x, y) in top_pins.items():
        sleep_pad(cell, name, x, top, -1, y)
    supply = 2 * SLEEP_PAD
    via_stack(cell, "Metal1", "Metal3", resistor_middle - supply / 2, bottom,
              resistor_middle + supply / 2, ring.bottom + RING_METAL / 2)
    sleep_pad(cell, "vss", resistor_middle, bottom, 1, width=supply)
    vcc_x = x_of[0] + 1.5
    via_stack(cell, "Metal1", "Metal3", vcc_x - SLEEP_PAD / 2, rail_line.bottom,
              vcc_x + SLEEP_PAD / 2, rail_line.top)
    strap(cell, "Metal3", vcc_x - SLEEP_PAD / 2, rail_line.bottom, vcc_x + SLEEP_PAD / 2, top)
    sleep_pad(cell, "vcc", vcc_x, top, -1, width=supply)
    tracks.draw()


# HARD MACRO HELPERS
DRAWERS = {}          # leaf name to its draw function, filled by main
SPACE = {"Metal1": 0.18, "Metal2": 0.21, "Metal3": 0.21, "Metal4": 0.21, "Metal5": 0.21,
         "TopMetal1": 1.64, "TopMetal2": 2.0}
STACK_SIDE = {"Metal2": 0.5, "Metal3": 0.5, "Metal4": 0.5, "Metal5": 0.5, "TopMetal1": 1.7,
              "TopMetal2": 2.2}
WIRE = 0.4            # Metal3 and Metal4 signal straps between leaves


class Leaf:
    """A drawn leaf placed in the core, with its labelled pads in the core's frame."""

    def __init__(self, core, name, left, bottom):
        layout = core.layout()
        cell = layout.create_cell(name)
        DRAWERS[name](cell)
        box = cell.dbbox()
        self.cell, self.name, self.layout = cell, name, layout
        self.offset = pya.DVector(snap(left - box.left), snap(bottom - box.bottom))
        self.instance = core.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(self.offset)))
        self.own = box

    @property
    def box(self):
        return self.own.moved(self.offset)

    def move(self, dx, dy):
        shift = pya.DVector(snap(dx), snap(dy))
        self.instance.transform(pya.DTrans(shift))
        self.offset += shift
        return self

    def pad(self, port):
        """Metal, bounding box and shape of the labelled pad, in the core's frame."""
        layout = self.layout
        for metal, number in METAL_LAYER.items():
            labels = layout.find_layer(number, LABEL_DATATYPE)
            if labels is None:
                continue
            for text in self.cell.shapes(labels).each():
                if text.text.string != port:
                    continue
                point = text.text.trans.disp
                drawn = pya.Region(self.cell.shapes(layout.layer(number, 0))).merged()
                for polygon in drawn.each():
                    if polygon.inside(point):
                        shift = pya.DCplxTrans(self.offset).to_itrans(layout.dbu)
                        shape = pya.Region(polygon).transformed(shift)
                        return metal, shape.bbox().to_dtype(layout.dbu), shape
        raise SystemExit(f"jaslna_layout: {self.name} has no labelled pad {port}")


def leaf_shapes(core, metal, box):
    """The placed leaves' drawn shapes on one metal within a box grown by the metal's space."""
    layout = core.layout()
    index = layout.find_layer(METAL_LAYER[metal], 0)
    grow = SPACE[metal] + 0.005
    search = box.enlarged(grow, grow).to_itype(layout.dbu)
    region = pya.Region()
    if index is None:
        return region
    for instance in core.each_inst():
        child = layout.cell(instance.cell_index)
        local = search.transformed(instance.trans.inverted())
        region += pya.Region(child.begin_shapes_rec_touching(index, local)).transformed(instance.trans)
    return region.merged() & pya.Region(search)


class Checker:
    """Records every core strap that comes within a space of a leaf shape off its own pads."""

    def __init__(self, core):
        self.core, self.problems = core, []

    def clear(self, metal, box, net, allowed=()):
        near = leaf_shapes(self.core, metal, box)
        dbu = self.core.layout().dbu
        for own in allowed:
            near -= own.sized(round(SPACE[metal] / dbu) + 10)
        if not near.is_empty():
            where = near.bbox().to_dtype(dbu)
            self.problems.append(f"{net} on {metal} over {box} comes near {where}")
        return box


def spans(low, high, size, step=0.1):
    """Lower edges of a window of size sliding from low to high, or one centred window."""
    if size >= high - low - 1e-6:
        return [(low + high - size) / 2]
    count = int((high - low - size) / step + 1e-6)
    return [low + index * step for index in range(count + 1)] + [high - size]


def landing(core, check, leaf, port, top, near=None, side=None):
    """Via stack from a port's pad up to a metal, at the spot of the pad nearest to near where
    every metal above the pad's keeps its space from the leaf's shapes."""
    metal, pad, shape = leaf.pad(port)
    low, high = METALS.index(metal), METALS.index(top)
    if high <= low:
        return pad
    side = side or STACK_SIDE[top]
    # A narrow pad still gets 0.4 um of each metal, for the Metal2 to Metal4 minimum areas.
    width, height = max(min(side, pad.width()), 0.4), max(min(side, pad.height()), 0.4)
    if high >= METALS.index("TopMetal1"):
        width = height = side
    target = near or (pad.center().x, pad.center().y)
    dbu = core.layout().dbu
    spots = [pya.DBox(x, y, x + width, y + height)
             for x in spans(pad.left, pad.right, width) for y in spans(pad.bottom, pad.top, height)]
    spots.sort(key=lambda box: abs(box.center().x - target[0]) + abs(box.center().y - target[1]))
    # A small pad is tried whole first, then along its top, which carries a gate bar over its
    # contact pads, so that the stack leaves no notch against the pad's own edges.
    if pad.width() * pad.height() < 4.0 and high < METALS.index("TopMetal1"):
        whole = pad.enlarged(max(0.0, (0.4 - pad.width()) / 2), max(0.0, (0.4 - pad.height()) / 2))
        bar = pya.DBox(whole.left, pad.top - VIA_PAD, whole.right, pad.top - VIA_PAD + 0.4)
        spots[:0] = [whole, bar]
    for box in spots:
        area = pya.Region(box.to_itype(dbu))
        on_pad = (area & shape).area() >= min(area.area(), shape.area()) // 2
        spill = leaf_shapes(core, metal, box) - shape.sized(round(SPACE[metal] / dbu) + 10)
        if on_pad and spill.is_empty() and all(leaf_shapes(core, METALS[level], box).is_empty()
                                    for level in range(low + 1, high + 1)):
            return via_stack(core, metal, top, box.left, box.bottom, box.right, box.top)
    check.problems.append(f"{leaf.name}.{port}: no clear spot on its pad for a stack to {top}")
    box = spots[0]
    return via_stack(core, metal, top, box.left, box.bottom, box.right, box.top)


def wire(core, check, net, points, allowed=(), width=WIRE):
    """Straight straps through the points: Metal4 where a step is vertical, Metal3 where it is
    horizontal, with a via at every bend. The ends sit on stacks that reach both metals."""
    half = width / 2
    for (x1, y1), (x2, y2) in zip(points, points[1:]):
        metal = "Metal4" if abs(x1 - x2) < 1e-6 else "Metal3"
        if abs(x1 - x2) > 1e-6 and abs(y1 - y2) > 1e-6:
            raise SystemExit(f"jaslna_layout: {net} has a slanted step")
        box = strap(core, metal, min(x1, x2) - half, min(y1, y2) - half,
                    max(x1, x2) + half, max(y1, y2) + half)
        check.clear(metal, box, net, allowed)
    for x, y in points[1:-1]:
        via(core, "Metal3", "Metal4", x, y)


def drop(core, bottom, x, y):
    """A 2.2 um stack from a line's metal up to a TopMetal2 rail, centred at (x, y)."""
    return via_stack(core, bottom, "TopMetal2", x - 1.1, y - 1.1, x + 1.1, y + 1.1)


def pin(core, metal, box, name):
    """A macro pin: its metal over the box at the core's edge, labelled at the centre."""
    shape = strap(core, metal, box.left, box.bottom, box.right, box.top)
    label(core, metal, shape.center().x, shape.center().y, name)
    return shape


def bias_ring_stacks(bias):
    """Heights in the core at which the bias leaf's left ring has its stacks up to Metal5."""
    layout = bias.layout
    index = layout.find_layer(METAL_LAYER["Metal5"], 0)
    edge = pya.DBox(bias.own.left, bias.own.bottom, bias.own.left + 1.6, bias.own.top)
    region = pya.Region(bias.cell.begin_shapes_rec_touching(index, edge.to_itype(layout.dbu)))
    region &= pya.Region(edge.to_itype(layout.dbu))
    return [polygon.bbox().to_dtype(layout.dbu).moved(bias.offset).center().y - 1.1
            for polygon in region.merged().each()]


# HARD MACRO
def draw_core(cell):
    check = Checker(cell)
    strap_width = 14.0                   # vcc_rf, vss and vcc on TopMetal2
    edge = strap_width + 4.0             # the left vss strap and the gap beside it

    # SIGNAL ROW, the gain stage, its load and the follower along one collector strap
    gain = Leaf(cell, "jaslna_gain", edge, 24.0)
    col_bus = gain.pad("col")[1]
    col_y = col_bus.bottom + 1.1
    load = Leaf(cell, "jaslna_load", gain.box.right + 4.0, 0.0)
    load.move(0.0, col_y - load.pad("col")[1].center().y)
    buffer = Leaf(cell, "jaslna_buffer", load.box.right + 4.0, 0.0)
    buffer.move(0.0, col_y - buffer.pad("col")[1].center().y)

    # RAIL, then the bias and control leaves beyond it and the decoupling between rail and header
    rail = max(gain.box.top, buffer.box.top) + 3.0
    channel = rail + strap_width + 6.0   # Metal3 tracks run under the rail and up to here
    bias = Leaf(cell, "jaslna_bias", edge, channel)
    dac = Leaf(cell, "jaslna_dac", edge, bias.box.top + 6.0)
    sleep = Leaf(cell, "jaslna_sleep", edge, dac.box.top + 6.0)
    risers = max(bias.box.right, sleep.box.right) + 3.0
    decap = Leaf(cell, "jaslna_decap", risers + 6.0, channel)
    supply = Leaf(cell, "jaslna_supply", 0.0, decap.box.top + 4.0)
    supply.move(decap.box.right - supply.box.right, 0.0)
    right = max(decap.box.right, buffer.box.right) + 6.0
    top = max(supply.box.top, sleep.box.top) + 6.0     # TM2.bR between the two vcc straps
    width, height = right + strap_width, top + strap_width

    # Columns over the gain stage's array, where it has nothing on Metal3 and Metal4
    column = {name: gain.box.left + 118.0 + offset for name, offset in
              (("vbias", 8.0), ("clamp_q1", 10.0), ("rf_gate", 12.0),
               ("clamp_cascode", 69.0), ("vb2", 71.0))}

    # COLLECTOR, TopMetal2 from the end of the bus over Cd to the load and on to the follower
    ends = [landing(cell, check, gain, "col", "TopMetal2", near=(col_bus.right - 6.0, col_y)),
            landing(cell, check, load, "col", "TopMetal2", near=(load.box.left + 2.0, col_y)),
            landing(cell, check, buffer, "col", "TopMetal2", near=(buffer.box.left + 2.0, col_y))]
    strap(cell, "TopMetal2", ends[0].left, ends[0].bottom, ends[-1].right, ends[0].top)

    # RF PINS
    _, plate, _ = gain.pad("in")
    pin(cell, "TopMetal1", pya.DBox(0.0, plate.center().y - 3.0, plate.left + 3.0,
                                    plate.center().y + 3.0), "gin")
    _, out, _ = buffer.pad("out")
    pin(cell, "Metal5", pya.DBox(out.left, out.bottom, width, out.top), "rfout")
    tap = landing(cell, check, load, "tap", "TopMetal1", side=5.0)
    _, tap_pad, _ = load.pad("tap")
    pin(cell, "TopMetal1", pya.DBox(tap_pad.left, 0.0, tap_pad.right, tap.top), "tap")

    # VCC_RF, a rail under the decoupling, joined to the header and to every leaf on it
    strap(cell, "TopMetal2", edge - 4.0 + 2.0, rail, decap.box.right, rail + strap_width)
    _, row, _ = decap.pad("vcc_rf")
    _, follower, _ = buffer.pad("vcc_rf")
    for x in (decap.box.left + 20.0, decap.box.center().x, decap.box.right - 40.0):
        # each link is its own finger of the rail, so no plate passes the 30 um slit limit
        if x + 20.0 < follower.left - 10.0 or x > follower.right + 10.0:
            strap(cell, "TopMetal2", x, rail, x + 20.0, row.bottom + 30.0)
    _, header, _ = supply.pad("vcc_rf")
    for x in (supply.box.left + 10.0, supply.box.left + 50.0):
        strap(cell, "TopMetal2", x, row.top - 30.0, x + 20.0, header.bottom + 10.0)
    strap(cell, "TopMetal2", follower.left, follower.bottom, follower.right, row.bottom + 30.0)
    lp_left = tap_pad.right + 2.0
    pin(cell, "TopMetal1", pya.DBox(lp_left, 0.0, lp_left + 10.0, rail + strap_width), "vcc_rf")
    via_stack(cell, "TopMetal1", "TopMetal2", lp_left, rail, lp_left + 10.0, rail + strap_width)
    well = landing(cell, check, gain, "vcc_rf", "Metal4")
    wire(cell, check, "vcc_rf", [(well.center().x, well.center().y),
                                 (well.center().x, rail + 3.0)])
    drop(cell, "Metal4", well.center().x, rail + 3.1)

    # VSS, TopMetal2 along the left, bottom and right edges, onto every leaf's ring
    pin(cell, "TopMetal2", pya.DBox(0.0, 0.0, strap_width, height), "vss")
    strap(cell, "TopMetal2", 0.0, 0.0, width, strap_width)
    strap(cell, "TopMetal2", right, 0.0, width, height)
    # Q1's emitter strap straight down to the bottom strap, clear of the columns over the array
    _, emitters, _ = gain.pad("vss")
    return_top = emitters.bottom + 3.4
    stack = via_stack(cell, "Metal2", "TopMetal2", column["rf_gate"] + 2.0, emitters.bottom + 0.2,
                      column["clamp_cascode"] - 2.0, return_top)
    middle = stack.center().x
    strap(cell, "TopMetal2", stack.left, strap_width, middle - 1.0, return_top)
    strap(cell, "TopMetal2", middle + 1.0, strap_width, stack.right, return_top)
    _, follower_vss, _ = buffer.pad("vss")
    for x in (follower_vss.left + 10.0, follower_vss.right - 40.0):
        strap(cell, "TopMetal2", x, strap_width - 1.0, x + 28.0, follower_vss.bottom + 5.0)
    ring = load.box
    x = (load.pad("col")[1].right + tap_pad.left) / 2
    box = pya.DBox(x - 1.1, ring.bottom, x + 1.1, ring.bottom + 2.2)
    for metal in METALS[1:5]:
        check.clear(metal, box, "vss at jaslna_load")
    via_stack(cell, "Metal1", "TopMetal2", box.left, box.bottom, box.right, box.top)
    strap(cell, "TopMetal2", box.left, strap_width - 1.0, box.right, box.top)
    # The ring stacks of the decoupling, the bias leaf and the sleep leaf reach Metal5, so only the
    # vias above them are added there.
    ring = decap.box
    for y in (ring.bottom + 20.0, ring.center().y, ring.top - 22.0):
        box = pya.DBox(ring.right - 1.6, y, ring.right + 0.6, y + 2.2)
        via_stack(cell, "Metal5", "TopMetal2", box.left, box.bottom, box.right, box.top)
        strap(cell, "TopMetal2", box.left, box.bottom, right + 1.0, box.top)
    for leaf, spots in ((bias, bias_ring_stacks(bias)), (sleep, None)):
        ring = leaf.box
        spots = spots or [ring.bottom + 4.0 + index * (ring.height() - 10.0) / 2 for index in range(3)]
        for y in spots:
            box = pya.DBox(ring.left - 1.2, y, ring.left + 1.0, y + 2.2)   # TM1.b to the plates
            via_stack(cell, "Metal5", "TopMetal2", box.left, box.bottom, box.right, box.top)
            strap(cell, "TopMetal2", strap_width - 1.0, box.bottom, box.right, box.top)
    _, column_vss, _ = dac.pad("vss")
    for y in (column_vss.bottom + 2.0, column_vss.center().y, column_vss.top - 2.5):
        stub = strap(cell, "Metal3", strap_width + 0.5, y, column_vss.right, y + 0.5)
        check.clear("Metal3", pya.DBox(stub.left, stub.bottom, column_vss.left, stub.top),
                    "vss at jaslna_dac")
        via_stack(cell, "Metal3", "TopMetal2", strap_width - 1.0, y - 0.85, strap_width + 1.2, y + 1.35)

    # VCC, TopMetal2 along the top edge, onto the header's strap, the bias and the sleep leaf
    pin(cell, "TopMetal2", pya.DBox(edge, top, right - 6.0, height), "vcc")
    _, source, _ = supply.pad("vcc")
    for x in range(4):
        left = source.left + 10.0 + x * (source.width() - 40.0) / 3
        strap(cell, "TopMetal2", left, source.top - 2.0, left + 20.0, top + 2.0)

    # BIAS AND CONTROL LINES
    # Verticals run on Metal4 and horizontals on Metal3. Lines to the signal row take a track each
    # in the channel under the rail, and drop into the gain stage through columns over its array,
    # which has nothing on Metal3 or Metal4.
    def lift(leaf, port, near=None):
        box = landing(cell, check, leaf, port, "Metal4", near=near)
        return box.center().x, box.center().y

    def pads(*ends):
        return [leaf.pad(port)[2] for leaf, port in ends]

    track = iter([channel - 0.8 - 0.9 * index for index in range(40)])

    def into_gain(net, source, sources, target, near):
        y = next(track)
        x_column = column[net]
        end = lift(gain, target, near=near)
        wire(cell, check, net, [source, (source[0], y), (x_column, y), (x_column, end[1]), end],
             pads(*sources, (gain, target)))
        return y

    # from the bias leaf
    _, vbias_pad, _ = bias.pad("vbias")
    into_gain("vbias", lift(bias, "vbias", near=(vbias_pad.center().x, vbias_pad.bottom)),
              [(bias, "vbias")], "vbias", None)
    _, vb2_pad, _ = bias.pad("vb2")
    into_gain("vb2", lift(bias, "vb2", near=(vb2_pad.center().x, vb2_pad.bottom)),
              [(bias, "vb2")], "vb2", None)
    _, vb3_pad, _ = bias.pad("vb3")
    start = lift(bias, "vb3", near=(vb3_pad.right, vb3_pad.bottom))
    end = lift(buffer, "vb3", near=(buffer.pad("vb3")[1].center().x, buffer.box.top))
    y = next(track)
    wire(cell, check, "vb3", [start, (start[0], y), (end[0], y), end],
         pads((bias, "vb3"), (buffer, "vb3")))

    # from the sleep leaf to the signal row
    low_pads = {}
    for net in ("clamp_q1", "rf_gate", "clamp_cascode", "rl_gate"):
        _, box, _ = sleep.pad(net)
        low_pads[net] = lift(sleep, net, near=(box.center().x, box.bottom))
    into_gain("clamp_q1", low_pads["clamp_q1"], [(sleep, "clamp_q1")], "clamp_q1", None)
    into_gain("rf_gate", low_pads["rf_gate"], [(sleep, "rf_gate")], "rf_gate", None)
    y = into_gain("clamp_cascode", low_pads["clamp_cascode"], [(sleep, "clamp_cascode")],
                  "clamp_cascode", None)
    _, bias_clamp, _ = bias.pad("clamp_cascode")
    start = lift(bias, "clamp_cascode", near=(bias_clamp.right - 2.0, bias_clamp.center().y))
    wire(cell, check, "clamp_cascode", [start, (start[0], y)], pads((bias, "clamp_cascode")))
    via(cell, "Metal3", "Metal4", start[0], y)
    _, gate_pad, _ = load.pad("rl_gate")
    end = lift(load, "rl_gate", near=(gate_pad.center().x, gate_pad.top))
    y = next(track)
    source = low_pads["rl_gate"]
    wire(cell, check, "rl_gate", [source, (source[0], y), (end[0], y), end],
         pads((sleep, "rl_gate"), (load, "rl_gate")))

    # vcc_rf of the sleep leaf, down to the rail
    _, rail_pad, _ = sleep.pad("vcc_rf")
    start = lift(sleep, "vcc_rf", near=(rail_pad.center().x, rail_pad.bottom))
    wire(cell, check, "vcc_rf", [start, (start[0], rail + 3.0)], pads((sleep, "vcc_rf")))
    drop(cell, "Metal4", start[0], rail + 3.1)

    # between the bias leaf and the DAC, and from the sleep leaf to both
    gap = iter([bias.box.top + 0.9 * (index + 1) for index in range(6)])
    for net in ("pdac", "pfix"):
        _, box, _ = bias.pad(net)
        start = lift(bias, net, near=(box.center().x, box.top))
        _, target, _ = dac.pad(net)
        end = lift(dac, net, near=(target.center().x, target.bottom))
        y = next(gap)
        wire(cell, check, net, [start, (start[0], y), (end[0], y), end], pads((bias, net), (dac, net)))
    _, box, _ = sleep.pad("on_late")
    start = lift(sleep, "on_late", near=(box.center().x, box.bottom))
    end = lift(bias, "on_late")
    y = next(gap)
    wire(cell, check, "on_late", [start, (start[0], y), (end[0], y), end],
         pads((sleep, "on_late"), (bias, "on_late")))
    for net in ("t0", "t1", "t2", "t3"):
        _, box, _ = sleep.pad(net)
        start = lift(sleep, net, near=(box.center().x, box.bottom))
        end = landing(cell, check, dac, net, "Metal3").center()
        wire(cell, check, net, [start, (start[0], end.y), (end.x, end.y)],
             pads((sleep, net), (dac, net)))

    # from the sleep leaf to the header's drive, past the right of the sleep leaf
    below = iter([sleep.box.bottom - 0.9 * (index + 1) for index in range(5)])
    riser = iter([sleep.box.right + 2.0 + 1.5 * index for index in range(4)])
    for net, target in (("nref", "nref"), ("wake", "wake"), ("clamp_base", "discharge")):
        _, box, _ = sleep.pad(net)
        start = lift(sleep, net, near=(box.center().x, box.bottom))
        _, entry, _ = supply.pad(target)
        end = lift(supply, target, near=(entry.left + 1.0, entry.top - 1.0))
        y, x = next(below), next(riser)
        wire(cell, check, net, [start, (start[0], y), (x, y), (x, end[1]), end],
             pads((sleep, net), (supply, target)))
        if net == "nref":
            end = lift(dac, "nref", near=(dac.pad("nref")[1].center().x, dac.pad("nref")[1].top))
            wire(cell, check, net, [(start[0], y), (end[0], y), end], pads((dac, "nref")))

    # the header's vss, left to the vss strap over the top of the sleep leaf
    start = lift(supply, "vss")
    wire(cell, check, "vss", [start, (strap_width / 2, start[1])], pads((supply, "vss")))
    drop(cell, "Metal3", strap_width / 2, start[1])

    # VCC of the bias and sleep leaves, and the control pins at the top edge
    _, rail_line, _ = bias.pad("vcc")
    start = lift(bias, "vcc", near=(sleep.pad("rl_gate")[1].left - 1.0, rail_line.center().y))
    wire(cell, check, "vcc", [start, (start[0], top + 3.0)], pads((bias, "vcc")))
    drop(cell, "Metal4", start[0], top + 3.1)
    start = lift(sleep, "vcc")
    wire(cell, check, "vcc", [start, (start[0], top + 3.0)], pads((sleep, "vcc")))
    drop(cell, "Metal4", start[0], top + 3.1)
    for net in ("pd", "lowband", "trim3", "trim2", "trim1", "trim0", "iref"):
        _, box, _ = sleep.pad(net)
        start = lift(sleep, net, near=(box.center().x, box.top))
        wire(cell, check, net, [start, (start[0], height - WIRE / 2)], pads((sleep, net)))
        pin(cell, "Metal4", pya.DBox(start[0] - WIRE / 2, height - 2.0, start[0] + WIRE / 2, height), net)

    # RETURNS, for the datasheet: TopMetal2 from each leaf to the strap it returns to
    returns = [("Q1's emitters to the vss strap", return_top - strap_width, stack.width() - 2.0),
               ("the follower's vss to the vss strap", follower_vss.bottom - strap_width, 56.0),
               ("the follower's vcc_rf to the decoupling", row.bottom - follower.top,
                follower.width())]
    for name, length, wide in returns:
        print(f"jaslna_layout: return of {name}: {length:.1f} um of TopMetal2, {wide:.0f} um wide")
    print(f"jaslna_layout: collector strap {ends[1].center().x - ends[0].center().x:.1f} um to the "
          f"load and {ends[2].center().x - ends[0].center().x:.1f} um to the follower")
    for leaf in (gain, load, buffer, decap, supply, bias, dac, sleep):
        print(f"jaslna_layout: {leaf.name} at {leaf.box}")
    print(f"jaslna_layout: jaslna_core is {width:.1f} x {height:.1f} um")
    for problem in check.problems:
        print(f"jaslna_layout: core: {problem}")


# MAIN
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
    drawers = {"jaslna_" + name[len("draw_"):]: function
               for name, function in globals().items()
               if name.startswith("draw_") and callable(function)}
    DRAWERS.update(drawers)
    wanted = globals().get("leaf", "")
    names = wanted.split(",") if wanted else sorted(drawers)
    for name in names:
        if name not in drawers:
            raise SystemExit(f"jaslna_layout: no draw function for {name}")
        layout, cell = new_leaf(name)
        drawers[name](cell)
        print(f"jaslna_layout: wrote {write(layout, cell, folder)}")


main()
