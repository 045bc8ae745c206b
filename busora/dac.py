import math
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from busora import ROOT, crossings, decks, devices, kit, measure
from busora.layout import core as core_layout, draw
from busora.size import GRID_UM, snap, workers

CODES = measure.CODES
CELLS = {"string": "dac_string", "r2r": "dac_r2r", "current": "dac_current"}
PORTS = "code0 code1 code2 code3 vdd vss ibias vout"
# the string takes no reference from the core
OWN_PORTS = {"dac_string": "code0 code1 code2 code3 vdd vss vout"}
SPEC_CORNERS = ("tt", "ss_hot", "ff_cold")
BUDGET = {
    "step_db": crossings.STEP_BUDGET_DB,
    "bottom_db": 1.5,
    "top_db": 6.5,
    "alone_share": 0.5,
    "current_a": 0.1e-3,
    "settle_s": 1e-6,
}
# the sizing aims above the step budget, as the grading is read off a map of ideal gate levels
STEP_AIM_DB = 0.125
SAMPLES = 40
FIRST_SEED = 2001
MAP_STEP_V = 0.01
SETTLE_EDGE_S = 10e-9
SETTLE_STEP_S = 0.1e-9
# the end codes are the budget's at ss_hot; the middle step also exercises a version's reference loops, so it is
# timed at every condition
TRANSITIONS = ((0, 15), (15, 0), (7, 8), (8, 7))
MIDDLE = ((7, 8), (8, 7))


class DacError(RuntimeError):
    pass


def progress(line):
    print(f"busora dac: {line}", file=sys.stderr, flush=True)


def conditions():
    """The specification's three corners and the crossings, each under the tt corner's parameters."""
    params = kit.corner("tt").params
    return list(kit.corners()) + [crossings.with_params(item, params) for item in crossings.CROSSINGS]


def render(cell, context, source="dac.json"):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "templates"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return environment.get_template(f"{cell}.spice.j2").render(context, source=source)


COUNTING = threading.Lock()


def count_runs(counter, runs=1):
    with COUNTING:
        counter["ngspice_runs"] = counter.get("ngspice_runs", 0) + runs


# benches of the study

CORE_LINES = [
    "vsupply vdd 0 {vdd}",
    "vdac vdda 0 {vdd}",
    "iref vdd ibias {ibias}",
    "vinp inp_src 0 dc {vcm_in} ac 0.5",
    "vinn inn_src 0 dc {vcm_in} ac -0.5",
    "rsp inp_src inp {rs_in}",
    "rsn inn_src inn {rs_in}",
    "xdut vdd 0 inp inn outp outn ibias vctl ctle_core",
    "cloadp outp 0 {cload}",
    "cloadn outn 0 {cload}",
]


def _alter_code(code, vdd):
    return [f"alter vcode{bit} dc = {vdd if code >> bit & 1 else 0:g}" for bit in range(4)]


def ports(cell):
    return OWN_PORTS.get(cell, PORTS)


def instance(cell):
    """The DAC under study on the code lines c0 to c3, the study's own vdda supply and MD's gate."""
    nodes = {"code0": "c0", "code1": "c1", "code2": "c2", "code3": "c3", "vdd": "vdda", "vss": "0", "ibias": "ibias",
             "vout": "vctl"}
    return "xdac " + " ".join(nodes[port] for port in ports(cell).split()) + f" {cell}"


def header(item, mismatch=False, seed=None):
    lines = decks.corner_header(item, mismatch).rstrip("\n").split("\n")
    if seed is not None:
        lines.append(f".option seed={seed}")
    return lines


