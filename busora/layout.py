import json
import math
import shutil
import subprocess
from pathlib import Path

from busora import kit

GRID = 0.005
FINISHED = "ctle layout finished"

# floorplan clearances, um
UNIT_GAP = 0.6
PAIR_GAP = 0.5
LOAD_GAP = 1.0
RD_GAP = 0.6
RING_CLEARANCE = 0.6
PART_GAP = 0.6
CHANNEL_HALF = 0.6
MIM_GAP = 0.2
# a capacitor's bottom plate keeps 1.2 um from other metal3 (capm.2b)
MIM_CLEARANCE = 1.25
HEAD_VIA2_COLUMNS = 3
HEAD_PIECE = 0.95
EDGE = 0.4

# tap ring cross-section
TAP_WIDTH = 0.29
CONTACT = 0.17
RING_METAL1 = 0.23
IMPLANT = 0.125

# source and drain strips widened over the generator's 0.23 um to carry their current
PAIR_STRIP = 0.32
TAIL_SOURCE_STRIP = 0.4

# The inp line runs beside the drain track and the inn line beside the source track, and the drain side
# couples more. With lines of equal length, extraction of the sized point left inn 2.7 % under inp, so the
# inn line reaches 0.5 um further at each end.
GATE_LINE_REACH = {"inp": 0.4, "inn": 0.9}

# quiet wires that carry no DC
LINE_WIDTH = 0.5
TIE_WIDTH = 0.23

# DCCURRENTDENSITY AVERAGE of the sky130 hd technology LEF, rated at Tj = 90 C
CUT_RATING_90C_A = {"via1": 0.29e-3, "via2": 0.48e-3, "via3": 0.48e-3}
WIRE_RATING_90C_A_PER_UM = {"metal1": 2.8e-3, "metal2": 2.8e-3, "metal3": 6.8e-3, "metal4": 6.8e-3}

# The LEF rates its limits at 90 C and the hottest corner runs at 125 C. Black's equation with
# n = 2 and Ea = 0.9 eV, the upper end of what is quoted for aluminium-copper lines and their
# tungsten vias, keeps the same lifetime at 0.28 of the 90 C figure.
EM_ACTIVATION_EV = 0.9
EM_EXPONENT = 2
BOLTZMANN_EV_PER_K = 8.617333e-5
RATED_K = 363.15
HOT_K = 398.15
DERATING = math.exp(EM_ACTIVATION_EV / (EM_EXPONENT * BOLTZMANN_EV_PER_K) * (1 / HOT_K - 1 / RATED_K))
MARGIN = 1.5

# contact area of one cut and the pitch of further cuts, as Magic's squares-grid cuts them
VIAS = {
    "via1": {"base": 0.26, "pitch": 0.32, "below": "metal1", "above": "metal2"},
    "via2": {"base": 0.28, "pitch": 0.40, "below": "metal2", "above": "metal3"},
    "via3": {"base": 0.32, "pitch": 0.40, "below": "metal3", "above": "metal4"},
}
VIA_METAL = 0.05

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "vctl"]
RATED_PATHS = ("vss", "tail", "source", "drain", "load", "vdd")


def grid(value):
    return round(value / GRID) * GRID


def grid_up(value):
    return math.ceil(value / GRID - 1e-6) * GRID


def internal(value):
    return int(round(value / GRID))


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


def cut_rating_a(layer):
    return CUT_RATING_90C_A[layer] * DERATING


def wire_rating_a_per_um(layer):
    return WIRE_RATING_90C_A_PER_UM[layer] * DERATING


def cuts_for(layer, current_a):
    return max(1, math.ceil(MARGIN * current_a / cut_rating_a(layer) - 1e-9))


def width_for(layer, current_a, least=0.0):
    # an even number of grid steps, so a wire centred on a grid line keeps its whole width
    return max(least, 2 * grid_up(MARGIN * current_a / wire_rating_a_per_um(layer) / 2))


def span(layer, cuts):
    return VIAS[layer]["base"] + (cuts - 1) * VIAS[layer]["pitch"]


def most_cuts(layer, length):
    return int((length - VIAS[layer]["base"]) / VIAS[layer]["pitch"] + 1e-9) + 1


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


