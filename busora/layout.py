import json
import math
import shutil
import subprocess
from pathlib import Path

from busora import kit

GRID = 0.005
FINISHED = "ctle layout finished"

# spacings of the floorplan, in um
PAIR_GAP = 0.4
TAIL_GAP = 0.6
LOAD_GAP = 1.4
RING_CLEARANCE = 0.6
ROW_CLEARANCE = 0.5
COLUMN_GAP = 1.0
CAPM_CLEARANCE = 1.5

# wire widths, in um
BUS_WIDTH = 0.6
LINE_WIDTH = 0.5
OUTPUT_STRAP = 0.4

# tap ring cross-section
TAP_WIDTH = 0.29
CONTACT = 0.17
RING_METAL1 = 0.23

PAIR_UNITS = [("xmdummy0", "dummy"), ("xm1a", "1"), ("xm2a", "2"), ("xm2b", "2"), ("xm1b", "1"), ("xmdummy1", "dummy")]
TAIL_UNITS = ["xm3a", "xm4a", "xm5", "xm4b", "xm3b"]
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "vctl"]


def grid(value):
    return round(value / GRID) * GRID


def grid_up(value):
    return math.ceil(value / GRID - 1e-6) * GRID


def internal(value):
    return int(round(value / GRID))


def number(value):
    return f"{value:.4f}".rstrip("0").rstrip(".")


class Nfet:
    """An nfet_01v8 as Magic's generator draws it, in um about the cell origin; w is one finger."""

    def __init__(self, w, l, nf):
        self.w, self.l, self.nf = w, l, nf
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

    def sources(self):
        return self.contacts[0::2]

    def drains(self):
        return self.contacts[1::2]

    def params(self):
        return f"w {number(self.w)} l {number(self.l)} nf {self.nf} guard 0"


class Resistor:
    def __init__(self, w, l):
        self.w, self.l = w, l
        self.half_height = l / 2 + 2.08
        self.pad_half = w / 2 - 0.02
        self.pad_low = l / 2 - 0.025
        self.pad_high = l / 2 + 2.02

    def generator(self):
        return "sky130_fd_pr__res_high_po_" + f"{self.w:.2f}".replace(".", "p")


class Mim:
    """cap_mim_m3_1 unflipped: capm sits left of the origin, the bottom-plate via strip on the right."""

    def __init__(self, w, l):
        self.w, self.l = w, l
        self.half_width = w / 2 + 0.93
        self.half_height = l / 2 + 0.2
        self.capm_low = -(w / 2 + 0.73)
        self.capm_high = w / 2 - 0.73
        self.top_low = -(w / 2 + 0.535)


