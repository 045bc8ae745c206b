"""The string DAC's placement: the res_high_po string in one row between two dummies, the tap-select tree in two
banks of transmission gates under it, the code inverters at the banks' ends and the bottom diode beside the string."""
import argparse
import json
import sys
from dataclasses import dataclass, field
from pathlib import Path

from busora import dac_string
from busora.layout import draw as toolkit
from busora.layout.draw import (EDGE, PART_GAP, SUPPLY_CUTS, VIA_METAL, Nfet, Pfet, Script, grid, number, width_for)

CELL = "dac_string"
# The strips' contacts come in short pieces, since whole rows of contacts along the cell's width gave the ctle's RC
# extraction some 1100 wire resistors a strip. Every device stays well inside the latch-up distance of a contact.
TAP_PITCH = 3.0
PORTS = ["code0", "code1", "code2", "code3", "vdd", "vss", "vout"]

# a poly resistor's rpm layer is at least 1.27 um wide, and separate rpm shapes keep 0.84 um apart (rpm.2)
RPM_HALF = 0.635
RPM_SPACE = 0.84

# quiet wiring
TRACK = 0.55
LINE = 0.3
COLUMN = 0.38
PAD = 0.36
STRIP = 0.23
# the inputs of a compact switch pair sit this far either side of its centre
PAIR_HALF = 0.8

# bank spacing between diffusion centres, and lines and tracks from the diffusion edges, um
LEAF_BOUNDARY = 1.3
BANK_BOUNDARY = 2.0
NFET_LINE = 0.40
PFET_LINE = 0.45
TRACK_A = 0.75
TRACK_B = 1.3

INVERTER_PITCH = 2.4
INPUT_SPINE = 0.8
OUTPUT_SPINE = 1.6
# left slots first, nearest the tree first
INVERTER_SLOTS = {0: (-1, 0), 1: (-1, 1), 2: (1, 0), 3: (1, 1)}

CHANNEL_SIGNALS = ["code1", "code1_b", "code2", "code2_b", "code3", "code3_b"]
LEAF_SIGNALS = ["code0_b", "code0"]

# fingers shorter than this get gate contacts on both sides
ONE_SIDED_LEAST_L = 0.26

POINT_KEYS = {"segments_l": None, "segments_w": None, "bottom": ("w", "l", "nf"), "logic": ("nw", "pw", "tw", "l")}


@dataclass
class Cell:
    script: Script
    box: list
    terminals: dict = field(default_factory=dict)


def check_point(point):
    for key, inner in POINT_KEYS.items():
        if key not in point:
            raise ValueError(f"the DAC point has no {key}")
        if inner is not None:
            missing = [name for name in inner if name not in point[key]]
            if missing:
                raise ValueError(f"the DAC point's {key} has no {', '.join(missing)}")
    for key in ("segments_l", "segments_w"):
        if len(point[key]) != dac_string.SEGMENTS:
            raise ValueError(f"the string takes {dac_string.SEGMENTS} segments, the point's {key} has "
                             f"{len(point[key])}")
    nf = point["bottom"]["nf"]
    if not isinstance(nf, int) or nf < 1:
        raise ValueError(f"the bottom diode's finger count is {nf!r}")
    # the generator alternates the gate contacts of short multi-finger gates, which a one-sided diode cannot take
    if nf > 1 and point["bottom"]["l"] < ONE_SIDED_LEAST_L:
        raise ValueError(f"a bottom diode of {nf} fingers needs a length of {ONE_SIDED_LEAST_L} um or more, "
                         f"not {number(point['bottom']['l'])} um")


class Resistor:
    """res_high_po as its generator draws it about the centre of its poly."""

    def __init__(self, w, l):
        self.w, self.l = w, l
        self.half_width = max(w / 2 + 0.2, RPM_HALF)
        self.half_height = l / 2 + 2.28
        self.head_half = w / 2 - 0.05

    def generator(self):
        return "sky130_fd_pr__res_high_po_" + f"{self.w:.2f}".replace(".", "p")


