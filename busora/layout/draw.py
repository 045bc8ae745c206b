"""The drawing toolkit that every cell of the block shares: Magic's grid, the kit's devices as its generators draw
them, vias and wires rated for their DC current, tap rings and strips, and the Magic run that writes GDS and LEF."""
import math
import shutil
import subprocess
from pathlib import Path

from busora import kit

GRID = 0.005

# clearances that every cell keeps, um
RING_CLEARANCE = 0.6
PART_GAP = 0.6
EDGE = 0.4

# tap ring cross-section
TAP_WIDTH = 0.29
# a piece of a contact row that Magic cuts into one or two contacts
CONTACT_PIECE = 0.6
WELL_ENCLOSURE = 0.18
CONTACT = 0.17
RING_METAL1 = 0.23
IMPLANT = 0.125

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
# a supply joint takes two cuts at least, so that one open cut leaves it joined
SUPPLY_CUTS = 2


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


class Pfet(Nfet):
    """A pfet_01v8 as Magic's generator draws it, in its own nwell, about its diffusion centre; w is one finger."""

    def __init__(self, w, l, nf=1, one_side=False):
        super().__init__(w, l, nf, one_side)
        # the gate contacts sit further out than an nfet's
        self.bar_low = w / 2 + 0.205
        self.bar_high = w / 2 + 0.435
        # the generator's nwell reaches 0.5 um past the diffusion on a contact side and 0.31 um on a bare one
        self.above = 0.5
        self.below = 0.31 if one_side else 0.5
        self.cell_half_width = self.half_width + WELL_ENCLOSURE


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

    def rated_via(self, path, layer, x, y, current_a, columns=None, rows=None, least=1):
        """The fewest cuts that rate current_a, and no fewer than least, laid out in the given columns or rows."""
        cuts = max(least, cuts_for(layer, current_a))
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

    def pfet(self, name, device, x, y, upside=False):
        """Places a pfet by the centre of its diffusion, as nfet does."""
        offset = (device.above - device.below) / 2
        centre = y - offset if upside else y + offset
        self.device(name, "sky130_fd_pr__pfet_01v8", device.params(), x, centre,
                    device.cell_half_width, (device.w + device.above + device.below) / 2, upside=upside)

    def contact_pieces(self, layer, x0, x1, y, pitch=None):
        """A horizontal row of contacts from x0 to x1, whole or in short pieces at a pitch."""
        half = CONTACT / 2
        if pitch is None:
            self.rect(layer, x0, y - half, x1, y + half)
            return
        count = max(1, int((x1 - x0 - CONTACT_PIECE) / pitch) + 1)
        start = x0 + (x1 - x0 - CONTACT_PIECE - (count - 1) * pitch) / 2
        for index in range(count):
            left = start + index * pitch
            self.rect(layer, left, y - half, left + CONTACT_PIECE, y + half)

    def ntap_strip(self, x0, y, x1, pitch=None):
        """A horizontal strip of n-tap and li with contacts, for an nwell; metal1 over it."""
        for layer, width in (("nsd", TAP_WIDTH), ("locali", CONTACT), ("metal1", RING_METAL1)):
            self.rect(layer, x0, y - width / 2, x1, y + width / 2)
        for layer, inset in (("nsc", 0.3), ("mcon", 0.35)):
            self.contact_pieces(layer, x0 + inset, x1 - inset, y, pitch)

    def pin(self, name, layer, x, y):
        # braces keep a bus bit such as code[0] from Tcl command substitution
        self.add(f"pin {{{name}}} {layer} {internal(x - 0.15)} {internal(y - 0.15)} {internal(x + 0.15)} {internal(y + 0.15)}")

    def label(self, name, layer, x, y):
        """A net name that is no port, on metal already drawn in this cell."""
        self.add(f"netname {{{name}}} {layer} {internal(x - 0.1)} {internal(y - 0.1)} {internal(x + 0.1)} {internal(y + 0.1)}")

    def tap_strip(self, x0, y0, x1, y1, metal=True, pitch=None):
        """A straight strip of tap and li, with contacts along it, whole or in pieces at a pitch on a horizontal
        strip; x0..x1, y0..y1 is its centre line."""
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
                self.contact_pieces(layer, x0 + inset, x1 - inset, y0, pitch)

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

proc netname {name layer x0 y0 x1 y1} {
    box values $x0 $y0 $x1 $y1
    label $name c $layer
}
"""


FINISHED = "layout finished"
LEF_NOTE = "# generated by busora layout with Magic's lef write (busora/layout/draw.py); do not edit\n"
FAILED = "layout failed"


class MagicError(RuntimeError):
    pass


def cell_tcl(name, script):
    """A Tcl procedure that draws one cell; its subcells must be drawn before it."""
    body = "".join("    " + line + "\n" for line in script.lines)
    return f"\nproc draw_{name} {{}} {{\n    cellname create {name}\n    load {name}\n{body}}}\n"


def write_tcl(cells, top, out_dir):
    """The Magic script that draws cells in order, writes each one's GDS and the top cell's LEF."""
    out_dir = Path(out_dir).resolve()
    text = PREAMBLE
    for name, script in cells:
        text += cell_tcl(name, script)
    for name, _ in cells:
        text += (f"\nif {{[catch draw_{name} problem]}} {{\n"
                 f"    puts stderr \"{name} {FAILED}: $problem\"\n"
                 "    quit -noprompt\n"
                 "}\n")
    for name, _ in cells:
        text += f"load {name}\nselect top cell\ngds write {{{out_dir / (name + '.gds')}}}\n"
    text += (f"load {top}\nselect top cell\n"
             f"lef write {{{out_dir / (top + '.lef')}}} -hide\n"
             f"puts \"{top} {FINISHED}\"\n"
             "quit -noprompt\n")
    tcl_path = out_dir / f"{top}.tcl"
    out_dir.mkdir(parents=True, exist_ok=True)
    tcl_path.write_text(text)
    return tcl_path


def run_magic(cells, top, out_dir):
    """Draws the cells in Magic and returns the GDS of each; fails unless every GDS and the top's LEF were written."""
    out_dir = Path(out_dir)
    magic = shutil.which("magic")
    if magic is None:
        raise MagicError("magic is not on the PATH")
    rcfile = kit.kit_path("libs.tech", "magic", "sky130A.magicrc")
    written = [out_dir / f"{name}.gds" for name, _ in cells] + [out_dir / f"{top}.lef"]
    for path in written:
        path.unlink(missing_ok=True)
    tcl_path = write_tcl(cells, top, out_dir)
    log_path = out_dir / f"{top}.magic.log"
    # stdin is closed so that Magic exits instead of waiting at its prompt after a Tcl error
    result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), tcl_path.name],
                            cwd=out_dir, stdin=subprocess.DEVNULL, capture_output=True, text=True)
    log = result.stdout + result.stderr
    log_path.write_text(log)
    missing = [str(path) for path in written if not path.is_file()]
    if result.returncode != 0 or f"{top} {FINISHED}" not in result.stdout or FAILED in log or missing:
        tail = "\n".join(log.splitlines()[-30:])
        raise MagicError(f"magic did not write {', '.join(missing) or 'its files cleanly'} (exit {result.returncode}), "
                         f"{log_path} ends with:\n{tail}")
    lef_path = out_dir / f"{top}.lef"
    lef_path.write_text(LEF_NOTE + lef_path.read_text())
    return {name: out_dir / f"{name}.gds" for name, _ in cells}
