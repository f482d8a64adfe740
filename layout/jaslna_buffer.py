"""jaslna_buffer, the emitter follower of spice/jaslna_buffer.spice: Q3a and Q3b over the
sink Q4a and Q4b in one column, Cc and the base network at the left and Cout at the right.

Q3a and Q3b are equal halves on one e3 bus, and so are Q4a and Q4b, each half with its own strap
to the bus. Q4 and Qd3 (in jaslna_bias) form a 20 to 1 mirror across two leaves, with no common
placement.
"""

import pya

from drawing import (RING_METAL, label, microns, npn_pins, place, schematic_sizes, shapes_of, strap,
                     tie_ring, via_array, via_stack)


def pcell_box(layout, device, **params):
    """Extent of a kit PCell variant before it is placed."""
    return layout.create_cell(device, "SG13_dev", params).dbbox()


def draw(cell):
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
