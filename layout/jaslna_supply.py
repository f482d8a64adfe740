"""jaslna_supply, the switched supply of spice/jaslna_supply.spice: the pmosHV header in two
rows of fingers along the leaf, its keeper, pull-up, rail discharge and soft start.

Nothing here is matched.
"""

import math

import pya

from drawing import (NWELL, STACK_PAD, THICK_OXIDE, TIE_GAP, VIA_PAD, cover, gate_bar, gate_contact,
                     label, microns, place, schematic_sizes, shapes_of, snap, strap, tie_ring, via,
                     via_array, via_stack)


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


def draw(cell):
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