class Nfet:
    """An nfet_01v8 as Magic's generator draws it, about its diffusion centre; w is one finger."""

    def __init__(self, w, l, nf, one_side=False):
        self.w, self.l, self.nf, self.one_side = w, l, nf, one_side
        # the generator stretches the finger pitch of short multi-finger gates
        half_gate = max(l, 0.185) / 2 if nf > 1 else l / 2
        self.pitch = 2 * grid_up(half_gate + 0.145)
        self.contacts = [grid((k - nf / 2) * self.pitch) for k in range(nf + 1)]
        self.fingers = [grid((j - (nf - 1) / 2) * self.pitch) for j in range(nf)]
        self.half_width = self.contacts[-1] + 0.145
        # below 0.26 um the gate contacts alternate between top and bottom
        self.alternate = nf > 1 and l < 0.26
        self.poly_half = max(l - 0.16, CONTACT) / 2 + 0.08
        self.bar_low = w / 2 + 0.16
        self.bar_high = w / 2 + 0.48
        # with botc 0 the cell reaches 0.46 above the diffusion and 0.13 below it
        self.below = 0.13 if one_side else 0.46
        self.cell_half_width = self.half_width + IMPLANT

    def sources(self):
        return self.contacts[0::2]

    def drains(self):
        return self.contacts[1::2]

    def params(self):
        return f"w {number(self.w)} l {number(self.l)} nf {self.nf} guard 0" + (" botc 0" if self.one_side else "")

    def strip_currents(self, current_a, contacts):
        """DC current of each source or drain strip when the device carries current_a."""
        finger = current_a / self.nf
        found = []
        for x in contacts:
            index = self.contacts.index(x)
            found.append(finger * ((index > 0) + (index < self.nf)))
        return found


class Resistor:
    def __init__(self, w, l):
        self.w, self.l = w, l
        self.half_width = w / 2 + 0.2
        self.half_height = l / 2 + 2.28
        self.pad_half = w / 2 - 0.02
        self.pad_low = l / 2 - 0.025
        self.pad_high = l / 2 + 2.02

    def generator(self):
        return "sky130_fd_pr__res_high_po_" + f"{self.w:.2f}".replace(".", "p")


class Mim:
    """cap_mim_m3_1 unflipped: capm sits left of the origin, the bottom-plate strip on the right."""

    def __init__(self, w, l):
        self.w, self.l = w, l
        self.half_width = w / 2 + 0.93
        self.half_height = l / 2 + 0.2
        self.capm_high = w / 2 - 0.73
        self.top_high = w / 2 - 0.925
        self.top_half_height = l / 2 - 0.195


