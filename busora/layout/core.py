"""The CTLE core's placement: the tail quad with the capacitors over its lower row, MD and the RD halves, the input pair
in its ring, and the loads under the vdd strap."""
import math

from busora import kit
from busora.layout.draw import (EDGE, IMPLANT, LINE_WIDTH, PART_GAP, RING_CLEARANCE, SUPPLY_CUTS,
                                TAP_WIDTH, TIE_WIDTH, VIA_METAL, Mim, Nfet, Resistor, Script, cuts_for, dummy_tie,
                                gate_bars, grid, grid_up, most_cuts, number, row, span, strip_segments, width_for)

# floorplan clearances of the core, um
UNIT_GAP = 0.6
PAIR_GAP = 0.5
LOAD_GAP = 1.0
RD_GAP = 0.6
CHANNEL_HALF = 0.6
MIM_GAP = 0.2
# a capacitor's bottom plate keeps 1.2 um from other metal3 (capm.2b)
MIM_CLEARANCE = 1.25
HEAD_VIA2_COLUMNS = 3
HEAD_PIECE = 0.95

# source and drain strips widened over the generator's 0.23 um to carry their current
PAIR_STRIP = 0.32
TAIL_SOURCE_STRIP = 0.4

# The inp line runs beside the drain track and the inn line beside the source track, and the drain side
# couples more. With lines of equal length, extraction of the sized point left inn 2.7 % under inp, so the
# inn line reaches 0.5 um further at each end.
GATE_LINE_REACH = {"inp": 0.4, "inn": 0.9}


# a width ratio within this of a whole number is taken as that number, so a rounded width takes no extra finger
FINGER_TOLERANCE = 1e-6
# fingers shorter than this get gate contacts on both sides
ONE_SIDED_LEAST_L = 0.26

# via2 columns wherever a metal3 riser or a capacitor plate strip lands on metal2
RISER_VIA2_COLUMNS = 2

RATED_PATHS = ("vss", "tail", "source", "drain", "load", "vdd")

CURRENT_SOURCES = (("verification", "the ngspice check"), ("predictions", "the model"))


def branch_currents(sizing):
    """Largest branch currents over the corners, from the sizing's ngspice check or its model, whichever is larger."""
    sides, bias = [], 0.0
    for key, source in CURRENT_SOURCES:
        for name, entry in sizing.get(key, {}).items():
            ibias = kit.corner(name).params["ibias"]
            sides.append(((entry["current_a"] - ibias) / 2, f"{source} at {name}"))
            bias = max(bias, ibias)
    if not sides:
        raise ValueError("sizing.json has no currents to rate the wiring for")
    # the first of equal currents is kept, so a measured current wins a tie with the model
    side, source = max(sides, key=lambda entry: entry[0])
    return {"side_a": side, "bias_a": bias, "from": source}



def bias_fingers(devices):
    """The bias diode's finger count as drawn: enough fingers that none is wider than a tail finger, since the
    diode shares the tail rows. templates/ctle.spice.j2 renders the same count."""
    tail_finger = devices["tail"]["w"] / devices["tail"]["nf"]
    return max(devices["bias"]["nf"], math.ceil(devices["bias"]["w"] / tail_finger - FINGER_TOLERANCE))


def check_point(devices):
    if devices["tail"]["units_per_side"] != 2 or devices["pair"]["dummies"] != 2:
        raise ValueError("the floorplan holds two tail units a side and two pair dummies")
    if devices["load"]["units_per_side"] != 2:
        raise ValueError("the floorplan holds two load units a side")
    bias = devices["bias"]
    if not isinstance(bias["nf"], int) or bias["nf"] < 1:
        raise ValueError(f"the bias diode's finger count is {bias['nf']!r}")
    # the generator alternates the gate contacts of short multi-finger gates, which a one-sided diode cannot take
    if bias_fingers(devices) > 1 and bias["l"] < ONE_SIDED_LEAST_L:
        raise ValueError(f"a bias diode of {bias_fingers(devices)} fingers needs a length of {ONE_SIDED_LEAST_L} um "
                         f"or more, not {number(bias['l'])} um")
    if devices["md"]["w"] / devices["md"]["nf"] < 2:
        raise ValueError(f"md fingers of {number(devices['md']['w'] / devices['md']['nf'])} um are too short "
                         f"to take both source lines")
    if devices["pair"]["nf"] < 2:
        raise ValueError("the pair units need two fingers or more")
    # a tail finger has a tap at each end, so its middle sets the latch-up distance (LU.2, 15 um)
    finger = devices["tail"]["w"] / devices["tail"]["nf"]
    if finger / 2 + CHANNEL_HALF + TAP_WIDTH > 14.5:
        raise ValueError(f"tail fingers of {number(finger)} um leave their middle too far from a tap, use more fingers")