def row_centres(row):
    """Centres of the string row. The pieces of the two end segments and the dummies abut, so their rpm merges
    into one shape, and every gap between taps is left wide enough for a leaf switch pair under it."""
    last = f"xrs{dac_string.SEGMENTS - 1}_"
    ends = [name in ("xrsd0", "xrsd1") or name.startswith(("xrs0_", last)) for name, _ in row]
    x, centres = 0.0, []
    for index, (_, resistor) in enumerate(row):
        if index and not (ends[index] and ends[index - 1]):
            x += RPM_SPACE
        centres.append(x + resistor.half_width)
        x += 2 * resistor.half_width
    middle = (centres[0] + centres[-1]) / 2
    return [centre - middle for centre in centres]


class Plan:
    def __init__(self, point, current_a, width_um):
        check_point(point)
        self.current_a = current_a
        self.half = width_um / 2
        self.script = Script()
        self.terminals = {}
        # x span of the gate contacts on each line
        self.reach = {}
        logic = point["logic"]
        self.switch_n = Nfet(logic["tw"], logic["l"], 1, one_side=True)
        self.switch_p = Pfet(logic["tw"], logic["l"], 1, one_side=True)
        self.inverter_n = Nfet(logic["nw"], logic["l"], 1, one_side=True)
        self.inverter_p = Pfet(logic["pw"], logic["l"], 1, one_side=True)
        bottom = point["bottom"]
        self.diode = Nfet(bottom["w"] / bottom["nf"], bottom["l"], bottom["nf"], one_side=True)

        # the string row: a dummy at each end at its neighbour's size
        self.pieces = dac_string.pieces(point["segments_l"], point["segments_w"])
        self.row = ([("xrsd0", Resistor(self.pieces[0]["w"], self.pieces[0]["l"]))]
                    + [("xr" + piece["name"], Resistor(piece["w"], piece["l"])) for piece in self.pieces]
                    + [("xrsd1", Resistor(self.pieces[-1]["w"], self.pieces[-1]["l"]))])
        xs = row_centres(self.row)
        # leaves sit under the gaps that hold the taps, leaf 0 and leaf 15 one gap further out
        gaps = [(xs[index + 1] + xs[index + 2]) / 2 for index in range(len(self.pieces) - 1)]
        # a tap is the gap after the last piece of each segment but the last
        self.tap_gaps = [index for index in range(len(self.pieces) - 1)
                         if self.pieces[index]["low"] == self.pieces[index + 1]["high"]
                         and self.pieces[index]["low"].startswith("tap")]
        taps = [gaps[index] for index in self.tap_gaps]
        columns = [2 * taps[0] - taps[1]] + taps + [2 * taps[-1] - taps[-2]]
        shift = -(columns[0] + columns[-1]) / 2
        self.row_x = [grid(x + shift) for x in xs]
        self.gap_x = [grid(x + shift) for x in gaps]
        self.columns = [grid(x + shift) for x in columns]
        self.pitch = self.columns[1] - self.columns[0]
        if self.pitch - 2 * (0.44 + self.switch_n.half_width) < 0.27:
            raise ValueError("the string's pitch is too narrow for a pair of leaf switches")
        self.outputs = [grid((self.columns[2 * k] + self.columns[2 * k + 1]) / 2) for k in range(8)]

        # diode beside the right dummy
        right = self.row[-1][1]
        self.diode_x = grid(self.row_x[-1] + right.half_width + PART_GAP + self.diode.cell_half_width)
        # inverters beyond the tree, spines outwards
        self.inverter_x = {}
        base = self.columns[-1] + 1.0
        for bit, (side, slot) in INVERTER_SLOTS.items():
            self.inverter_x[bit] = grid(side * (base + slot * INVERTER_PITCH))
        reach = max(self.diode_x + self.diode.cell_half_width, -(self.row_x[0] - self.row[0][1].half_width),
                    base + INVERTER_PITCH + OUTPUT_SPINE + PAD / 2) + EDGE
        self.least_width = 2 * reach
        if reach > self.half + 1e-9:
            raise ValueError(f"the DAC needs {number(2 * reach)} um of width, {number(2 * self.half)} um was given")
        self.layout_rows()

    def layout_rows(self):
        """Heights from the top edge down, um."""
        tw = self.switch_n.w
        self.vdd_height = width_for("metal3", self.current_a, 0.6)
        self.vss_height = width_for("metal2", self.current_a, 0.5)
        tallest = max(2 * resistor.half_height for _, resistor in self.row)
        self.row_top = grid(-self.vdd_height - 0.4)
        self.row_bottom = grid(self.row_top - tallest)
        if self.diode.w + self.diode.below + 0.46 > tallest + 1e-9:
            raise ValueError(f"bottom diode fingers of {number(self.diode.w)} um stand taller than the string row "
                             f"({number(tallest)} um), use more fingers")
        self.upper_tap = grid(self.row_bottom - 0.6)
        # leaf bank: nfets over pfets
        leaf_n_top = self.upper_tap - 1.6
        self.leaf_n = grid(leaf_n_top - tw / 2)
        self.leaf_p = grid(self.leaf_n - LEAF_BOUNDARY)
        self.leaf_bar = grid((self.leaf_n + self.leaf_p) / 2)
        leaf_p_bottom = self.leaf_p - tw / 2
        self.well_top = self.leaf_p + tw / 2 + self.switch_p.below
        self.ntap = grid(leaf_p_bottom - 1.65)
        # tree bank: pfets over nfets
        tree_p_top = self.ntap - 3.7
        self.tree_p = grid(tree_p_top - tw / 2)
        self.tree_n = grid(self.tree_p - BANK_BOUNDARY)
        self.track_a = grid(self.tree_p - TRACK_A)
        self.track_b = grid(self.tree_p - TRACK_B)
        self.inverter_p_y = grid(tree_p_top - self.inverter_p.w / 2)
        self.well_bottom = min(self.tree_p - tw / 2, self.inverter_p_y - self.inverter_p.w / 2) - self.switch_p.below
        tree_n_bottom = self.tree_n - tw / 2
        self.lines = {}
        for index, signal in enumerate(LEAF_SIGNALS):
            self.lines[("leaf_n", signal)] = grid(leaf_n_top + NFET_LINE + index * TRACK)
            self.lines[("leaf_p", signal)] = grid(leaf_p_bottom - PFET_LINE - index * TRACK)
        for index, signal in enumerate(CHANNEL_SIGNALS):
            self.lines[("tree_p", signal)] = grid(tree_p_top + PFET_LINE + index * TRACK)
            self.lines[("tree_n", signal)] = grid(tree_n_bottom - NFET_LINE - index * TRACK)
        self.lower_tap = grid(tree_n_bottom - NFET_LINE - (len(CHANNEL_SIGNALS) - 1) * TRACK - 0.6)
        self.pin_y = grid(self.lower_tap - 0.6)
        self.bottom = self.pin_y - PAD / 2 - VIA_METAL / 2


