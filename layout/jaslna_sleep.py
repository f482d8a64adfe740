"""jaslna_sleep, the sleep sequencer of spice/jaslna_sleep.spice: one row of hv CMOS gates, the
delay resistor and capacitor, the trim buffers and the reference switch in its own well.

Nothing here is matched. The row is logic but for the sleep delay's RC of about 30 ns.
"""

import pya

from drawing import (CLEARANCE, GRID, NWELL, RING_METAL, STACK_PAD, STRAP, THICK_OXIDE, TIE_GAP,
                     VIA_PAD, Tracks, cover, gate_contact, label, microns, place, schematic_sizes,
                     shapes_of, snap, strap, tie_ring, via, via_stack)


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


def draw(cell):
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