class Plan:
    """The devices, the branch currents, and the places that one part leaves for the next."""

    def __init__(self, devices, currents):
        check_point(devices)
        self.side_a, self.bias_a = currents["side_a"], currents["bias_a"]
        self.unit_a = self.side_a / devices["tail"]["units_per_side"]
        self.script = Script()
        self.anchor = {}
        pair, tail = devices["pair"], devices["tail"]
        self.pair = Nfet(pair["w"] / pair["nf"], pair["l"], pair["nf"])
        self.pair_dummy = Nfet(pair["dummy_w"], pair["l"], 1)
        self.tail = Nfet(tail["w"] / tail["nf"], tail["l"], tail["nf"], one_side=True)
        self.tail_end = Nfet(self.tail.w, self.tail.l, 1, one_side=True)
        bias_nf = bias_fingers(devices)
        self.bias = Nfet(devices["bias"]["w"] / bias_nf, devices["bias"]["l"], bias_nf, one_side=True)
        self.md = Nfet(devices["md"]["w"] / devices["md"]["nf"], devices["md"]["l"], devices["md"]["nf"])
        self.load = Resistor(devices["load"]["w"], devices["load"]["l"])
        self.rdeg = Resistor(devices["rdeg"]["w"], devices["rdeg"]["l"])
        self.cdeg = Mim(devices["cdeg"]["w"], devices["cdeg"]["l"])
        self.riser_width = width_for("metal3", self.unit_a, 0.6)
        self.riser_via_half = span("via2", RISER_VIA2_COLUMNS) / 2 + VIA_METAL
        # the capacitor halves sit over the lower tail row and must keep clear of the upper row's riser vias
        track_y = grid(CHANNEL_HALF + self.tail.w / 2)
        track_via_half = span("via2", math.ceil(cuts_for("via2", self.unit_a) / 2)) / 2 + VIA_METAL
        if -track_y + self.cdeg.half_height + MIM_CLEARANCE > track_y - max(self.riser_via_half, track_via_half):
            raise ValueError(f"capacitor halves of {number(self.cdeg.l)} um reach the upper tail row's risers, "
                             f"use longer tail fingers or a smaller capacitor")

        # each load head takes at most two rows of via1 and two rows of three via2, and a 0.95 um metal2 piece
        head_columns = most_cuts("via1", 2 * self.load.pad_half - 2 * VIA_METAL)
        if (cuts_for("via1", self.unit_a) > 2 * head_columns or cuts_for("via2", self.unit_a) > 2 * HEAD_VIA2_COLUMNS
                or width_for("metal2", self.unit_a) > HEAD_PIECE + 1e-9):
            raise ValueError(f"a load unit's {self.unit_a * 1e3:.3f} mA is more than its heads are drawn to carry")

        # loads above, at a pitch of one cell and one gap
        self.load_pitch = 2 * self.load.half_width + LOAD_GAP
        self.load_x = [grid((index - 2.5) * self.load_pitch) for index in range(6)]

        # pair row, ABBA between two dummies, each unit under its own load and the dummies one gap out
        self.pair_units = [("xmdummy0", self.pair_dummy, None), ("xm1a", self.pair, "1"), ("xm2a", self.pair, "2"),
                           ("xm2b", self.pair, "2"), ("xm1b", self.pair, "1"), ("xmdummy1", self.pair_dummy, None)]
        gap = self.load_pitch - 2 * self.pair.half_width
        if gap < PAIR_GAP:
            raise ValueError("the pair units are wider than the load pitch")
        dummy_x = grid(self.load_x[4] + self.pair.half_width + gap + self.pair_dummy.half_width)
        self.pair_x = [-dummy_x] + self.load_x[1:5] + [dummy_x]

        # risers: sp lands on the outer pair units, sn on the inner ones and on the top plate of xcd2
        self.sp_x = abs(self.pair_x[1])
        plate_start = MIM_GAP + self.cdeg.half_width - self.cdeg.top_high
        self.sn_x = grid_up(max(plate_start + 0.3, self.pair_x[3]))
        if self.sn_x + self.riser_via_half > self.pair_x[3] + self.pair.half_width:
            raise ValueError("the inner pair units are too narrow to take the sn risers")

        # tail rows: end dummy, unit, bias diode, unit, end dummy
        self.tail_x = row([device.half_width for device in (self.tail_end, self.tail, self.bias, self.tail, self.tail_end)],
                          UNIT_GAP)
        self.tail_ring_x = grid(self.tail_x[-1] + self.tail_end.half_width + RING_CLEARANCE + TAP_WIDTH / 2)


