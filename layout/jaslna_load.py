"""jaslna_load, the shunt-peaking load of spice/jaslna_load.spice: RLa, RLb and the pmosHV
switch that drops RLb in the low band, between the col and tap buses.

Nothing here is matched.
"""

import pya

from drawing import (CLEARANCE, NWELL, RING_METAL, THICK_OXIDE, TIE_GAP, VIA_PAD, cover, gate_bar,
                     label, microns, place, schematic_sizes, shapes_of, strap, tie_ring, via_stack)


def draw(cell):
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