def nfet(script, name, device, x, y, upside=False):
    """Places an nfet by the centre of its diffusion."""
    # Magic's box of a one-sided nfet stands 0.155 um off its diffusion centre, not the 0.165 um of Script.nfet
    offset = 0.155 if device.one_side else 0.0
    centre = y - offset if upside else y + offset
    script.device(name, "sky130_fd_pr__nfet_01v8", device.params(), x, centre,
                  device.cell_half_width, (device.w + device.below + 0.46) / 2, upside=upside)


def down_stack(script, x, y):
    script.via("via1", x, y)
    script.via("via2", x, y)


def supply_stack(script, x, y, via1_step, via2_step):
    """Via1 and via2 of two cuts each, grown from a single cut's place in the direction of their steps (x, y)."""
    for layer, (step_x, step_y) in (("via1", via1_step), ("via2", via2_step)):
        grow = (toolkit.span(layer, SUPPLY_CUTS) - toolkit.span(layer, 1)) / 2
        columns, rows = (SUPPLY_CUTS, 1) if step_x else (1, SUPPLY_CUTS)
        script.via(layer, x + step_x * grow, y + step_y * grow, columns, rows)


def column(script, x, y0, y1):
    script.vline("metal3", x, min(y0, y1), max(y0, y1), COLUMN)


def gate_line(plan, bank, signal, x, pad_edge):
    """Joins a gate contact whose metal1 edge is at pad_edge to its line in the bank's channel."""
    y = plan.lines[(bank, signal)]
    plan.script.rect("metal1", x - 0.145, pad_edge, x + 0.145, y + (PAD / 2 if y > pad_edge else -PAD / 2))
    plan.script.via("via1", x, y)
    low, high = plan.reach.get((bank, signal), (x, x))
    plan.reach[(bank, signal)] = (min(low, x), max(high, x))