def tails(plan):
    """The tail quad, A B over B A with the bias diode between, and the capacitors over its lower row."""
    script, unit, end, half, cdeg = plan.script, plan.tail, plan.tail_end, plan.bias, plan.cdeg
    rows = {1: [("xmtd0", end), ("xm3a", unit), ("xm5", half), ("xm4a", unit), ("xmtd1", end)],
            -1: [("xmtd2", end), ("xm4b", unit), (None, half), ("xm3b", unit), ("xmtd3", end)]}
    drain_nodes = {"xm3a": "sp", "xm4a": "sn", "xm3b": "sp", "xm4b": "sn"}
    xs, ring_x = plan.tail_x, plan.tail_ring_x
    ring_y = grid(CHANNEL_HALF + unit.w + unit.bar_high - unit.w / 2 + RING_CLEARANCE + TAP_WIDTH / 2)
    script.ring(-ring_x, -ring_y, ring_x, ring_y)
    # the channel tap serves the inner ends of both rows
    script.tap_strip(-ring_x, 0.0, ring_x, 0.0, metal=False)
    edge = plan.anchor["edge_x"]

    # vss strap along the channel, a pin at each end
    vss_a = 2 * plan.side_a + plan.bias_a
    vss_height = width_for("metal2", vss_a)
    script.wire("vss", "metal2", -edge, -vss_height / 2, edge, vss_height / 2, vss_a)
    plan.anchor["vss_strap"] = (0.0, vss_height)
    script.pin("vss", "metal2", -edge + 0.2, 0.0)
    script.pin("vss", "metal2", edge - 0.2, 0.0)
    # the ring hangs on the strap at one point, so no supply current runs through it
    script.via("via1", -ring_x, 0.0, 1, SUPPLY_CUTS)

    track_y = grid(CHANNEL_HALF + unit.w / 2)
    track_height = width_for("metal2", plan.unit_a, span("via2", 3) + 2 * VIA_METAL)
    segments = {}
    for side, placed in rows.items():
        diff_top = CHANNEL_HALF + unit.w
        for (name, device), x in zip(placed, xs):
            y = side * (diff_top - device.w / 2)
            if name is None:
                # the bias diode's drain runs down the empty middle of the lower row to its gate bar
                drain_x = x + device.drains()[0]
                script.rect("metal1", drain_x - 0.115, 0.0, drain_x + 0.115, -(diff_top + 0.48))
                continue
            script.nfet(name, device, x, y, upside=side < 0)
            if device is end:
                dummy_tie(script, device, x, 0.0, side * (diff_top + 0.39))
                continue
            if device is half:
                # every drain tied to the bar, the first drain and every source strip down to the channel
                drains = [x + contact for contact in device.drains()]
                for drain_x in drains:
                    script.rect("metal1", drain_x - 0.115, side * (diff_top - 0.1), drain_x + 0.115,
                                side * (diff_top + 0.48))
                for strip_x in drains[:1] + [x + contact for contact in device.sources()]:
                    script.rect("metal1", strip_x - 0.115, 0.0, strip_x + 0.115, side * (diff_top - device.w + 0.1))
                continue
            # a source strip takes its whole current to the channel, so it is widened over its length
            for contact, current in zip(device.sources(), device.strip_currents(plan.unit_a, device.sources())):
                script.wire("vss", "metal1", x + contact - TAIL_SOURCE_STRIP / 2, 0.0, x + contact + TAIL_SOURCE_STRIP / 2,
                            side * diff_top, current)
            for contact, current in zip(device.drains(), device.strip_currents(plan.unit_a, device.drains())):
                strip_segments(script, "tail", x + contact, 0.23, side * (diff_top - device.w / 2), device.w,
                               side * track_y, "via1", cuts_for("via1", current), current)
                script.rated_via("tail", "via1", x + contact, side * track_y, current, columns=1)
            segments[(side, drain_nodes[name])] = [x - device.half_width, x + device.half_width]
        gate_bars(script, unit, 0.0, side * (diff_top - unit.w / 2), sides=(side,),
                  low=xs[1] + unit.fingers[0] - unit.poly_half, high=xs[3] + unit.fingers[-1] + unit.poly_half)

    # source strips of both rows meet on the vss strap
    for x in (xs[1], xs[3]):
        for contact, current in zip(unit.sources(), unit.strip_currents(plan.unit_a, unit.sources())):
            script.rated_via("vss", "via1", x + contact, 0.0, 2 * current, columns=1)
    for contact, current in zip(half.sources(), half.strip_currents(plan.bias_a, half.sources())):
        script.rated_via("vss", "via1", xs[2] + contact, 0.0, current, columns=1, least=SUPPLY_CUTS)
    for x in (xs[0], xs[-1]):
        script.via("via1", x, 0.0, 1, 2)

    # drain tracks; the lower row reaches in to the capacitor plate strips
    strip_x = MIM_GAP + (cdeg.half_width - cdeg.capm_high) / 2
    # a narrow unit's track is drawn on to the via2 pads of its node, which need not lie over the unit
    pad = plan.riser_via_half
    risers = {"sp": -plan.sp_x, "sn": plan.sn_x}
    for (side, node), (low, high) in segments.items():
        if side < 0:
            low, high = ((min(low, -strip_x - pad), -MIM_GAP - 0.3) if high < 0
                         else (MIM_GAP + 0.3, max(high, strip_x + pad)))
        else:
            low, high = min(low, risers[node] - pad), max(high, risers[node] + pad)
        script.wire("tail", "metal2", low, side * track_y - track_height / 2, high, side * track_y + track_height / 2,
                    plan.unit_a)
    for x in risers.values():
        script.rated_via("tail", "via2", x, track_y, plan.unit_a, columns=RISER_VIA2_COLUMNS)

    # degeneration capacitors over the lower row, plate strips towards the axis
    cap_y = -track_y
    for name, side in (("xcd1", -1), ("xcd2", 1)):
        script.device(name, "sky130_fd_pr__cap_mim_m3_1", f"w {number(cdeg.w)} l {number(cdeg.l)}",
                      side * (MIM_GAP + cdeg.half_width), cap_y, cdeg.half_width, cdeg.half_height, flip=side > 0)
        script.rated_via("tail", "via2", side * strip_x, cap_y, plan.unit_a, columns=RISER_VIA2_COLUMNS)

    # top plates up to the short riser of their own node
    top_y = track_y + track_height / 2 + 0.6
    plate_edge = cap_y + cdeg.top_half_height
    for x in (-plan.sp_x, plan.sn_x):
        script.vline("metal4", x, plate_edge - 0.5, top_y + 0.3, 0.6)
        script.via("via3", x, top_y)

    # ibias leaves the upper bar for the left edge
    bar_y = CHANNEL_HALF + unit.w + (unit.bar_low + unit.bar_high) / 2 - unit.w / 2
    bar_left = xs[1] + unit.fingers[0] - unit.poly_half
    # the cut's metal1 is taller than the bar, so it grows away from the strips below
    script.via("via1", bar_left + 0.2, bar_y + 0.02)
    script.hline("metal2", -edge, bar_left + 0.38, bar_y, 0.36)
    script.pin("ibias", "metal2", -edge + 0.2, bar_y)

    plate_top = cap_y + cdeg.half_height
    plan.anchor.update(tail_top=ring_y + TAP_WIDTH / 2 + IMPLANT, tail_ring_y=ring_y,
                       risers={"sp": [(-plan.sp_x, track_y), (plan.sp_x, plate_top - 0.5)],
                               "sn": [(plan.sn_x, track_y), (-plan.sn_x, plate_top - 0.5)]})