class Script:
    def __init__(self):
        self.lines = []
        self.rated = []
        self.box = None
        self.pair_box = None

    def add(self, line):
        self.lines.append(line)

    def extend_box(self, x0, y0, x1, y1):
        if self.box is None:
            self.box = [x0, y0, x1, y1]
        else:
            self.box = [min(self.box[0], x0), min(self.box[1], y0), max(self.box[2], x1), max(self.box[3], y1)]

    def rect(self, layer, x0, y0, x1, y1):
        """Paints a rectangle on Magic's grid and returns its corners as painted."""
        x0, x1 = sorted((internal(x0), internal(x1)))
        y0, y1 = sorted((internal(y0), internal(y1)))
        self.add(f"rect {layer} {x0} {y0} {x1} {y1}")
        box = [x0 * GRID, y0 * GRID, x1 * GRID, y1 * GRID]
        margin = IMPLANT if layer == "psd" else 0.0
        self.extend_box(box[0] - margin, box[1] - margin, box[2] + margin, box[3] + margin)
        return box

    def hline(self, layer, x0, x1, y, width):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def wire(self, path, layer, x0, y0, x1, y1, current_a):
        """A wire that carries DC, recorded with its current for the rating check."""
        box = self.rect(layer, x0, y0, x1, y1)
        self.rated.append({"path": path, "layer": layer, "box": box, "current_a": current_a})

    def via(self, layer, x, y, columns=1, rows=1, path=None, current_a=0.0):
        """A via array of exactly columns x rows cuts centred on x, y, with its metals."""
        # a centre off the grid would round a single row or column under the cut size
        x, y = grid(x), grid(y)
        half_x, half_y = span(layer, columns) / 2, span(layer, rows) / 2
        below, above = VIAS[layer]["below"], VIAS[layer]["above"]
        for metal in (below, above):
            self.rect(metal, x - half_x - VIA_METAL, y - half_y - VIA_METAL, x + half_x + VIA_METAL, y + half_y + VIA_METAL)
        box = self.rect(layer, x - half_x, y - half_y, x + half_x, y + half_y)
        if path is not None:
            self.rated.append({"path": path, "layer": layer, "box": box, "current_a": current_a, "cuts": columns * rows})

    def rated_via(self, path, layer, x, y, current_a, columns=None, rows=None):
        """The fewest cuts that rate current_a, laid out in the given columns or rows."""
        cuts = cuts_for(layer, current_a)
        if columns is None and rows is None:
            columns = 1
        if columns is not None:
            rows = math.ceil(cuts / columns)
        else:
            columns = math.ceil(cuts / rows)
        self.via(layer, x, y, columns, rows, path, current_a)
        return span(layer, columns), span(layer, rows)

    def stack(self, x, y, top="metal3"):
        """Single cuts from metal1 up to top, for quiet nets."""
        for layer in ("via1", "via2", "via3"):
            self.via(layer, x, y)
            if VIAS[layer]["above"] == top:
                break
            if layer == "via2":
                # metal3 between two single cuts is under its minimum area (met3.6)
                self.rect("metal3", x - 0.25, y - 0.25, x + 0.25, y + 0.25)

    def device(self, name, generator, params, x, y, half_width, half_height, flip=False, upside=False):
        self.add(f"device {name} {internal(x)} {internal(y)} {int(flip)} {int(upside)} {generator} {params}")
        self.extend_box(x - half_width, y - half_height, x + half_width, y + half_height)

    def nfet(self, name, device, x, y, upside=False):
        """Places a device by the centre of its diffusion; upside puts its gate contacts below."""
        # with contacts on top only, the cell's box centre sits 0.165 um above the diffusion centre
        offset = 0.165 if device.one_side else 0.0
        centre = y - offset if upside else y + offset
        self.device(name, "sky130_fd_pr__nfet_01v8", device.params(), x, centre,
                    device.cell_half_width, (device.w + device.below + 0.46) / 2, upside=upside)

    def pin(self, name, layer, x, y):
        self.add(f"pin {name} {layer} {internal(x - 0.15)} {internal(y - 0.15)} {internal(x + 0.15)} {internal(y + 0.15)}")

    def tap_strip(self, x0, y0, x1, y1, metal=True):
        """A straight strip of tap and li, with contacts along it; x0..x1, y0..y1 is its centre line."""
        layers = [("psd", TAP_WIDTH), ("locali", CONTACT)] + ([("metal1", RING_METAL1)] if metal else [])
        for layer, width in layers:
            half = width / 2
            self.rect(layer, x0 - half, y0 - half, x1 + half, y1 + half)
        half = CONTACT / 2
        contacts = [("psc", 0.3)] + ([("mcon", 0.35)] if metal else [])
        for layer, inset in contacts:
            if x0 == x1:
                self.rect(layer, x0 - half, y0 + inset, x0 + half, y1 - inset)
            else:
                self.rect(layer, x0 + inset, y0 - half, x1 - inset, y0 + half)

    def ring(self, x0, y0, x1, y1):
        """A closed tap ring whose centre line runs x0..x1, y0..y1."""
        for layer, width in (("psd", TAP_WIDTH), ("locali", CONTACT), ("metal1", RING_METAL1)):
            half = width / 2
            self.rect(layer, x0 - half, y0 - half, x1 + half, y0 + half)
            self.rect(layer, x0 - half, y1 - half, x1 + half, y1 + half)
            self.rect(layer, x0 - half, y0 - half, x0 + half, y1 + half)
            self.rect(layer, x1 - half, y0 - half, x1 + half, y1 + half)
        # contact strips stop short of the corners, as in the kit's own guard rings
        half = CONTACT / 2
        for layer, inset in (("mcon", 0.35), ("psc", 0.3)):
            self.rect(layer, x0 + inset, y0 - half, x1 - inset, y0 + half)
            self.rect(layer, x0 + inset, y1 - half, x1 - inset, y1 + half)
            self.rect(layer, x0 - half, y0 + inset, x0 + half, y1 - inset)
            self.rect(layer, x1 - half, y0 + inset, x1 + half, y1 - inset)

    def text(self):
        return "".join(line + "\n" for line in self.lines)


def row(halves, gap):
    total = sum(2 * half for half in halves) + gap * (len(halves) - 1)
    x, centres = -total / 2, []
    for half in halves:
        centres.append(grid(x + half))
        x += 2 * half + gap
    return centres