def switch(plan, gate, input_x, toward, upper_bank, lower_bank):
    """One transmission gate in a column: the upper device has its gate contact up, the lower one down, and
    metal1 strips join their input and output contacts across the boundary."""
    script = plan.script
    x = grid(input_x + toward * 0.22)
    output_x = grid(input_x + toward * 0.44)
    names = {"n": f"xt{gate['name']}n", "p": f"xt{gate['name']}p"}
    gates = {"n": gate["nfet_gate"], "p": gate["pfet_gate"]}
    placed = {}
    for bank, upside in ((upper_bank, False), (lower_bank, True)):
        kind = bank[-1]
        y = getattr(plan, bank)
        device = plan.switch_n if kind == "n" else plan.switch_p
        if kind == "n":
            nfet(script, names[kind], device, x, y, upside=upside)
        else:
            script.pfet(names[kind], device, x, y, upside=upside)
        edge = y - device.bar_low if upside else y + device.bar_low
        gate_line(plan, bank, gates[kind], x, edge)
        placed[bank] = (y, device)
    upper_y, upper = placed[upper_bank]
    lower_y, lower = placed[lower_bank]
    for strip_x in (input_x, output_x):
        script.rect("metal1", strip_x - STRIP / 2, lower_y + lower.w / 2, strip_x + STRIP / 2, upper_y - upper.w / 2)
    return output_x