def degeneration(plan):
    """RD halves beside MD, a dummy stripe at each end, and the sp and sn lines that join the risers."""
    script, md, rdeg = plan.script, plan.md, plan.rdeg
    bottom = plan.anchor["tail_top"] + PART_GAP
    centre = grid_up(bottom + max(md.w / 2 + 0.46, rdeg.half_height))
    rd_x = grid(md.cell_half_width + RD_GAP + rdeg.half_width)
    dummy_x = grid(rd_x + 2 * rdeg.half_width + RD_GAP)
    script.nfet("xmd", md, 0.0, centre)
    gate_bars(script, md, 0.0, centre)
    for name, x in (("xrdd0", -dummy_x), ("xrd1", -rd_x), ("xrd2", rd_x), ("xrdd1", dummy_x)):
        script.device(name, rdeg.generator(), f"l {number(rdeg.l)} guard 0", x, centre,
                      rdeg.half_width, rdeg.half_height)

    # sp and sn lines inside the lower heads and across MD's strips
    head_low, head_high = centre - rdeg.pad_high, centre - rdeg.pad_low
    sp_y = grid(max(head_low + 0.45, centre - md.w / 2 + 0.35))
    sn_y = sp_y + 0.9
    if sn_y + 0.45 > min(head_high, centre + md.w / 2):
        raise ValueError("the lower heads of RD and the fingers of MD are too short for the sp and sn lines")
    reach = plan.sp_x + plan.riser_via_half
    script.hline("metal2", -reach, reach, sp_y, LINE_WIDTH)
    script.hline("metal2", -reach, reach, sn_y, LINE_WIDTH)
    script.via("via1", -rd_x, sp_y)
    script.via("via1", rd_x, sn_y)
    for contact in md.sources():
        script.via("via1", contact, sp_y)
    for contact in md.drains():
        script.via("via1", contact, sn_y)
    for x, _ in plan.anchor["risers"]["sp"]:
        script.via("via2", x, sp_y)
    for x, _ in plan.anchor["risers"]["sn"]:
        script.via("via2", x, sn_y)

    # centre tap across the upper heads
    tap_y = centre + (rdeg.pad_low + rdeg.pad_high) / 2
    script.hline("metal2", -rd_x - 0.18, rd_x + 0.18, tap_y, LINE_WIDTH)
    script.via("via1", -rd_x, tap_y)
    script.via("via1", rd_x, tap_y)

    # MD's lower gate bar up to metal4, where the DAC's line lands
    vctl_y = centre - (md.bar_low + md.bar_high) / 2
    script.stack(0.0, vctl_y, top="metal4")
    plan.anchor["vctl_y"] = vctl_y

    heads = [centre - (rdeg.pad_low + rdeg.pad_high) / 2, tap_y]
    plan.anchor.update(band_top=centre + max(md.w / 2 + 0.46, rdeg.half_height),
                       ties=[(dummy_x + rdeg.pad_half, y) for y in heads])


