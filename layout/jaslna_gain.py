"""jaslna_gain, the cascode of spice/jaslna_gain.spice: Q1's nine npn13G2 instances in one row,
Q2's nine over them, Cin and the feedback network at the left end and Cd over the array.

Q1's instances abut at the PCell's own pitch on one Metal1 base bus, and every emitter is taken
down to the vss bus by its own Metal2 strap. Q1 has no dummies and no common centroid with Qb,
which sits in jaslna_bias, so the two match by current density only.
"""

import pya

from drawing import (NWELL, RING_METAL, THICK_OXIDE, TIE_GAP, VIA_PAD, cover, gate_bar,
                     gate_contact, label, microns, npn_pins, place, schematic_sizes, shapes_of,
                     strap, tie_ring, via, via_array, via_stack)


def draw(cell):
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
