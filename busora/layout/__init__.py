"""The ctle cell as drawn: the core's placement with the boost DAC placed below it, from the one drawing toolkit."""
import functools
import json
from pathlib import Path

from busora.layout import core, draw
from busora.layout.core import branch_currents

PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "code[3]", "code[2]", "code[1]", "code[0]"]
DAC_CELL = "dac_string"
# the capacitors' bottom plates keep 1.34 um from the DAC's metal3 (capm.11)
DAC_GAP = 2.0
# the DAC's supply lines at the cell's edges carry microamps, so they are drawn at a sturdy width, 0.2 um clear of
# the DAC's box
SUPPLY_LINE = 0.4
SUPPLY_MARGIN = 0.6
# the capacitors' top-plate metal4 leaves no room on the axis, so vctl crosses them on metal5
VCTL_LINE = 1.6
# Magic paints a via4 contact with its metal4 surround, 1.18 um for one 0.8 um cut, and metal5 reaches 0.12 um past it
VIA4 = 1.18
VIA4_METAL4 = 0.0
VIA4_METAL5 = 0.15

__all__ = ["PORTS", "area_um2", "bounding_box", "branch_currents", "build", "place"]


def dac_width(core_width, least):
    """The DAC spans the core's width less a margin at each edge for the supply lines, or its own least width."""
    return draw.grid_up(max(core_width - 2 * SUPPLY_MARGIN, least) / 2) * 2


def copy_into(script, drawn, x, y, prefix="dac_"):
    """The DAC's drawing copied flat into the ctle cell at x, y, its pins left to the ctle's own."""
    dx, dy = draw.internal(x), draw.internal(y)
    for line in drawn.lines:
        words = line.split()
        if words[0] == "rect":
            x0, y0, x1, y1 = (int(value) for value in words[2:6])
            script.add(f"rect {words[1]} {x0 + dx} {y0 + dy} {x1 + dx} {y1 + dy}")
        elif words[0] == "device":
            script.add(" ".join(["device", prefix + words[1], str(int(words[2]) + dx), str(int(words[3]) + dy)]
                                + words[4:]))
        elif words[0] != "pin":
            raise ValueError(f"the DAC's drawing holds a line the ctle cannot copy: {line}")


def via4(script, x, y):
    half = VIA4 / 2
    script.rect("via4", x - half, y - half, x + half, y + half)
    script.rect("metal4", x - half - VIA4_METAL4, y - half - VIA4_METAL4, x + half + VIA4_METAL4, y + half + VIA4_METAL4)
    script.rect("metal5", x - half - VIA4_METAL5, y - half - VIA4_METAL5, x + half + VIA4_METAL5, y + half + VIA4_METAL5)


class Placed:
    """The ctle cell's script, the DAC cell placed in it and where its origin sits."""

    def __init__(self, plan, cell, origin):
        self.plan, self.cell, self.origin = plan, cell, origin

    @property
    def script(self):
        return self.plan.script