def pair(plan):
    """The input pair, ABBA between two dummies in a closed ring, with a drain track and a source track."""
    script, device, dummy = plan.script, plan.pair, plan.pair_dummy
    pair_half = plan.pair_x[-1] + dummy.half_width
    ring_x = grid(pair_half + RING_CLEARANCE + TAP_WIDTH / 2)
    ring_bottom = grid(plan.anchor["band_top"] + PART_GAP + IMPLANT + TAP_WIDTH / 2)
    y = grid(ring_bottom + TAP_WIDTH / 2 + RING_CLEARANCE + device.bar_high)
    ring_top = grid(y + device.bar_high + RING_CLEARANCE + TAP_WIDTH / 2)
    script.ring(-ring_x, ring_bottom, ring_x, ring_top)
    script.pair_box = [-pair_half, y - device.bar_high, pair_half, y + device.bar_high]

    # tracks over the upper and lower halves of the fingers
    drain_cuts = max(cuts_for("via1", current) for current in device.strip_currents(plan.unit_a, device.drains()))
    source_cuts = max(cuts_for("via1", current) for current in device.strip_currents(plan.unit_a, device.sources()))
    track_height = max(span("via1", max(drain_cuts, source_cuts)), span("via2", 3)) + 2 * VIA_METAL
    track_height = max(track_height, width_for("metal2", plan.unit_a))
    if track_height + 0.2 > device.w / 2:
        raise ValueError(f"pair fingers of {number(device.w)} um are too short for the rated source and drain vias")
    drain_y, source_y = y + device.w / 4, y - device.w / 4
    outn_x, outp_x = abs(plan.load_x[1]), abs(plan.load_x[2])

    for (name, unit, kind), x in zip(plan.pair_units, plan.pair_x):
        script.nfet(name, unit, x, y)
        if kind is None:
            # every terminal of a dummy is tied to the ring
            dummy_tie(script, unit, x, y - unit.w / 2 - 0.39, y + unit.w / 2 + 0.39)
            script.rect("metal1", x, y - 0.4, math.copysign(ring_x, x), y + 0.4)
            continue
        gate_bars(script, unit, x, y)
        for path, contacts, track in (("drain", unit.drains(), drain_y), ("source", unit.sources(), source_y)):
            for contact, current in zip(contacts, unit.strip_currents(plan.unit_a, contacts)):
                strip_segments(script, path, x + contact, PAIR_STRIP, y, unit.w, track, "via1",
                               cuts_for("via1", current), current)
                script.rated_via(path, "via1", x + contact, track, current, columns=1)

        # a drain and a source segment over each unit
        low, high = x - device.half_width, x + device.half_width
        script.wire("drain", "metal2", low, drain_y - track_height / 2, high, drain_y + track_height / 2, plan.unit_a)
        script.wire("source", "metal2", low, source_y - track_height / 2, high, source_y + track_height / 2,
                    plan.unit_a)

    # gate lines, inp over the upper bars and inn under the lower ones
    gate_offset = (device.bar_low + device.bar_high) / 2
    for net, kind, side in (("inp", "1", 1), ("inn", "2", -1)):
        line_y = y + side * gate_offset
        line_reach = outn_x + GATE_LINE_REACH[net]
        script.hline("metal2", -line_reach, line_reach, line_y, 0.36)
        for (_, _, unit_kind), x in zip(plan.pair_units, plan.pair_x):
            if unit_kind == kind:
                script.via("via1", x, line_y)
        script.pin(net, "metal2", -line_reach + 0.2, line_y)

    # risers from the tail quad land on the source track
    for node, places in plan.anchor["risers"].items():
        for x, start in places:
            script.wire("source", "metal3", x - plan.riser_width / 2, start - 0.3, x + plan.riser_width / 2,
                        source_y + 0.6, plan.unit_a)
            script.rated_via("source", "via2", x, source_y, plan.unit_a, columns=RISER_VIA2_COLUMNS)

    plan.anchor.update(pair_top=ring_top + TAP_WIDTH / 2 + IMPLANT, pair_ring_x=ring_x, pair_y=y,
                       drain_y=drain_y, outn_x=outn_x, outp_x=outp_x)