def gate_bars(script, device, x, y, sides=(1, -1), low=None, high=None):
    """Metal1 bars over the gate contacts, and poly bars where the contacts alternate."""
    left = x + device.fingers[0] - device.poly_half if low is None else low
    right = x + device.fingers[-1] + device.poly_half if high is None else high
    if right - left < 0.36:
        left, right = x - 0.18, x + 0.18
    for side in sides:
        script.rect("metal1", left, y + side * device.bar_low, right, y + side * device.bar_high)
        if device.alternate:
            script.rect("poly", x + device.fingers[0] - device.poly_half, y + side * (device.w / 2 + 0.11),
                        x + device.fingers[-1] + device.poly_half, y + side * (device.w / 2 + 0.44))


def strip_segments(script, path, x, width, centre, length, via_y, layer, cuts, current_a):
    """A source or drain strip of width over its finger, rated on each side of the via array that drains it.

    Current enters the strip evenly along the finger, so each side carries its share of the length.
    """
    low, high = centre - length / 2, centre + length / 2
    half = span(layer, cuts) / 2
    for end, near in ((low, via_y - half), (high, via_y + half)):
        share = abs(near - end) / length
        if share > 0:
            script.wire(path, "metal1", x - width / 2, min(end, near), x + width / 2, max(end, near), current_a * share)


def dummy_tie(script, device, x, y0, y1):
    """Metal1 over every terminal of a dummy, from y0 to y1."""
    script.rect("metal1", x + device.contacts[0] - 0.115, y0, x + device.contacts[-1] + 0.115, y1)


def check_point(devices):
    if devices["tail"]["units_per_side"] != 2 or devices["pair"]["dummies"] != 2:
        raise ValueError("the floorplan holds two tail units a side and two pair dummies")
    if devices["load"]["units_per_side"] != 2:
        raise ValueError("the floorplan holds two load units a side")
    if devices["bias"]["nf"] != 1:
        raise ValueError("the bias diode is drawn with one finger")
    if devices["bias"]["w"] > devices["tail"]["w"] / devices["tail"]["nf"]:
        raise ValueError("the bias diode is wider than a tail finger, so it reaches into the channel")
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
        self.bias = Nfet(devices["bias"]["w"], devices["bias"]["l"], 1, one_side=True)
        self.md = Nfet(devices["md"]["w"] / devices["md"]["nf"], devices["md"]["l"], devices["md"]["nf"])
        self.load = Resistor(devices["load"]["w"], devices["load"]["l"])
        self.rdeg = Resistor(devices["rdeg"]["w"], devices["rdeg"]["l"])
        self.cdeg = Mim(devices["cdeg"]["w"], devices["cdeg"]["l"])
        self.riser_width = width_for("metal3", self.unit_a, 0.6)
        self.riser_via_half = span("via2", 2) / 2 + VIA_METAL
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
    script.pin("vss", "metal2", -edge + 0.2, 0.0)
    script.pin("vss", "metal2", edge - 0.2, 0.0)
    # the ring hangs on the strap at one point, so no supply current runs through it
    script.via("via1", -ring_x, 0.0)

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
                # diode tie to the bar, and drain and source strips down to the channel
                drain_x, source_x = x + device.drains()[0], x + device.sources()[0]
                script.rect("metal1", drain_x - 0.115, side * (diff_top - 0.1), drain_x + 0.115, side * (diff_top + 0.48))
                for strip_x in (drain_x, source_x):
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
    script.rated_via("vss", "via1", xs[2] + half.sources()[0], 0.0, plan.bias_a, columns=1)
    for x in (xs[0], xs[-1]):
        script.via("via1", x, 0.0, 1, 2)

    # drain tracks; the lower row reaches in to the capacitor plate strips
    strip_x = MIM_GAP + (cdeg.half_width - cdeg.capm_high) / 2
    for (side, node), (low, high) in segments.items():
        if side < 0:
            low, high = (low, -MIM_GAP - 0.3) if high < 0 else (MIM_GAP + 0.3, high)
        script.wire("tail", "metal2", low, side * track_y - track_height / 2, high, side * track_y + track_height / 2,
                    plan.unit_a)
    script.rated_via("tail", "via2", -plan.sp_x, track_y, plan.unit_a, columns=2)
    script.rated_via("tail", "via2", plan.sn_x, track_y, plan.unit_a, columns=2)

    # degeneration capacitors over the lower row, plate strips towards the axis
    cap_y = -track_y
    for name, side in (("xcd1", -1), ("xcd2", 1)):
        script.device(name, "sky130_fd_pr__cap_mim_m3_1", f"w {number(cdeg.w)} l {number(cdeg.l)}",
                      side * (MIM_GAP + cdeg.half_width), cap_y, cdeg.half_width, cdeg.half_height, flip=side > 0)
        script.rated_via("tail", "via2", side * strip_x, cap_y, plan.unit_a, columns=2)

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

    # vctl from MD's lower gate bar to the left edge on metal4
    vctl_y = centre - (md.bar_low + md.bar_high) / 2
    script.stack(0.0, vctl_y, top="metal4")
    script.hline("metal4", -plan.anchor["edge_x"], 0.21, vctl_y, 0.42)
    script.pin("vctl", "metal4", -plan.anchor["edge_x"] + 0.25, vctl_y)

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
            script.rated_via("source", "via2", x, source_y, plan.unit_a, columns=2)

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
        script.rated_via("drain", "via2", x, drain_y, plan.unit_a, columns=2)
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