def string(plan):
    """The resistor row, its junctions, the vdd rail into its top and the diode under its bottom end."""
    script, current = plan.script, plan.current_a
    tops = []
    for (name, resistor), x in zip(plan.row, plan.row_x):
        centre = plan.row_bottom + resistor.half_height
        script.device(name, resistor.generator(), f"l {number(resistor.l)} guard 0", x, centre,
                      resistor.half_width, resistor.half_height)
        tops.append(plan.row_bottom + 2 * resistor.half_height)

    # dummies: metal1 over the body shorts the heads, down to the tap strip
    for index in (0, len(plan.row) - 1):
        resistor, x = plan.row[index][1], plan.row_x[index]
        script.rect("metal1", x - resistor.head_half, plan.upper_tap, x + resistor.head_half, tops[index] - 0.23)

    # junctions alternate bottom and top; a tap column drops from each tap's junction
    starts = {}
    head_low = plan.row_bottom + 0.6
    for gap, gap_x in enumerate(plan.gap_x):
        left, right = gap + 1, gap + 2
        (_, first), (_, second) = plan.row[left], plan.row[right]
        x0, x1 = plan.row_x[left], plan.row_x[right]
        if gap % 2 == 0:
            script.wire("dac", "metal1", x0 - first.head_half, head_low - 0.2, x1 + second.head_half, head_low + 0.2,
                        current)
            starts[gap] = head_low
        else:
            y0, y1 = grid(tops[left] - 0.8), grid(tops[right] - 0.8)
            high = max(y0, y1)
            for x, y in ((x0, y0), (x1, y1)):
                script.rated_via("dac", "via1", x, y, current)
                if y < high:
                    script.wire("dac", "metal2", x - PAD / 2, y - PAD / 2, x + PAD / 2, high, current)
            script.wire("dac", "metal2", x0 - PAD / 2, high - PAD / 2, x1 + PAD / 2, high + PAD / 2, current)
            starts[gap] = high
    for gap in plan.tap_gaps:
        x, y = plan.gap_x[gap], starts[gap]
        if gap % 2 == 0:
            script.via("via1", x, y)
        script.via("via2", x, y)
        column(script, x, y, plan.leaf_n)
        down_stack(script, x, plan.leaf_n)

    # vdd rail and the string's top
    script.wire("dac", "metal3", -plan.half, -plan.vdd_height, plan.half, 0.0, current)
    rail_y = -plan.vdd_height / 2
    first_x, first_head = plan.row_x[1], grid(tops[1] - 0.8)
    script.rated_via("dac", "via1", first_x, first_head, current, columns=1, least=SUPPLY_CUTS)
    script.wire("dac", "metal2", first_x - PAD / 2, first_head - PAD / 2, first_x + PAD / 2, rail_y + 0.2, current)
    script.rated_via("dac", "via2", first_x, rail_y, current, rows=1, least=SUPPLY_CUTS)
    script.pin("vdd", "metal3", -plan.half + 0.2, rail_y)
    script.pin("vdd", "metal3", plan.half - 0.2, rail_y)
    plan.terminals["vdd"] = ("metal3", rail_y, plan.vdd_height / 2)

    # vss rail over the upper tap strip, tied to it along its length
    script.tap_strip(-plan.half + 0.5, plan.upper_tap, plan.half - 0.5, plan.upper_tap, pitch=TAP_PITCH)
    script.wire("dac", "metal2", -plan.half, plan.upper_tap - plan.vss_height / 2, plan.half,
                plan.upper_tap + plan.vss_height / 2, current)
    for x in plan.outputs:
        script.via("via1", x, plan.upper_tap)
    script.pin("vss", "metal2", -plan.half + 0.2, plan.upper_tap)
    script.pin("vss", "metal2", plan.half - 0.2, plan.upper_tap)
    plan.terminals["vss"] = ("metal2", plan.upper_tap, plan.vss_height / 2)

    # bottom diode, each drain tied to the gate bar, each source down to the rail
    diode, x = plan.diode, plan.diode_x
    y = plan.row_bottom + 0.13 + diode.w / 2
    nfet(script, "xmbottom", diode, x, y)
    drains = [x + contact for contact in diode.drains()]
    top = y + diode.w / 2
    script.rect("metal1", x + diode.fingers[0] - diode.poly_half, top + diode.bar_low - diode.w / 2,
                max(drains[-1] + STRIP / 2, x + diode.fingers[-1] + diode.poly_half), top + 0.39)
    for drain_x in drains:
        script.rect("metal1", drain_x - STRIP / 2, top - 0.2, drain_x + STRIP / 2, top + 0.39)
    for contact in diode.sources():
        source_x = x + contact
        script.wire("dac", "metal1", source_x - STRIP / 2, plan.upper_tap, source_x + STRIP / 2, y - diode.w / 2,
                    current)
        script.rated_via("dac", "via1", source_x, plan.upper_tap, current)
    # the string's free end is at the top of its last piece when that piece's lower head takes a junction
    drain_x = drains[0]
    end_x = plan.row_x[-2]
    end_y = grid(tops[-2] - 0.8) if (len(plan.pieces) - 2) % 2 == 0 else head_low
    landing = grid(min(max(end_y, y - diode.w / 2 + 0.3), top - 0.4))
    script.rated_via("dac", "via1", end_x, end_y, current)
    script.wire("dac", "metal2", end_x - PAD / 2, end_y - PAD / 2, drain_x + PAD / 2, end_y + PAD / 2, current)
    if abs(landing - end_y) > 1e-9:
        script.wire("dac", "metal2", drain_x - PAD / 2, min(landing, end_y), drain_x + PAD / 2, max(landing, end_y),
                    current)
    script.rated_via("dac", "via1", drain_x, landing, current)
    # further drains take the string's current on metal2, so the gate bar carries none
    if len(drains) > 1:
        script.wire("dac", "metal2", drain_x - PAD / 2, landing - PAD / 2, drains[-1] + PAD / 2, landing + PAD / 2,
                    current)
        for other_x in drains[1:]:
            script.rated_via("dac", "via1", other_x, landing, current)


def leaves(plan):
    """Level 0: sixteen switches under the tap columns, nfets over pfets, each pair's outputs joined by a bar."""
    script = plan.script
    gates = [gate for gate in dac_string.tree() if gate["name"].startswith("0_")]
    for leaf, gate in enumerate(gates):
        toward = 1 if leaf % 2 == 0 else -1
        switch(plan, gate, plan.columns[leaf], toward, "leaf_n", "leaf_p")
    for pair, x in enumerate(plan.outputs):
        low, high = plan.columns[2 * pair] + 0.44, plan.columns[2 * pair + 1] - 0.44
        script.hline("metal1", low - STRIP / 2, high + STRIP / 2, plan.leaf_bar, PAD)
        down_stack(script, x, plan.leaf_bar)
        column(script, x, plan.leaf_bar, plan.tree_p)
        down_stack(script, x, plan.tree_p)

    # vdd and vss columns feed leaf 0 and leaf 15 and go on to the taps of the banks. The second cut of each joint
    # grows down the leaf's strip, away from its gate contact. At the tap strips via1 grows inwards and via2 outwards,
    # clear of the leaves' output columns.
    vdd_x, vss_x = plan.columns[0], plan.columns[-1]
    column(script, vdd_x, -plan.vdd_height / 2, plan.ntap)
    for x in (vdd_x, vss_x):
        supply_stack(script, x, plan.leaf_n, (0, -1), (0, -1))
    supply_stack(script, vdd_x, plan.ntap, (1, 0), (-1, 0))
    script.via("via2", vss_x, plan.upper_tap, SUPPLY_CUTS, 1)
    column(script, vss_x, plan.upper_tap, plan.lower_tap)
    supply_stack(script, vss_x, plan.lower_tap, (-1, 0), (1, 0))


