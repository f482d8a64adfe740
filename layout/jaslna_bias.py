"""jaslna_bias, the bias mirror of spice/jaslna_bias.spice: the pMOS mirror into Qb as one row
of equal fingers, Qb's four instances with N Rb, and the cascode and sink bias beside them.

The mirror's fingers stand in netlist order with a dummy at each end. A well-tie column in the
middle widens the row on both sides alike, so the centroids of both halves stay at its centre.
Qb's four instances sit side by side at Q1's current density.
"""

import pya

from drawing import (CLEARANCE, METALS, NWELL, RING_METAL, STACK_PAD, STRAP, THICK_OXIDE, TIE_GAP,
                     VIA_PAD, Tracks, column, cover, gate_bar, gate_contact, label, microns,
                     npn_pins, place, schematic_sizes, shapes_of, strap, tie_ring, via, via_array,
                     via_stack)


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


def draw(cell):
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