def draw(devices, currents):
    plan = Plan(devices, currents)
    load_reach = plan.load_x[-1] + plan.load.half_width
    tail_ring = plan.tail_ring_x + TAP_WIDTH / 2 + IMPLANT
    plan.anchor["tie_x"] = grid(max(load_reach, MIM_GAP + 2 * plan.cdeg.half_width) + 0.5)
    plan.anchor["edge_x"] = grid(max(tail_ring, plan.anchor["tie_x"] + TIE_WIDTH / 2) + EDGE)
    for part in (tails, degeneration, pair, loads, ties):
        part(plan)
    return plan.script


def bounding_box(devices, currents):
    """The cell's bounding box in um, as the generator will draw it, without running Magic."""
    return draw(devices, currents).box


def area_um2(devices, currents):
    x0, y0, x1, y1 = bounding_box(devices, currents)
    return (x1 - x0) * (y1 - y0)


PREAMBLE = """\
crashbackups stop
drc off
units internal
snap internal

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc device {name x y flip upside generator args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    if {[instance list celldef $name] eq ""} { error "$name was not drawn" }
    select cell $name
    if {$flip} { sideways }
    if {$upside} { upsidedown }
    select cell $name
    lassign [box values] x0 y0 x1 y1
    move to [expr {$x - ($x1 - $x0) / 2}] [expr {$y - ($y1 - $y0) / 2}]
    select clear
}

proc pin {name layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
    port make
}
"""


def write_tcl(devices, currents, tcl_path, gds_path):
    script = draw(devices, currents)
    body = "".join("    " + line + "\n" for line in script.lines)
    text = (PREAMBLE
            + "\nproc draw_ctle {} {\n    cellname create ctle\n    load ctle\n" + body + "}\n\n"
            + "if {[catch draw_ctle problem]} {\n"
            + "    puts stderr \"ctle layout failed: $problem\"\n"
            + "    quit -noprompt\n"
            + "}\n"
            + "select top cell\n"
            + f"gds write {{{Path(gds_path).resolve()}}}\n"
            + f"lef write {{{Path(gds_path).with_suffix('.lef').resolve()}}} -hide\n"
            + f"puts \"{FINISHED}\"\n"
            + "quit -noprompt\n")
    Path(tcl_path).parent.mkdir(parents=True, exist_ok=True)
    Path(tcl_path).write_text(text)
    return script


def build(devices, currents, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    tcl_path, gds_path, log_path = out_dir / "ctle.tcl", out_dir / "ctle.gds", out_dir / "ctle.magic.log"
    magic = shutil.which("magic")
    if magic is None:
        raise RuntimeError("magic is not on the PATH")
    rcfile = kit.kit_path("libs.tech", "magic", "sky130A.magicrc")
    script = write_tcl(devices, currents, tcl_path, gds_path)
    lef_path = gds_path.with_suffix(".lef")
    gds_path.unlink(missing_ok=True)
    lef_path.unlink(missing_ok=True)
    # stdin is closed so that Magic exits instead of waiting at its prompt after a Tcl error
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), tcl_path.name],
                            cwd=out_dir, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    if result.returncode != 0 or FINISHED not in result.stdout or "ctle layout failed" in log or not gds_path.is_file() or not lef_path.is_file():
        tail = "\n".join(log.splitlines()[-30:])
        raise RuntimeError(f"magic did not write {gds_path} and its LEF (exit {result.returncode}), {log_path} ends with:\n{tail}")
    record = {"cell": "ctle", "pair_box_um": script.pair_box, "box_um": script.box, "currents": currents,
              "derating": DERATING, "margin": MARGIN, "rated": script.rated}
    (out_dir / "layout.json").write_text(json.dumps(record, indent=1) + "\n")
    return gds_path
