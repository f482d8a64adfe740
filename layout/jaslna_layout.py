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

    # CASCODE BASE, Rd and Cd on the right
    cd_x = stack_left + 4.0
    cd_w, cd_l = microns(size["xcd"]["w"]), microns(size["xcd"]["l"])
    via_stack(cell, "Metal1", "TopMetal1", stack_left, cbase_low - 0.8,
              stack_left + 2.0, cbase_low + 1.2)
    place(cell, "cmim", cd_x, cf_y, w=size["xcd"]["w"], l=size["xcd"]["l"])
    strap(cell, "TopMetal1", stack_left, cbase_low - 0.8, cd_x + 1.0, cbase_low + 1.2)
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
    left, right, top = cin_x - 4.0, cd_x + cd_w + 4.0, cin_y + cin_l + 4.0
    tie_ring(cell, left, bottom, right, top)
    strap(cell, "Metal1", middle - 4.0, bottom, middle + 4.0, vss_low)
    strap(cell, "Metal5", cd_x + cd_w, cf_y - 0.6, right, cf_y + cd_l + 0.6)
    via_stack(cell, "Metal1", "Metal5", right - RING_METAL / 2, cf_y - 0.6,
              right + RING_METAL / 2, cf_y + cd_l + 0.6)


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
    wanted = globals().get("leaf", "")
    names = wanted.split(",") if wanted else sorted(drawers)
    for name in names:
        if name not in drawers:
            raise SystemExit(f"jaslna_layout: no draw function for {name}")
        layout, cell = new_leaf(name)
        drawers[name](cell)
        print(f"jaslna_layout: wrote {write(layout, cell, folder)}")


main()