def loads(plan):
    """The loads, ABBA with a dummy stripe at each end, their joiners below and the vdd strap over their heads."""
    script, load = plan.script, plan.load
    drain_y, outn_x, outp_x = plan.anchor["drain_y"], plan.anchor["outn_x"], plan.anchor["outp_x"]
    joiner_p = grid(plan.anchor["pair_top"] + 0.3 + LINE_WIDTH / 2)
    joiner_n = grid(joiner_p + LINE_WIDTH + 0.3)
    bottom = grid(max(joiner_n, joiner_p) + LINE_WIDTH / 2 + 0.2)
    centre = grid(bottom + load.half_height)
    low_head = centre - (load.pad_low + load.pad_high) / 2
    high_head = centre + (load.pad_low + load.pad_high) / 2
    names = [("xrld0", None), ("xrl1a", "outn"), ("xrl2a", "outp"), ("xrl2b", "outp"), ("xrl1b", "outn"), ("xrld1", None)]
    columns = most_cuts("via1", 2 * load.pad_half - 2 * VIA_METAL)
    for (name, node), x in zip(names, plan.load_x):
        script.device(name, load.generator(), f"l {number(load.l)} guard 0", x, centre, load.half_width, load.half_height)
        if node is None:
            continue
        for head, path in ((low_head, "load"), (high_head, "vdd")):
            via1_y = head - 0.45
            via2_y = via1_y + HEAD_PIECE
            script.rated_via(path, "via1", x, via1_y, plan.unit_a, columns=columns)
            script.rated_via(path, "via2", x, via2_y, plan.unit_a, columns=HEAD_VIA2_COLUMNS)
            script.wire(path, "metal2", x - 0.59, via1_y, x + 0.59, via2_y, plan.unit_a)
        # riser from the pair's drain track
        script.rated_via("drain", "via2", x, drain_y, plan.unit_a, columns=RISER_VIA2_COLUMNS)
        script.wire("drain", "metal3", x - plan.riser_width / 2, drain_y - 0.6, x + plan.riser_width / 2,
                    low_head + 0.95, plan.unit_a)

    # joiners of equal length, one for each output
    reach = outn_x + plan.riser_via_half
    script.hline("metal2", -reach, reach, joiner_n, LINE_WIDTH)
    script.hline("metal2", -reach, reach, joiner_p, LINE_WIDTH)
    for x in (-outn_x, outn_x):
        script.via("via2", x, joiner_n)
    for x in (-outp_x, outp_x):
        script.via("via2", x, joiner_p)
    script.pin("outn", "metal2", -(outn_x + outp_x) / 2, joiner_n)
    script.pin("outp", "metal2", (outn_x + outp_x) / 2, joiner_p)

    # vdd strap over the upper heads, rated for the whole supply current, a pin at each end
    edge = plan.anchor["edge_x"]
    vdd_a = 2 * plan.side_a
    strap = width_for("metal3", vdd_a)
    strap_y = grid(high_head + 0.5)
    script.wire("vdd", "metal3", -edge, strap_y - strap / 2, edge, strap_y + strap / 2, vdd_a)
    plan.anchor["vdd_strap"] = (strap_y, strap)
    script.pin("vdd", "metal3", -edge + 0.2, strap_y)
    script.pin("vdd", "metal3", edge - 0.2, strap_y)
    plan.anchor["load_heads"] = [(plan.load_x[-1] + load.pad_half, y) for y in (low_head, high_head)]


