"""jaslna_core, the hard macro of spice/jaslna_core.spice: the eight leaves placed and joined by
straight straps, the rails and the pins at the edges.

The core adds no matched devices. The signal runs along one row from gin to rfout, so the RF
returns to vss are short and wide, and their lengths are printed when it is drawn.
"""

import importlib

import pya

from drawing import (LABEL_DATATYPE, METALS, METAL_LAYER, VIA_PAD, label, snap, strap, via,
                     via_stack)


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
        importlib.import_module(name).draw(cell)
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
def draw(cell):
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