def place(devices, currents, dac):
    """The core, and the DAC below it across the core's width, joined to MD's gate and to both supply straps."""
    from busora.layout import dac as dac_layout

    plan = core.place(devices, currents)
    script, edge = plan.script, plan.anchor["edge_x"]
    core_box = list(script.box)
    current = dac["current_max_a"]
    width = dac_width(core_box[2] - core_box[0], dac_layout.least_width_um(dac["point"], current))
    cell = dac_layout.draw(dac["point"], current, width)
    x, y = 0.0, draw.grid(core_box[1] - DAC_GAP)
    copy_into(script, cell.script, x, y)
    script.extend_box(x + cell.box[0], y + cell.box[1], x + cell.box[2], y + cell.box[3])
    for record in cell.script.rated:
        box = record["box"]
        script.rated.append(dict(record, box=[box[0] + x, box[1] + y, box[2] + x, box[3] + y]))

    # vctl up the axis on metal5, from the DAC's output to MD's gate
    _, vout_x, vout_y = cell.terminals["vout"]
    low = draw.grid(y + DAC_GAP / 2)
    high = plan.anchor["vctl_y"]
    script.vline("metal4", vout_x + x, vout_y + y - 0.15, low + 0.15, 0.3)
    script.hline("metal4", min(vout_x + x, 0.0) - 0.15, max(vout_x + x, 0.0) + 0.15, low, 0.3)
    for level in (low, high):
        via4(script, 0.0, level)
    script.vline("metal5", 0.0, low - VCTL_LINE / 2, high + VCTL_LINE / 2, VCTL_LINE)
    script.label("vctl", "metal5", 0.0, (low + high) / 2)

    # vss and vdd down both edges beside the DAC, from the core's straps to the ends of the DAC's rails
    vss_layer, vss_y, vss_half = cell.terminals["vss"]
    vdd_layer, vdd_y, vdd_half = cell.terminals["vdd"]
    if (vss_layer, vdd_layer) != ("metal2", "metal3"):
        raise ValueError(f"the DAC's rails are on {vss_layer} and {vdd_layer}, the ctle joins them on metal2 and metal3")
    line = max(SUPPLY_LINE, draw.width_for("metal2", current), draw.width_for("metal4", current))
    strap_y, strap = plan.anchor["vdd_strap"]
    _, vss_strap = plan.anchor["vss_strap"]
    half = max(edge, width / 2 + SUPPLY_MARGIN)
    via_half = draw.span("via3", max(draw.SUPPLY_CUTS, draw.cuts_for("via3", current))) / 2 + draw.VIA_METAL
    for side in (-1, 1):
        outer, inner, rail = side * half, side * (half - line), side * (width / 2 - 0.1)
        middle = (outer + inner) / 2
        if half > edge:
            script.wire("dac", "metal2", side * (edge - 0.1), -vss_strap / 2, outer, vss_strap / 2, current)
            script.wire("dac", "metal3", side * (edge - 0.1), strap_y - strap / 2, outer, strap_y + strap / 2, current)
        script.wire("dac", "metal2", inner, y + vss_y - vss_half, outer, 0.0, current)
        script.wire("dac", "metal2", rail, y + vss_y - vss_half, outer, y + vss_y + vss_half, current)
        script.wire("dac", "metal4", inner, y + vdd_y - via_half, outer, strap_y + via_half, current)
        script.wire("dac", "metal3", rail, y + vdd_y - vdd_half, outer, y + vdd_y + vdd_half, current)
        script.rated_via("dac", "via3", middle, strap_y, current, columns=1, least=draw.SUPPLY_CUTS)
        script.rated_via("dac", "via3", middle, y + vdd_y, current, columns=1, least=draw.SUPPLY_CUTS)

    # code pins in the top cell, over the DAC's own
    for bit in range(4):
        layer, pin_x, pin_y = cell.terminals[f"code{bit}"]
        script.rect(layer, pin_x + x - 0.15, pin_y + y - 0.15, pin_x + x + 0.15, pin_y + y + 0.15)
        script.pin(f"code[{bit}]", layer, pin_x + x, pin_y + y)
    return Placed(plan, cell, (x, y))


def bounding_box(devices, currents, dac):
    """The cell's bounding box in um, as the generators will draw it, without running Magic."""
    return place(devices, currents, dac).script.box


@functools.lru_cache(maxsize=16)
def _dac_extent(point_text, current_a):
    from busora.layout import dac as dac_layout

    point = json.loads(point_text)
    least = dac_layout.least_width_um(point, current_a)
    return least, -dac_layout.draw(point, current_a, draw.grid_up(least / 2) * 2).box[1]


def area_um2(devices, currents, dac):
    """The area of the box that place draws, from the core's box and the DAC's height, which its width leaves alone."""
    x0, y0, x1, y1 = core.place(devices, currents).script.box
    least, height = _dac_extent(json.dumps(dac["point"], sort_keys=True), dac["current_max_a"])
    width = max(x1 - x0, dac_width(x1 - x0, least) + 2 * SUPPLY_MARGIN)
    return width * (y1 - (draw.grid(y0 - DAC_GAP) - height))


def build(devices, currents, dac, out_dir):
    """ctle.gds with the DAC in it, dac_string.gds alone, ctle.lef and layout.json."""
    out_dir = Path(out_dir)
    placed = place(devices, currents, dac)
    script = placed.script
    # one Magic run for each file, since a cell written second in one run lost the rpm of its resistors
    draw.run_magic([(DAC_CELL, placed.cell.script)], DAC_CELL, out_dir)
    gds = draw.run_magic([("ctle", script)], "ctle", out_dir)
    record = {"cell": "ctle", "pair_box_um": script.pair_box, "box_um": script.box, "currents": currents,
              "dac": {"cell": DAC_CELL, "origin_um": list(placed.origin), "box_um": placed.cell.box,
                      "current_a": dac["current_max_a"]},
              "derating": draw.DERATING, "margin": draw.MARGIN, "rated": script.rated}
    (out_dir / "layout.json").write_text(json.dumps(record, indent=1) + "\n")
    return gds["ctle"]