def sweep_deck(item, core_path, dac_path, cell, with_ac=True, mismatch=False, seed=None):
    """The DAC driving MD's gate in the core: its output, its supply current and the peaking at every code."""
    lines = [f"* busora {cell} in circuit, {item.name}" + (f", seed {seed}" if seed else "")]
    lines += header(item, mismatch, seed)
    lines += [f".include {Path(core_path).resolve()}", f".include {Path(dac_path).resolve()}"]
    lines += CORE_LINES + [f"vcode{bit} c{bit} 0 dc 0" for bit in range(4)]
    lines += [instance(cell)]
    lines += [".control", "set num_threads=1", "echo code vout idac lo hi > sweep.txt"]
    for code in range(CODES):
        lines += _alter_code(code, item.vdd)
        lines += ["op", "let vo = v(vctl)", "let id = -i(vdac)", "set vo_value = $&vo", "set id_value = $&id"]
        if with_ac:
            lines += ["ac dec 1 1e6 1e9", "let gain = db(v(outp) - v(outn))", "let lo = gain[0]", "let hi = gain[3]",
                      f"echo {code} $vo_value $id_value $&lo $&hi >> sweep.txt"]
        else:
            lines += [f"echo {code} $vo_value $id_value 0 0 >> sweep.txt"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


SWEEP_COLUMNS = ["code", "vout", "idac", "lo", "hi"]


def read_sweep(folder):
    path = Path(folder) / "sweep.txt"
    data = measure.read_columns(path, len(SWEEP_COLUMNS), header=SWEEP_COLUMNS)
    if len(data) != CODES or not np.array_equal(data[:, 0], np.arange(CODES)):
        raise DacError(f"{path}: expected one row for each code 0 to {CODES - 1} in order")
    return {"vout": data[:, 1], "idac_a": data[:, 2], "peaking_db": data[:, 4] - data[:, 3]}


def sweep(item, core_path, dac_path, cell, folder, counter, with_ac=True, mismatch=False, seed=None):
    deck = sweep_deck(item, core_path, dac_path, cell, with_ac, mismatch, seed)
    devices.run_deck(deck, folder, "sweep.sp", ["sweep.txt"])
    count_runs(counter)
    return read_sweep(folder)


def map_deck(item, core_path):
    """MD's gate held by an ideal level, stepped from 0 V to vdd, with the peaking at each level."""
    lines = [f"* busora peaking map, {item.name}"] + header(item)
    lines += [f".include {Path(core_path).resolve()}"]
    lines += CORE_LINES
    lines += ["vlevel vctl 0 dc 0", ".control", "set num_threads=1", "echo level lo hi > map.txt"]
    steps = int(math.floor(item.vdd / MAP_STEP_V + 1e-9))
    levels = [index * MAP_STEP_V for index in range(steps + 1)]
    if levels[-1] < item.vdd - 1e-9:
        levels.append(item.vdd)
    for level in levels:
        lines += [f"alter vlevel dc = {level:.4f}", "ac dec 1 1e6 1e9", "let gain = db(v(outp) - v(outn))",
                  "let lo = gain[0]", "let hi = gain[3]", f"echo {level:.4f} $&lo $&hi >> map.txt"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


class PeakingMap:
    """The core's 1 GHz peaking against MD's gate level at one condition, from an ideal level."""

    def __init__(self, name, vdd, levels, peaking):
        levels, peaking = np.asarray(levels, float), np.asarray(peaking, float)
        if len(levels) < 2 or np.any(np.diff(levels) <= 0) or not np.all(np.isfinite(peaking)):
            raise DacError(f"{name}: the peaking map is not a rising sweep of finite values")
        self.name, self.vdd, self.levels, self.peaking = name, vdd, levels, peaking

    def __call__(self, level):
        return np.interp(level, self.levels, self.peaking)


def peaking_maps(core_path, folder, counter):
    items = conditions()

    def run(item):
        run_folder = devices.run_deck(map_deck(item, core_path), Path(folder) / item.name, "map.sp", ["map.txt"])
        data = measure.read_columns(run_folder / "map.txt", 3, header=["level", "lo", "hi"])
        return PeakingMap(item.name, item.vdd, data[:, 0], data[:, 2] - data[:, 1])

    with ThreadPoolExecutor(max_workers=workers()) as pool:
        found = list(pool.map(run, items))
    count_runs(counter, len(items))
    return {entry.name: entry for entry in found}


def settle_deck(item, core_path, dac_path, cell, start_code, end_code):
    """A code change at SETTLE_EDGE_S with MD's gate as the load."""
    lines = [f"* busora {cell} settling, {item.name}, code {start_code} to {end_code}"] + header(item)
    lines += [f".include {Path(core_path).resolve()}", f".include {Path(dac_path).resolve()}"] + CORE_LINES
    edge, rise = SETTLE_EDGE_S, 100e-12
    for bit in range(4):
        before = item.vdd if start_code >> bit & 1 else 0.0
        after = item.vdd if end_code >> bit & 1 else 0.0
        lines.append(f"vcode{bit} c{bit} 0 pwl(0 {before:g} {edge:g} {before:g} {edge + rise:g} {after:g})")
    # the run goes on for a second budget's length, so a slow swing that passes the level at the window's end shows
    stop = edge + 2 * BUDGET["settle_s"]
    lines += [instance(cell), ".control", "set num_threads=1", "set wr_singlescale",
              f"tran {SETTLE_STEP_S:g} {stop:g} 0 {SETTLE_STEP_S * 10:g}", "wrdata settle.txt v(vctl)", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def settling_time(time, value, edge, final, tolerance):
    """Time after the edge at which the output last lay outside final ± tolerance."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) < 2 or np.any(np.diff(time) <= 0):
        raise DacError("the settling waveform does not rise in time")
    after = time >= edge
    outside = np.nonzero(after & (np.abs(value - final) > tolerance))[0]
    if outside.size == 0:
        return 0.0
    last = int(outside[-1])
    if last == len(time) - 1:
        return math.inf
    return float(time[last + 1] - edge)


def settle(item, core_path, dac_path, cell, levels, folder, counter, transitions=TRANSITIONS):
    """Settling of each code change, against half a mean step of the given levels."""
    mean = abs(levels[-1] - levels[0]) / (CODES - 1)
    found = {}
    for start, end in transitions:
        # a step smaller than the mean is held to half of itself
        tolerance = min(mean, abs(levels[end] - levels[start])) / 2
        run_folder = devices.run_deck(settle_deck(item, core_path, dac_path, cell, start, end),
                                      Path(folder) / f"code{start}_to_{end}", "settle.sp", ["settle.txt"])
        count_runs(counter)
        data = measure.read_columns(run_folder / "settle.txt", 2)
        found[f"{start}_to_{end}"] = settled_after(data[:, 0], data[:, 1], levels[end], tolerance)
    return found


def settled_after(time, value, level, tolerance):
    """Settling time after the code change, against the value at the end of the budget's window; an output that ends
    that window away from the code's operating point has not settled, whatever its last swing."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    window = time <= SETTLE_EDGE_S + BUDGET["settle_s"]
    if not np.any(window):
        raise DacError("the settling waveform holds no point within the budget's window")
    final = float(value[window][-1])
    if abs(final - level) > tolerance:
        return math.inf
    return settling_time(time, value, SETTLE_EDGE_S, final, tolerance)


# figures of one sized version

def alone_steps(levels, direction=-1):
    """Output steps in the boost direction, code by code."""
    return direction * np.diff(np.asarray(levels, float))


def evaluate(cell, text, core_path, work, counter):
    """Every study budget of one sized version: in circuit at the corners and crossings, alone at the three corners
    and in mismatch samples, static current and settling."""
    work = Path(work)
    dac_path = work / f"{cell}.spice"
    dac_path.parent.mkdir(parents=True, exist_ok=True)
    dac_path.write_text(text)
    items = conditions()
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        circuit = list(pool.map(lambda item: sweep(item, core_path, dac_path, cell, work / "circuit" / item.name, counter),
                                items))
    in_circuit = {}
    for item, result in zip(items, circuit):
        peaking = result["peaking_db"]
        steps = np.diff(peaking)
        worst = int(np.argmin(steps))
        in_circuit[item.name] = {"peaking_db": [float(value) for value in peaking],
                                 "levels_v": [float(value) for value in result["vout"]],
                                 "idac_max_a": float(np.max(result["idac_a"])),
                                 "step_min_db": float(steps[worst]), "step_min_code": worst,
                                 "bottom_db": float(peaking[0]), "top_db": float(peaking[-1])}
    nominal = alone_steps(in_circuit["tt"]["levels_v"])
    seeds = list(range(FIRST_SEED, FIRST_SEED + SAMPLES))
    tt = kit.corner("tt")
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        sampled = list(pool.map(lambda seed: sweep(tt, core_path, dac_path, cell, work / "samples" / f"seed_{seed}",
                                                   counter, with_ac=False, mismatch=True, seed=seed), seeds))
    alone, lsb = {}, {}
    for name in SPEC_CORNERS:
        alone[name] = float(np.min(alone_steps(in_circuit[name]["levels_v"]) / nominal))
        lsb[name] = measure.step_min_lsb(in_circuit[name]["levels_v"])
    sample_shares = [float(np.min(alone_steps(result["vout"]) / nominal)) for result in sampled]
    sample_lsb = [measure.step_min_lsb(result["vout"]) for result in sampled]

    def timed(item):
        transitions = TRANSITIONS if item.name == "ss_hot" else MIDDLE
        return settle(item, core_path, dac_path, cell, in_circuit[item.name]["levels_v"], work / "settle" / item.name,
                      counter, transitions)

    with ThreadPoolExecutor(max_workers=workers()) as pool:
        settling = dict(zip([item.name for item in items], pool.map(timed, items)))
    figures = {
        **worst_in_circuit(in_circuit),
        "alone_share_min": min(min(alone.values()), min(sample_shares)),
        "alone_share_corners": alone, "alone_share_samples_min": min(sample_shares),
        "alone_seeds": [seeds[0], seeds[-1]],
        "step_min_lsb_corners": lsb, "step_min_lsb_samples_min": min(sample_lsb),
        "settle_s": settling,
        "nominal_steps_v": [float(value) for value in nominal],
    }
    misses = budget_misses(figures)
    return {"figures": figures, "in_circuit": in_circuit, "sample_shares": sample_shares, "misses": misses}


def worst_in_circuit(in_circuit):
    """The least step, highest bottom code, lowest top code and most current over the conditions."""
    step = min((entry["step_min_db"], name, entry["step_min_code"]) for name, entry in in_circuit.items())
    bottom = max((entry["bottom_db"], name) for name, entry in in_circuit.items())
    top = min((entry["top_db"], name) for name, entry in in_circuit.items())
    return {"step_min_db": step[0], "step_min_at": f"{step[1]}, code {step[2]} to {step[2] + 1}",
            "bottom_max_db": bottom[0], "bottom_max_at": bottom[1], "top_min_db": top[0], "top_min_at": top[1],
            "current_max_a": max(entry["idac_max_a"] for entry in in_circuit.values())}


def budget_misses(figures):
    found = []
    if figures["step_min_db"] < BUDGET["step_db"]:
        found.append(f"in-circuit step {figures['step_min_db']:.4f} dB at {figures['step_min_at']}, "
                     f"under {BUDGET['step_db']} dB")
    if figures["bottom_max_db"] > BUDGET["bottom_db"]:
        found.append(f"bottom code {figures['bottom_max_db']:.2f} dB at {figures['bottom_max_at']}, "
                     f"over {BUDGET['bottom_db']} dB")
    if figures["top_min_db"] < BUDGET["top_db"]:
        found.append(f"top code {figures['top_min_db']:.2f} dB at {figures['top_min_at']}, under {BUDGET['top_db']} dB")
    if figures["alone_share_min"] < BUDGET["alone_share"]:
        found.append(f"an output step alone falls to {figures['alone_share_min']:.2f} of its nominal value, "
                     f"under {BUDGET['alone_share']}")
    if figures["current_max_a"] > BUDGET["current_a"]:
        found.append(f"static current {figures['current_max_a'] * 1e3:.3f} mA, over {BUDGET['current_a'] * 1e3:.1f} mA")
    unsettled = {}
    for condition, changes in figures["settle_s"].items():
        for name, value in changes.items():
            change = name.replace("_to_", " to ")
            if math.isinf(value):
                unsettled.setdefault(change, []).append(condition)
            elif value > BUDGET["settle_s"]:
                found.append(f"settling from code {change} at {condition} takes {value * 1e6:.2f} us, "
                             f"over {BUDGET['settle_s'] * 1e6:.0f} us")
    for change, conditions in unsettled.items():
        found.append(f"the output never settles after code {change} at {', '.join(conditions)}")
    return found



# floorplan: the kit generators' device boxes in rows, at the core layout's spacing

WELL_MARGIN = 0.18 + 0.34
RESISTOR_GAP = core_layout.RD_GAP


def nfet_box(w, l, nf=1):
    device = draw.Nfet(w / nf, l, nf)
    return 2 * device.cell_half_width, device.w + device.below + 0.46


def resistor_box(w, l):
    device = draw.Resistor(w, l)
    return 2 * device.half_width, 2 * device.half_height


def row(boxes, gap=draw.PART_GAP, well=False):
    """Width and height of devices side by side; a pfet row sits in one nwell with its margin around it."""
    if not boxes:
        return 0.0, 0.0
    width = sum(box[0] for box in boxes) + gap * (len(boxes) - 1)
    height = max(box[1] for box in boxes)
    if well:
        width, height = width + 2 * WELL_MARGIN, height + 2 * WELL_MARGIN
    return width, height


def split(items, count):
    size = math.ceil(len(items) / count)
    return [items[index:index + size] for index in range(0, len(items), size)]


def stack_area(rows, gap=draw.PART_GAP):
    """Area of rows stacked one above the other, in um2."""
    rows = [entry for entry in rows if entry[0] > 0]
    width = max(entry[0] for entry in rows)
    height = sum(entry[1] for entry in rows) + gap * (len(rows) - 1)
    return width * height


def logic_rows(nfets, pfets, rows):
    """Paired nfet and pfet rows of switches and inverters, in the given number of row pairs."""
    found = []
    for nrow, prow in zip(split(nfets, rows), split(pfets, rows)):
        found += [row(nrow), row(prow, well=True)]
    return found


# res_high_po pieces at tt

LEAST_L_UM = 0.5
PIECE_MAX_UM = 8.0


def chain(prefix, high, low, parts):
    """Resistor pieces in series from high to low, with numbered nodes between them."""
    found = []
    for index, length in enumerate(parts):
        top = high if index == 0 else f"{prefix}_{index}"
        bottom = low if index == len(parts) - 1 else f"{prefix}_{index + 1}"
        found.append({"name": f"{prefix}_{index}", "high": top, "low": bottom, "l": length})
    return found


def pieces_of(length):
    """A resistor of this length as equal pieces of at most PIECE_MAX_UM in series."""
    count = max(1, math.ceil(length / PIECE_MAX_UM - 1e-9))
    return [snap(length / count)] * count


class Resistance:
    """res_high_po of one width at tt: each piece is c0 + slope * l ohms."""

    def __init__(self, width, c0, slope):
        if slope <= 0 or c0 <= 0:
            raise DacError(f"res_high_po at w = {width} reads {c0:.4g} + {slope:.4g} l ohm")
        self.width, self.c0, self.slope = width, c0, slope

    def segment(self, length):
        parts = pieces_of(length)
        return len(parts) * self.c0 + self.slope * sum(parts)

    def _fewest(self, ohm):
        """The fewest pieces of at most PIECE_MAX_UM that give ohm, and their whole length; None below one least piece."""
        count = 1
        while True:
            length = (ohm - count * self.c0) / self.slope
            if length < LEAST_L_UM * count:
                return None
            if length <= PIECE_MAX_UM * count:
                return count, length
            count += 1

    def pieces(self, ohm):
        """Equal pieces that give ohm at tt, or None below one least piece."""
        found = self._fewest(ohm)
        return None if found is None else [snap(found[1] / found[0])] * found[0]

    def length(self, ohm):
        """The segment length that gives ohm at tt as pieces_of splits it; None below one least piece."""
        found = self._fewest(ohm)
        if found is None:
            return None
        count, length = found
        full = PIECE_MAX_UM * (count - 1)
        if count > 1 and length <= full:
            # count - 1 full pieces give too little and count pieces too much, so the nearer of the two is taken
            shorter = (count - 1) * self.c0 + self.slope * full
            longer = count * self.c0 + self.slope * (full + GRID_UM)
            return full if ohm - shorter < longer - ohm else full + GRID_UM
        return length

    def least(self):
        return self.c0 + self.slope * LEAST_L_UM


def measure_resistance(width, folder, counter):
    """res_high_po of the given width at tt, from two lengths in one operating point."""
    item = kit.corner("tt")
    lengths = (1.0, 11.0)
    lines = [f"* busora res_high_po at w = {width} um, tt", *header(item)]
    for index, length in enumerate(lengths):
        lines += [f"vr{index} r{index} 0 1", f"xr{index} r{index} 0 0 sky130_fd_pr__res_high_po w={width} l={length}"]
    lines += [".control", "set num_threads=1", "op", "let g0 = -i(vr0)", "let g1 = -i(vr1)",
              "echo $&g0 $&g1 > resistance.txt", ".endc", ".end"]
    run_folder = devices.run_deck("\n".join(lines) + "\n", folder, "resistance.sp", ["resistance.txt"])
    count_runs(counter)
    data = measure.read_columns(run_folder / "resistance.txt", 2)
    if np.any(data[0] <= 0):
        raise DacError(f"{run_folder}: res_high_po conducts {data[0].tolist()} A at 1 V")
    ohms = 1 / data[0]
    slope = (ohms[1] - ohms[0]) / (lengths[1] - lengths[0])
    return Resistance(width, ohms[0] - slope * lengths[0], slope)