class Script:
    def __init__(self):
        self.lines = []
        self.pair_box = None

    def add(self, line):
        self.lines.append(line)

    def rect(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.add(f"rect {layer} {internal(x0)} {internal(y0)} {internal(x1)} {internal(y1)}")

    def square(self, layer, x, y, half):
        self.rect(layer, x - half, y - half, x + half, y + half)

    def hline(self, layer, x0, x1, y, width):
        self.rect(layer, x0, y - width / 2, x1, y + width / 2)

    def vline(self, layer, x, y0, y1, width):
        self.rect(layer, x - width / 2, y0, x + width / 2, y1)

    def via1(self, x, y):
        self.square("metal1", x, y, 0.18)
        self.square("metal2", x, y, 0.18)
        self.square("via1", x, y, 0.13)

    def via2(self, x, y):
        self.square("metal2", x, y, 0.19)
        self.square("metal3", x, y, 0.19)
        self.square("via2", x, y, 0.14)

    def via3(self, x, y):
        self.square("metal3", x, y, 0.21)
        self.square("metal4", x, y, 0.21)
        self.square("via3", x, y, 0.16)

    def device(self, name, generator, params, x, y, flip=False):
        self.add(f"device {name} {internal(x)} {internal(y)} {int(flip)} {generator} {params}")

    def pin(self, name, layer, x, y):
        self.add(f"pin {name} {layer} {internal(x - 0.15)} {internal(y - 0.15)} {internal(x + 0.15)} {internal(y + 0.15)}")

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


def load_stripes(load):
    count = 2 * load["units_per_side"]
    pitch = load["w"] + LOAD_GAP
    letters = {"outn": iter("abcdefgh"), "outp": iter("abcdefgh")}
    stripes = []
    for position in range(count):
        # ABBA, outn outside
        node = "outn" if position % 4 in (0, 3) else "outp"
        side = "1" if node == "outn" else "2"
        stripes.append((f"xrl{side}{next(letters[node])}", node, grid((position - (count - 1) / 2) * pitch)))
    return stripes


def draw(devices):
    pair_nf, tail_nf = devices["pair"]["nf"], devices["tail"]["nf"]
    pair = Nfet(devices["pair"]["w"] / pair_nf, devices["pair"]["l"], pair_nf)
    dummy = Nfet(devices["pair"]["dummy_w"], devices["pair"]["l"], 1)
    tail = Nfet(devices["tail"]["w"] / tail_nf, devices["tail"]["l"], tail_nf)
    bias = Nfet(devices["bias"]["w"] / devices["bias"]["nf"], devices["bias"]["l"], devices["bias"]["nf"])
    md = Nfet(devices["md"]["w"] / devices["md"]["nf"], devices["md"]["l"], devices["md"]["nf"])
    load = Resistor(devices["load"]["w"], devices["load"]["l"])
    rdeg = Resistor(devices["rdeg"]["w"], devices["rdeg"]["l"])
    cdeg = Mim(devices["cdeg"]["w"], devices["cdeg"]["l"])
    if devices["tail"]["units_per_side"] != 2 or devices["pair"]["dummies"] != 2:
        raise ValueError("the floorplan holds two tail units a side and two pair dummies")
    if devices["bias"]["nf"] != 1:
        raise ValueError("the bias diode is drawn with one finger")
    if md.w < 2:
        raise ValueError(f"md fingers of {md.w} um are too short to take both source lines")
    for name, device in (("pair", pair), ("tail", tail)):
        # taps run only along the rings above and below each row (LU.2 allows 15 um)
        if device.bar_high + RING_CLEARANCE + TAP_WIDTH > 14.5:
            raise ValueError(f"{name} fingers of {number(device.w)} um leave their middle too far from a tap, "
                             f"use more fingers")

    script = Script()

    def nfet(name, device, x, y):
        script.device(name, "sky130_fd_pr__nfet_01v8", device.params(), x, y)

    def gate_bars(device, x, y, sides=(1, -1), left=None):
        low = x + device.fingers[0] - device.poly_half
        high = x + device.fingers[-1] + device.poly_half
        if left is not None:
            low = min(low, left)
        if high - low < 0.36:
            low, high = x - 0.18, x + 0.18
        for side in sides:
            script.rect("metal1", low, y + side * device.bar_low, high, y + side * device.bar_high)
            # a poly bar ties the fingers whose contacts sit on the other side
            if device.alternate:
                script.rect("poly", x + device.fingers[0] - device.poly_half, y + side * (device.w / 2 + 0.11),
                            x + device.fingers[-1] + device.poly_half, y + side * (device.w / 2 + 0.44))

    # tail row, 3a 4a bias 4b 3b
    tail_devices = [tail, tail, bias, tail, tail]
    tail_x = row([device.half_width for device in tail_devices], TAIL_GAP)
    for name, device, x in zip(TAIL_UNITS, tail_devices, tail_x):
        nfet(name, device, x, 0.0)
    row_right = tail_x[-1] + tail.half_width
    vss_y, sp_y, sn_y = -tail.w / 3, 0.0, tail.w / 3
    strap = min(1.0, tail.w / 3 - 0.5)

    ring_x = row_right + RING_CLEARANCE + TAP_WIDTH / 2
    ring_top = tail.bar_high + RING_CLEARANCE + TAP_WIDTH / 2
    ring_bottom = -ring_top
    script.ring(-ring_x, ring_bottom, ring_x, ring_top)

    # tail gates and bias diode
    bar_left = tail_x[0] + tail.fingers[0] - tail.poly_half
    bar_right = tail_x[-1] + tail.fingers[-1] + tail.poly_half
    script.rect("metal1", bar_left, tail.bar_low, bar_right, tail.bar_high)
    bias_x = tail_x[2]
    drain_x = bias_x + bias.contacts[0]
    gate_bars(bias, bias_x, 0.0, sides=(1,), left=drain_x - 0.115)
    script.rect("metal1", drain_x - 0.115, bias.w / 2 - 0.1, drain_x + 0.115, bias.bar_high)
    script.rect("metal1", bias_x - 0.2, bias.bar_low, bias_x + 0.2, tail.bar_high)
    source_x = bias_x + bias.contacts[1]
    neighbour_x = tail_x[3] + tail.contacts[0]
    script.rect("metal1", source_x - 0.115, -bias.w / 2, neighbour_x + 0.115, -bias.w / 2 + 0.5)

    # where the source buses and capacitors go
    bus_x = grid(md.half_width + COLUMN_GAP + rdeg.w + COLUMN_GAP + BUS_WIDTH / 2)
    # capm keeps 1.34 um from unrelated metal3 (capm.11), so from the bus
    cap_x = grid(bus_x + BUS_WIDTH / 2 + CAPM_CLEARANCE - cdeg.capm_low)
    plate_via_x = grid(cap_x + (cdeg.capm_high + cdeg.half_width) / 2)

    # tail straps
    reach = max(row_right, plate_via_x + 0.3)
    script.hline("metal2", -ring_x, ring_x, vss_y, strap)
    script.hline("metal2", -reach, reach, sp_y, strap)
    script.hline("metal2", -reach, reach, sn_y, strap)
    script.via1(-ring_x, vss_y)
    script.via1(ring_x, vss_y)
    for name, x in zip(TAIL_UNITS, tail_x):
        if name == "xm5":
            continue
        for contact in tail.sources():
            script.via1(x + contact, vss_y)
        for contact in tail.drains():
            script.via1(x + contact, sp_y if name.startswith("xm3") else sn_y)

    ibias_y = (tail.bar_low + tail.bar_high) / 2
    ibias_end = ring_x + 0.8
    script.via1(bar_right - 0.2, ibias_y)
    script.hline("metal2", bar_right - 0.2, ibias_end, ibias_y, 0.36)
    script.pin("ibias", "metal2", ibias_end - 0.2, ibias_y)

    # degeneration capacitors, mirrored
    # they stay off the tail row, where plates over the straps and gate bar would load sp and sn
    band_bottom = ring_top + TAP_WIDTH / 2 + ROW_CLEARANCE
    cap_y = grid_up(band_bottom + cdeg.half_height)
    cap_bottom = cap_y - cdeg.half_height
    cap_top = cap_y + cdeg.half_height
    for name, side, strap_y in (("xcd1", -1, sn_y), ("xcd2", 1, sp_y)):
        centre = side * cap_x
        script.device(name, "sky130_fd_pr__cap_mim_m3_1", f"w {number(cdeg.w)} l {number(cdeg.l)}",
                      centre, cap_y, flip=side < 0)
        # bottom plate down to the tail strap of the other side
        via_x = side * plate_via_x
        script.rect("metal3", via_x - 0.3, strap_y - 0.3, via_x + 0.3, cap_bottom + 0.3)
        script.via2(via_x, strap_y)
        # top plate across to the bus of its own side
        plate_edge = centre + side * cdeg.top_low
        script.rect("metal4", plate_edge + side * 0.5, cap_y - 0.5, side * bus_x, cap_y + 0.5)
        script.via3(side * bus_x, cap_y)

    # centre column, rd1 md rd2
    sc_y = LINE_WIDTH / 2 + 0.2
    vctl_y = sc_y + 0.635
    md_y = vctl_y + md.w / 2 + 0.32
    rd_y = md_y - rdeg.l / 2 - 0.9975
    lowest = min(0.0, md_y - md.bar_high, rd_y - rdeg.half_height)
    lift = grid_up(band_bottom - lowest)
    sc_y, vctl_y, md_y, rd_y = (grid(value + lift) for value in (sc_y, vctl_y, md_y, rd_y))
    sp_line_y, sn_line_y = md_y - 0.5, md_y + 0.5
    rd_x = grid(md.half_width + COLUMN_GAP + rdeg.w / 2)
    nfet("xmd", md, 0.0, md_y)
    gate_bars(md, 0.0, md_y)
    script.via1(0.0, vctl_y)
    script.via2(0.0, vctl_y)
    for name, side in (("xrd1", -1), ("xrd2", 1)):
        script.device(name, rdeg.generator(), f"l {number(rdeg.l)} guard 0", side * rd_x, rd_y)
        low, high = rd_y - rdeg.pad_high, rd_y - rdeg.pad_low
        if sc_y - LINE_WIDTH / 2 < low or sc_y + LINE_WIDTH / 2 > high:
            script.rect("metal1", side * rd_x - rdeg.pad_half, min(low, sc_y - LINE_WIDTH / 2),
                        side * rd_x + rdeg.pad_half, max(high, sc_y + LINE_WIDTH / 2))
        script.via1(side * rd_x, sc_y)
    script.hline("metal2", -rd_x - 0.18, rd_x + 0.18, sc_y, LINE_WIDTH)
    script.hline("metal2", -bus_x, md.sources()[-1] + 0.18, sp_line_y, LINE_WIDTH)
    script.hline("metal2", md.drains()[0] - 0.18, bus_x, sn_line_y, LINE_WIDTH)
    script.via1(-rd_x, sp_line_y)
    script.via1(rd_x, sn_line_y)
    for contact in md.sources():
        script.via1(contact, sp_line_y)
    for contact in md.drains():
        script.via1(contact, sn_line_y)
    script.via2(-bus_x, sp_line_y)
    script.via2(bus_x, sn_line_y)
    column_top = max(md_y + md.bar_high, rd_y + rdeg.half_height)

    # input pair, ABBA between two dummies, in its own ring
    unit_devices = [dummy if kind == "dummy" else pair for _, kind in PAIR_UNITS]
    pair_x = row([device.half_width for device in unit_devices], PAIR_GAP)
    pair_half = pair_x[-1] + dummy.half_width
    pair_ring_x = pair_half + RING_CLEARANCE + TAP_WIDTH / 2
    pair_ring_bottom = max(column_top, cap_top) + ROW_CLEARANCE + TAP_WIDTH / 2
    pair_y = grid(pair_ring_bottom + TAP_WIDTH / 2 + RING_CLEARANCE + pair.bar_high)
    pair_ring_top = pair_y + pair.bar_high + RING_CLEARANCE + TAP_WIDTH / 2
    script.ring(-pair_ring_x, pair_ring_bottom, pair_ring_x, pair_ring_top)
    script.pair_box = [-pair_half, pair_y - pair.bar_high, pair_half, pair_y + pair.bar_high]
    straps = {"outn": 3 * pair.w / 8, "outp": pair.w / 8, "sp": -pair.w / 8, "sn": -3 * pair.w / 8}
    for (name, kind), device, x in zip(PAIR_UNITS, unit_devices, pair_x):
        nfet(name, device, x, pair_y)
        if kind == "dummy":
            # every terminal of a dummy is tied to the ring
            script.rect("metal1", x + device.contacts[0] - 0.115, pair_y - device.w / 2 - 0.39,
                        x + device.contacts[-1] + 0.115, pair_y + device.w / 2 + 0.39)
            script.rect("metal1", x, pair_y - 0.4, math.copysign(pair_ring_x, x), pair_y + 0.4)
            continue
        gate_bars(device, x, pair_y)
        drain, source = ("outn", "sp") if kind == "1" else ("outp", "sn")
        for contact in device.drains():
            script.via1(x + contact, pair_y + straps[drain])
        for contact in device.sources():
            script.via1(x + contact, pair_y + straps[source])
        script.via1(x, pair_y + (1 if kind == "1" else -1) * (pair.bar_low + pair.bar_high) / 2)

    stripes = load_stripes(devices["load"])
    load_reach = max(abs(x) for _, _, x in stripes)
    unit_reach = pair_x[-2] + pair.half_width
    for net, offset in straps.items():
        if net == "outn":
            script.hline("metal2", -max(unit_reach, load_reach), max(unit_reach, load_reach), pair_y + offset, OUTPUT_STRAP)
        elif net == "outp":
            script.hline("metal2", -unit_reach, unit_reach, pair_y + offset, OUTPUT_STRAP)
        else:
            source_reach = max(unit_reach, bus_x + 0.19)
            script.hline("metal2", -source_reach, source_reach, pair_y + offset, min(0.6, pair.w / 4 - 0.3))
    for net, names, side in (("inp", ("xm1a", "xm1b"), 1), ("inn", ("xm2a", "xm2b"), -1)):
        ends = [x for (name, _), x in zip(PAIR_UNITS, pair_x) if name in names]
        gate_y = pair_y + side * (pair.bar_low + pair.bar_high) / 2
        script.hline("metal2", min(ends) - 0.18, max(ends) + 0.18, gate_y, 0.36)
        script.pin(net, "metal2", 0.0, gate_y)
    script.pin("outn", "metal2", 0.0, pair_y + straps["outn"])
    script.pin("outp", "metal2", 0.0, pair_y + straps["outp"])

    # source buses, sp left and sn right
    for side, net, strap_y in ((-1, "sp", sp_y), (1, "sn", sn_y)):
        script.vline("metal3", side * bus_x, min(strap_y, cap_y) - 0.21, pair_y + straps[net] + 0.19, BUS_WIDTH)
        script.via2(side * bus_x, strap_y)
        script.via2(side * bus_x, pair_y + straps[net])

    # vss between the rings
    for side in (-1, 1):
        script.vline("metal1", side * pair_ring_x, ring_top, pair_ring_bottom, 0.4)
    script.pin("vss", "metal1", -pair_ring_x, (ring_top + pair_ring_bottom) / 2)

    vctl_end = ring_bottom - TAP_WIDTH / 2 - 0.8
    script.vline("metal3", 0.0, vctl_end, vctl_y + 0.19, 0.4)
    script.pin("vctl", "metal3", 0.0, vctl_end + 0.25)

    # loads above the pair
    load_y = grid(pair_ring_top + TAP_WIDTH / 2 + RING_CLEARANCE + load.half_height)
    for name, node, x in stripes:
        script.device(name, load.generator(), f"l {number(load.l)} guard 0", x, load_y)
        pad_y = grid(load_y - (load.pad_low + load.pad_high) / 2)
        script.via1(x, pad_y)
        script.via2(x, pad_y)
        script.vline("metal3", x, pair_y + straps[node] - 0.19, pad_y + 0.19, 0.4)
        script.via2(x, pair_y + straps[node])
    vdd_low, vdd_high = load_y + load.pad_low, load_y + load.pad_high
    script.rect("metal1", -load_reach - load.pad_half, vdd_low, load_reach + load.pad_half, vdd_high)
    script.pin("vdd", "metal1", 0.0, (vdd_low + vdd_high) / 2)
    return script


PREAMBLE = """\
crashbackups stop
drc off
units internal
snap internal

proc rect {layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    paint $layer
}

proc device {name x y flip generator args} {
    box values 0 0 0 0
    magic::gencell sky130::$generator $name {*}$args
    if {[instance list celldef $name] eq ""} { error "$name was not drawn" }
    select cell $name
    if {$flip} { sideways }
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


def write_tcl(devices, tcl_path, gds_path):
    script = draw(devices)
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


def build(devices, out_dir):
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    tcl_path, gds_path, log_path = out_dir / "ctle.tcl", out_dir / "ctle.gds", out_dir / "ctle.magic.log"
    magic = shutil.which("magic")
    if magic is None:
        raise RuntimeError("magic is not on the PATH")
    rcfile = kit.kit_path("libs.tech", "magic", "sky130A.magicrc")
    script = write_tcl(devices, tcl_path, gds_path)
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
    (out_dir / "layout.json").write_text(json.dumps({"cell": "ctle", "pair_box_um": script.pair_box}, indent=1) + "\n")
    return gds_path