def tree(plan):
    """Levels 1 to 3 in one bank, pfets over nfets: level 1 under the leaf pairs, level 2 and 3 pairs between them,
    their outputs on two tracks through the boundary."""
    script = plan.script
    gates = {gate["name"]: gate for gate in dac_string.tree()}
    bars = {}

    def pair(bit, index, inputs, track):
        outputs = []
        for side, input_x in zip("ab", inputs):
            toward = 1 if side == "a" else -1
            outputs.append(switch(plan, gates[f"{bit}_{index}{side}"], input_x, toward, "tree_p", "tree_n"))
        script.hline("metal1", outputs[0] - STRIP / 2, outputs[1] + STRIP / 2, track, PAD)
        return grid((inputs[0] + inputs[1]) / 2)

    for index in range(4):
        bars[(1, index)] = pair(1, index, plan.outputs[2 * index:2 * index + 2], plan.track_a)
    for index in range(2):
        centre = grid((plan.outputs[4 * index + 1] + plan.outputs[4 * index + 2]) / 2)
        bars[(2, index)] = pair(2, index, (centre - PAIR_HALF, centre + PAIR_HALF), plan.track_b)
    # the last pair sits between the middle leaves, on the axis only where the string's pieces are symmetric
    last = grid((plan.outputs[3] + plan.outputs[4]) / 2)
    pair(3, 0, (last - PAIR_HALF, last + PAIR_HALF), plan.track_a)

    # jumpers from each pair's bar to the input of the next level
    for index in range(2):
        centre = grid((plan.outputs[4 * index + 1] + plan.outputs[4 * index + 2]) / 2)
        for bar, input_x in ((bars[(1, 2 * index)], centre - PAIR_HALF), (bars[(1, 2 * index + 1)], centre + PAIR_HALF)):
            jumper(script, bar, input_x, plan.track_a)
        jumper(script, bars[(2, index)], (last - PAIR_HALF, last + PAIR_HALF)[index], plan.track_b)

    # vout rises on metal4 to a pad at the top edge
    script.stack(last, plan.track_a, top="metal4")
    script.vline("metal4", last, plan.track_a - 0.25, -0.4, 0.4)
    script.rect("metal4", last - 0.4, -0.8, last + 0.4, 0.0)
    script.pin("vout", "metal4", last, -0.4)
    plan.terminals["vout"] = ("metal4", last, -0.4)


def jumper(script, x0, x1, y):
    script.via("via1", x0, y)
    script.via("via1", x1, y)
    script.hline("metal2", min(x0, x1) - PAD / 2, max(x0, x1) + PAD / 2, y, PAD)