def ties(plan):
    """Quiet metal1 lines that hang the pair ring and the dummy stripes on the tail ring."""
    script = plan.script
    tie_x = plan.anchor["tie_x"]
    bottom = plan.anchor["tail_ring_y"] - 0.1
    top = max(y for _, y in plan.anchor["load_heads"])
    for side in (-1, 1):
        script.vline("metal1", side * tie_x, bottom, top + 0.2, TIE_WIDTH)
        for edge_x, y in plan.anchor["ties"] + plan.anchor["load_heads"]:
            script.hline("metal1", side * (edge_x - 0.2), side * tie_x, y, TIE_WIDTH)
        script.hline("metal1", side * plan.anchor["pair_ring_x"], side * tie_x, plan.anchor["pair_y"], TIE_WIDTH)


def place(devices, currents):
    """The core drawn, with the places that the level above joins."""
    plan = Plan(devices, currents)
    load_reach = plan.load_x[-1] + plan.load.half_width
    tail_ring = plan.tail_ring_x + TAP_WIDTH / 2 + IMPLANT
    plan.anchor["tie_x"] = grid(max(load_reach, MIM_GAP + 2 * plan.cdeg.half_width) + 0.5)
    plan.anchor["edge_x"] = grid(max(tail_ring, plan.anchor["tie_x"] + TIE_WIDTH / 2) + EDGE)
    for part in (tails, degeneration, pair, loads, ties):
        part(plan)
    return plan


def draw(devices, currents):
    return place(devices, currents).script
