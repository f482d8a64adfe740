import os

import pya

# LAYERS
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]
METAL_LAYER = {"Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
               "TopMetal1": 126, "TopMetal2": 134}
LABEL_DATATYPE = 25
GRID = 0.005
THICK_OXIDE = (44, 0)
NWELL = (31, 0)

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
VIA_PAD = 0.29        # one cut with the enclosures of VIAS
STACK_PAD = 0.4       # a lone Metal2 pad in a stack needs 0.144 um2 (M2.d)
STRAP = 0.4           # Metal3 column straps

# SUBSTRATE TIES
TIE = 1.0             # ptap1 tile side
TIE_PITCH = 5.0       # tile pitch along a ring side
RING_METAL = 1.6      # width of the Metal1 vss ring over the tiles
CLEARANCE = 1.6       # device edge to the tie ring line
TIE_GAP = 0.86        # ntap1 Activ to P+ Activ: its nBuLay 0.5 um clear (NBL.f)


# GRID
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


# DEVICES, the kit's PCells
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


def npn_pins(cell, transistor):
    """Collector and base strips on Metal1, emitter on Metal2."""
    metal1 = sorted(shapes_of(cell, transistor, 8), key=lambda box: box.bottom)
    return {"c": metal1[-1], "b": metal1[0], "e": shapes_of(cell, transistor, 10)[0]}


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


def gate_bar(cell, mos, above=True):
    """Metal1 bar over the far ends of a MOS's gate pads, clear of its source and drain."""
    pads = gate_contact(cell, mos, above)
    low = pads[0].top - VIA_PAD if above else pads[0].bottom
    return strap(cell, "Metal1", pads[0].left, low, pads[-1].right, low + VIA_PAD)


def cover(cell, layer, box):
    """One well or oxide region over a group of devices, so their own outlines leave no gaps."""
    cell.shapes(cell.layout().layer(*layer)).insert(box)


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


def via(cell, bottom, top, x, y, side=VIA_PAD):
    return via_stack(cell, bottom, top, x - side / 2, y - side / 2, x + side / 2, y + side / 2)


def label(cell, metal, x, y, name):
    """Port text on the metal's label layer, over a shape of that metal."""
    layout = cell.layout()
    layer = layout.layer(METAL_LAYER[metal], LABEL_DATATYPE)
    cell.shapes(layer).insert(pya.DText(name, pya.DTrans(pya.DVector(snap(x), snap(y)))))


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