def inverters(plan):
    """Each code inverter at an end of the tree bank, with its input and output spines outward of it."""
    script = plan.script
    for bit, (side, _) in INVERTER_SLOTS.items():
        x = plan.inverter_x[bit]
        p, n = plan.inverter_p, plan.inverter_n
        py, ny = plan.inverter_p_y, plan.tree_n
        script.pfet(f"xinvp{bit}", p, x, py)
        nfet(script, f"xinvn{bit}", n, x, ny, upside=True)
        drain_x, source_x = grid(x + side * 0.22), grid(x - side * 0.22)
        jog_x = grid(x - side * 0.42)
        input_x, output_x = grid(x + side * INPUT_SPINE), grid(x + side * OUTPUT_SPINE)

        # output: drains joined, out on track b to the output spine
        script.rect("metal1", drain_x - STRIP / 2, ny + n.w / 2, drain_x + STRIP / 2, py - p.w / 2)
        script.via("via1", drain_x, plan.track_b)
        script.hline("metal2", min(drain_x, output_x) - PAD / 2, max(drain_x, output_x) + PAD / 2, plan.track_b, PAD)
        script.via("via2", output_x, plan.track_b)

        # sources to the taps of their banks
        for y, device, tap in ((py, p, plan.ntap), (ny, n, plan.lower_tap)):
            script.rect("metal1", min(source_x, jog_x) - STRIP / 2, y - device.w / 2,
                        max(source_x, jog_x) + STRIP / 2, y + device.w / 2)
            script.vline("metal1", jog_x, min(y, tap), max(y, tap), STRIP)

        # input: both gate contacts out to the input spine
        for y, device, sign in ((py, p, 1), (ny, n, -1)):
            pad_low, pad_high = sorted((y + sign * device.bar_low, y + sign * (device.bar_low + 0.23)))
            script.rect("metal1", min(x, input_x) - 0.145, pad_low, max(x, input_x) + STRIP / 2, pad_high)
            script.vline("metal1", input_x, min(y, pad_low), max(y, pad_high), STRIP)
            down_stack(script, input_x, y)

        # spines reach their lines, the input spine also the pin at the bottom edge
        signal, complement = f"code{bit}", f"code{bit}_b"
        for spine_x, name, low in ((input_x, signal, plan.pin_y), (output_x, complement, plan.track_b)):
            ys = [low]
            for (bank, line_signal), y in plan.lines.items():
                if line_signal == name:
                    ys.append(y)
                    script.via("via2", spine_x, y)
                    start, end = plan.reach[(bank, line_signal)]
                    script.hline("metal2", min(start, spine_x) - PAD / 2, max(end, spine_x) + PAD / 2, y, LINE)
            column(script, spine_x, min(ys), max(ys))
        script.via("via2", input_x, plan.pin_y)
        script.pin(signal, "metal2", input_x, plan.pin_y)
        plan.terminals[signal] = ("metal2", input_x, plan.pin_y)


def wells(plan):
    script = plan.script
    script.rect("nwell", -plan.half + 0.2, plan.well_bottom, plan.half - 0.2, plan.well_top)
    script.ntap_strip(-plan.half + 0.6, plan.ntap, plan.half - 0.6, pitch=TAP_PITCH)
    script.tap_strip(-plan.half + 0.5, plan.lower_tap, plan.half - 0.5, plan.lower_tap, pitch=TAP_PITCH)


def draw(point, current_a, width_um):
    plan = Plan(point, current_a, width_um)
    for part in (string, leaves, tree, inverters, wells):
        part(plan)
    script = plan.script
    script.extend_box(-plan.half, plan.bottom, plan.half, 0.0)
    return Cell(script=script, box=list(script.box), terminals=plan.terminals)


def least_width_um(point, current_a):
    """The narrowest box the DAC can be drawn in."""
    return Plan(point, current_a, 1e6).least_width


def area_um2(point, current_a, width_um):
    x0, y0, x1, y1 = draw(point, current_a, width_um).box
    return (x1 - x0) * (y1 - y0)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m busora.layout.dac")
    parser.add_argument("study", help="dac.json of the DAC study")
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=float, default=47.0)
    args = parser.parse_args(argv)
    version = json.loads(Path(args.study).read_text())["versions"]["string"]
    point, current_a = version["point"], version["figures"]["current_max_a"]
    out_dir = Path(args.out)
    cell = draw(point, current_a, args.width)
    toolkit.run_magic([(CELL, cell.script)], CELL, out_dir)
    (out_dir / f"{CELL}.spice").write_text(dac_string.netlist(point, source=Path(args.study).name))
    record = {"cell": CELL, "box_um": cell.box, "terminals": cell.terminals, "current_a": current_a,
              "derating": toolkit.DERATING, "margin": toolkit.MARGIN, "rated": cell.script.rated}
    (out_dir / f"{CELL}.json").write_text(json.dumps(record, indent=1) + "\n")
    x0, y0, x1, y1 = cell.box
    print(f"{CELL}: {number(x1 - x0)} x {number(y1 - y0)} um, {out_dir / (CELL + '.gds')}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
