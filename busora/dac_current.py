import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from busora import dac, devices, kit, measure
from busora.size import workers

CELL = "dac_current"
BITS = 4
LOGIC = {"nw": 0.42, "pw": 0.84, "l": 0.15}
# pfet units and the pfet diode they mirror share one size, so their ratio holds over process; the reference nfet
# is a copy of the core's bias diode, since narrower nfets carry 0.7 to 1.06 of their share of its current.
# a unit of 1.5/2 leaves its current at 0.93 with 0.2 V across it at ss_hot, so the top level had to stay 0.22 V
# under vdd and the ff_cold steps near the top code fell to 0.035 dB; 6/2 keeps 0.98 there and halves the mismatch
UNIT = {"w": 6.0, "l": 2.0}
DIODE_COUNTS = (13, 16, 20, 26)
CHARACTERISATION_DIODES = 16
RES_W_UM = 0.35
# load diode width and length; a short narrow diode carries more of the level than the resistor, whose corner
# spread moves the whole ladder
LOADS_UM = ((2.0, 0.5), (4.0, 0.5), (8.0, 0.5), (2.0, 1.5), (4.0, 1.5), (8.0, 1.5))
# every unit keeps this share of the current it gives with UNIT_REFERENCE_V across it, at each interior level.
# the top level then sits about 0.16 V under vdd at ss_hot, so the first step alone there is near 0.4 of tt's and
# misses the study's 0.5; holding that share as well leaves the ff_cold and slow_low_passives top steps near 0.02 dB
UNIT_KEEP = 0.95
UNIT_REFERENCE_V = 0.5
UNIT_DRAIN_LOW_V = 0.5
UNIT_DRAIN_STEP_V = 0.01
# ngspice leaves a unit with its drain at the supply at a solver's zero of either sign (-6.9e-18 A at slow_cold on the
# core of commit 9384eaf); a current this small is taken as none, and anything more negative is a garbled sweep
SOLVER_ZERO_A = 1e-12
CURRENT_AIM_A = 0.08e-3
# each interior step at least this share of vdd / 15 at the three corners; res_high_po sets the span, so a wider
# span gives the floor but pushes the ends of the span off the levels the maps want (0.15 leaves about 0.03 dB)
STEP_FLOOR_LSB = 0.11
OFFSETS = np.arange(0, 41)
OHMS = np.arange(4e3, 30e3 + 1, 0.5e3)
SWEEP_CURRENTS_A = (0.1e-6, 120e-6, 0.1e-6)
BISECTIONS = 20
CHARACTERISATION_LENGTHS_UM = (1.0, 11.0)
ROUNDS = 2



# netlist

def decoder():
    """Switch-level devices of the all-zero and all-ones detectors and the pass-gate drive."""
    found = []
    bits = [f"code{bit}" for bit in range(BITS)]

    # zero: nor of the code bits
    chain = ["vdd"] + [f"zp{index}" for index in range(1, BITS)] + ["zero"]
    for index, bit in enumerate(bits):
        found.append({"name": f"zerop{index}", "kind": "p", "drain": chain[index + 1], "gate": bit, "source": chain[index]})
        found.append({"name": f"zeron{index}", "kind": "n", "drain": "zero", "gate": bit, "source": "vss"})

    # full_b: nand of the code bits
    chain = ["full_b"] + [f"fn{index}" for index in range(1, BITS)] + ["vss"]
    for index, bit in enumerate(bits):
        found.append({"name": f"fulln{index}", "kind": "n", "drain": chain[index], "gate": bit, "source": chain[index + 1]})
        found.append({"name": f"fullp{index}", "kind": "p", "drain": "full_b", "gate": bit, "source": "vdd"})

    # middle: nor of zero and full
    found += [{"name": "middlep0", "kind": "p", "drain": "mp1", "gate": "zero", "source": "vdd"},
              {"name": "middlep1", "kind": "p", "drain": "middle", "gate": "full", "source": "mp1"},
              {"name": "middlen0", "kind": "n", "drain": "middle", "gate": "zero", "source": "vss"},
              {"name": "middlen1", "kind": "n", "drain": "middle", "gate": "full", "source": "vss"}]

    for net, complement in (("zero", "zero_b"), ("full_b", "full"), ("middle", "middle_b")):
        found += [{"name": f"{complement}n", "kind": "n", "drain": complement, "gate": net, "source": "vss"},
                  {"name": f"{complement}p", "kind": "p", "drain": complement, "gate": net, "source": "vdd"}]
    return found


def switch_w(point, count):
    """A group's switch grows with its units, so every switch drops the same few millivolts."""
    return dac.snap(point["logic"]["pw"] * count)


def groups(point):
    found = [{"name": f"b{bit}", "count": count, "node": f"d{bit}", "gate": f"code{bit}",
              "switch_w": switch_w(point, count)}
             for bit, count in enumerate(point["counts"])]
    if point["offset"]:
        found.append({"name": "offset", "count": point["offset"], "node": "level", "gate": None})
    return found


def pieces(segments_l):
    return dac.chain("r", "level", "bottom", segments_l)


def context(point):
    return {"decoder": decoder(), "groups": groups(point), "logic": point["logic"], "unit": point["unit"],
            "reference": point["reference"], "diode_count": point["diode_count"], "load": point["load"],
            "pieces": pieces(point["load"]["segments_l"])}


def netlist(point, source="dac.json"):
    return dac.render(CELL, context(point), source)


def units_on(point, code):
    """Units that feed the load at one code: the offset units and every group whose bit is low."""
    return point["offset"] + sum(count for bit, count in enumerate(point["counts"]) if not code >> bit & 1)


def make_point(counts, offset, load, segments_l, bias, diode_count=16):
    unit_current = bias["current_a"] / diode_count
    point = {"counts": [int(count) for count in counts], "offset": int(offset),
             "reference": {"w": bias["w"], "l": bias["l"], "current_a": bias["current_a"]},
             "diode_count": int(diode_count),
             "unit": {"w": UNIT["w"], "l": UNIT["l"], "current_a": unit_current},
             "load": {"w": load[0], "l": load[1], "nf": max(1, math.ceil(load[0] / 8.0 - 1e-9)), "rw": RES_W_UM,
                      "segments_l": [dac.snap(length) for length in segments_l]},
             "logic": dict(LOGIC)}
    return point


def current_a(point):
    """Static current at the code with every group on, from the nominal unit current."""
    return point["reference"]["current_a"] + point["unit"]["current_a"] * units_on(point, 0)


def area_um2(point):
    """The pfet units, their diode and switches in well rows, the reference and load row, and the decoder."""
    logic = point["logic"]
    unit = dac.nfet_box(point["unit"]["w"], point["unit"]["l"])
    units = [unit] * (sum(point["counts"]) + point["offset"] + point["diode_count"])
    load = point["load"]
    reference = point["reference"]
    load_row = dac.row([dac.resistor_box(load["rw"], piece["l"]) for piece in pieces(load["segments_l"])]
                       + [dac.nfet_box(load["w"], load["l"], load["nf"]), dac.nfet_box(reference["w"], reference["l"])],
                       gap=dac.RESISTOR_GAP)
    found = decoder()
    nfets = [dac.nfet_box(logic["nw"], logic["l"])] * (sum(1 for entry in found if entry["kind"] == "n") + 2)
    pfets = [dac.nfet_box(logic["pw"], logic["l"])] * (sum(1 for entry in found if entry["kind"] == "p") + 2)
    pfets += [dac.nfet_box(switch_w(point, count), logic["l"]) for count in point["counts"]]
    best = None
    for count in (1, 2, 3, 4, 5, 6):
        unit_rows = [dac.row(part, well=True) for part in dac.split(units, count)]
        for logic_count in (1, 2, 3):
            area = dac.stack_area([*unit_rows, load_row, *dac.logic_rows(nfets, pfets, logic_count)])
            best = area if best is None else min(best, area)
    return best


# characterisation


def characterisation_deck(item, bias):
    """The reference, its pfet diode and one unit against its drain voltage, the candidate load diodes against
    current and two res_high_po pieces, at one condition."""
    unit = f"sky130_fd_pr__pfet_01v8 w={UNIT['w']} l={UNIT['l']} nf=1"
    lines = [f"* busora {CELL} characterisation, {item.name}", *dac.header(item)]
    lines += ["vsense sense 0 0", "isweep 0 sense 1u", f"iref vdd ibias {bias['current_a']:g}", "vsupply vdd 0 {vdd}",
              f"xbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w={bias['w']} l={bias['l']} nf=1",
              f"xreference pbias ibias 0 0 sky130_fd_pr__nfet_01v8 w={bias['w']} l={bias['l']} nf=1"]
    lines += [f"xdiode{index} pbias pbias vdd vdd {unit}" for index in range(CHARACTERISATION_DIODES)]
    lines += [f"vunit unit 0 {item.vdd / 2:g}", f"xunit unit pbias vdd vdd {unit}"]
    nodes = []
    for index, (width, length) in enumerate(LOADS_UM):
        nf = max(1, math.ceil(width / 8.0 - 1e-9))
        lines += [f"fload{index} 0 d{index} vsense 1",
                  f"xload{index} d{index} d{index} 0 0 sky130_fd_pr__nfet_01v8 w={width} l={length} nf={nf}"]
        nodes.append(f"v(d{index})")
    for index, length in enumerate(CHARACTERISATION_LENGTHS_UM):
        lines += [f"vres{index} res{index} 0 1", f"xres{index} res{index} 0 0 sky130_fd_pr__res_high_po w={RES_W_UM} l={length}"]
    start, stop, step = SWEEP_CURRENTS_A
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              "let g0 = -i(vres0)", "let g1 = -i(vres1)", "echo $&g0 $&g1 > fixed.txt",
              f"dc vunit {UNIT_DRAIN_LOW_V:g} {item.vdd:g} {UNIT_DRAIN_STEP_V:g}", "let unit_a = i(vunit)",
              "wrdata unit.txt unit_a",
              f"dc isweep {start:g} {stop:g} {step:g}", f"wrdata loads.txt {' '.join(nodes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Condition:
    """What the sizing knows of one condition: its map, the load diodes' levels, a unit's current against its drain
    voltage at the characterisation's diode count, and the resistance."""

    def __init__(self, item, curve, currents, diodes, unit_v, unit_a, ohm_c0, ohm_slope):
        unit_v, unit_a = np.asarray(unit_v, float), np.asarray(unit_a, float)
        unit_a = np.where(np.abs(unit_a) < SOLVER_ZERO_A, 0.0, unit_a)
        if len(unit_v) < 2 or np.any(np.diff(unit_v) <= 0) or np.any(unit_a < 0) or unit_a.max() <= 0:
            raise dac.DacError(f"{item.name}: the unit's current is no sweep of rising drain voltage with a positive "
                               "current")
        self.item, self.map = item, curve
        self.currents, self.diodes = currents, diodes
        self.unit_v, self.unit_a = unit_v, unit_a
        self.ohm_c0, self.ohm_slope = ohm_c0, ohm_slope

    def ohms(self, segments_l):
        return sum(self.ohm_c0 + self.ohm_slope * length for length in segments_l)

    def unit_at(self, level, diode_count):
        """A unit's current with its drain at level."""
        return np.interp(level, self.unit_v, self.unit_a) * CHARACTERISATION_DIODES / diode_count

    def unit_reference(self, diode_count):
        return self.unit_at(self.item.vdd - UNIT_REFERENCE_V, diode_count)

    def unit_most(self, diode_count):
        return float(self.unit_a.max()) * CHARACTERISATION_DIODES / diode_count


def characterise(maps, bias, work, counter):
    items = dac.conditions()

    def run(item):
        folder = devices.run_deck(characterisation_deck(item, bias), Path(work) / item.name, "load.sp",
                                  ["fixed.txt", "unit.txt", "loads.txt"])
        fixed = measure.read_columns(folder / "fixed.txt", 2)[0]
        unit = np.loadtxt(folder / "unit.txt", skiprows=1, ndmin=2)
        table = np.loadtxt(folder / "loads.txt", skiprows=1, ndmin=2)
        if table.shape[1] != len(LOADS_UM) + 1:
            raise dac.DacError(f"{folder / 'loads.txt'}: expected {len(LOADS_UM) + 1} columns")
        if np.any(fixed <= 0):
            raise dac.DacError(f"{folder / 'fixed.txt'}: res_high_po conducts {fixed.tolist()} A at 1 V")
        currents = table[:, 0]
        diodes = {load: table[:, index + 1] for index, load in enumerate(LOADS_UM)}
        ohms = 1 / fixed
        lengths = CHARACTERISATION_LENGTHS_UM
        slope = (ohms[1] - ohms[0]) / (lengths[1] - lengths[0])
        return Condition(item, maps[item.name], currents, diodes, unit[:, 0], unit[:, 1], ohms[0] - slope * lengths[0],
                         slope)

    with ThreadPoolExecutor(max_workers=workers()) as pool:
        found = list(pool.map(run, items))
    dac.count_runs(counter, len(items))
    return {entry.item.name: entry for entry in found}


# grading on the maps

def weight_sets():
    """Binary group counts and their near neighbours with a little grading, every code step positive."""
    found = []
    for second in (2, 3):
        for third in (second + 2, second + 3):
            for fourth in (1 + second + third + 1, 1 + second + third + 2):
                found.append((1, second, third, fourth))
    return found


def unit_table(counts, offset):
    bits = np.array([[code >> bit & 1 for bit in range(BITS)] for code in range(dac.CODES)])
    return np.asarray(offset)[..., None] + (1 - bits) @ np.asarray(counts)


def segments_for(ohm, condition):
    """Pieces of the string width that give ohm at tt, or None below the shortest piece."""
    return dac.Resistance(RES_W_UM, condition.ohm_c0, condition.ohm_slope).pieces(ohm)


def solve_levels(condition, units, load, diode_count, ohms):
    """Levels where the units' current, which falls as the level nears vdd, meets the load diode and resistance;
    indexed [offset, resistance, code]. The load's voltage less the level falls with the level, so bisection holds."""
    units = np.asarray(units, float)[:, None, :]
    ohms = np.asarray(ohms, float)[None, :, None]
    low = np.zeros(np.broadcast_shapes(units.shape, ohms.shape))
    high = np.full(low.shape, condition.item.vdd)
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        current = units * condition.unit_at(middle, diode_count)
        excess = np.interp(current, condition.currents, condition.diodes[load]) + ohms * current - middle
        low = np.where(excess > 0, middle, low)
        high = np.where(excess > 0, high, middle)
    return (low + high) / 2


def predicted_levels(conditions, counts, offsets, load, diode_count, ohms_tt, corrections=None):
    """Levels at every condition, indexed [offset, tt resistance, code], from the characterisation."""
    units = unit_table(counts, np.asarray(offsets))
    found = {}
    tt = conditions["tt"]
    for name, condition in conditions.items():
        scale = np.asarray(ohms_tt, float) * (condition.ohm_slope / tt.ohm_slope)
        levels = solve_levels(condition, units, load, diode_count, scale)
        if corrections is not None:
            levels = levels + corrections[name]
        levels[..., 0], levels[..., -1] = condition.item.vdd, 0.0
        found[name] = levels
    return found


def judge(conditions, levels, counts, offsets, diode_count):
    """Smallest map step over every condition, the smallest interior volt step in shares of vdd / 15 at the three
    corners, and whether the units keep their current at every interior level and the current budget holds."""
    worst = None
    floor = None
    allowed = None
    for name, condition in conditions.items():
        steps = np.diff(condition.map(levels[name]), axis=-1).min(axis=-1)
        worst = steps if worst is None else np.minimum(worst, steps)
        kept = condition.unit_at(levels[name][..., 1:-1], diode_count) / condition.unit_reference(diode_count)
        keeps = kept.min(axis=-1) >= UNIT_KEEP
        allowed = keeps if allowed is None else allowed & keeps
        if name in dac.SPEC_CORNERS:
            share = (-np.diff(levels[name][..., 1:-1], axis=-1)).min(axis=-1) / (condition.item.vdd / (dac.CODES - 1))
            floor = share if floor is None else np.minimum(floor, share)
    unit = max(condition.unit_most(diode_count) for condition in conditions.values())
    reference = max(condition.unit_most(CHARACTERISATION_DIODES) for condition in conditions.values())
    current = CHARACTERISATION_DIODES * reference + unit * unit_table(counts, np.asarray(offsets)).max(axis=-1)
    allowed = allowed & (floor >= STEP_FLOOR_LSB) & (current <= CURRENT_AIM_A)[..., None]
    return worst, floor, allowed


def search(conditions, corrections=None, choices=None):
    """The group counts, offset units, diode count, load diode and resistance with the largest smallest map step.
    Offsets and resistances are graded together as one array for each choice."""
    best = None
    if choices is None:
        choices = [(counts, None, load, diode_count) for counts in weight_sets() for load in LOADS_UM
                   for diode_count in DIODE_COUNTS]
    for counts, offset, load, diode_count in choices:
        offsets = OFFSETS if offset is None else np.asarray([offset])
        levels = predicted_levels(conditions, counts, offsets, load, diode_count, OHMS, corrections)
        worst, floor, allowed = judge(conditions, levels, counts, offsets, diode_count)
        if not allowed.any():
            continue
        row, column = np.unravel_index(int(np.argmax(np.where(allowed, worst, -np.inf))), worst.shape)
        entry = (float(worst[row, column]), tuple(counts), int(offsets[row]), tuple(load), diode_count,
                 float(OHMS[column]), float(floor[row, column]))
        if best is None or entry[0] > best[0]:
            best = entry
    if best is None:
        raise dac.DacError("no weights keep the volt-step floor, the units' current and the current budget")
    return best


def size(maps, core_devices, core_path, work, counter):
    work = Path(work)
    bias = dict(core_devices["bias"], current_a=20e-6)
    conditions = characterise(maps, bias, work / "characterisation", counter)
    step_db, counts, offset, load, diode_count, ohm, floor = search(conditions)
    dac.progress(f"{CELL}: counts {counts} with {offset} offset units of 1/{diode_count} of the reference, "
                 f"load {load[0]}/{load[1]} um and {ohm / 1e3:.1f} kohm reach {step_db:.3f} dB on the maps")
    corrections = None
    history = []
    point = None
    for attempt in range(ROUNDS + 1):
        segments = segments_for(ohm, conditions["tt"])
        if segments is None:
            raise dac.DacError(f"{ohm:.0f} ohm is shorter than one res_high_po piece")
        point = make_point(counts, offset, load, segments, bias, diode_count)
        if attempt == ROUNDS:
            break
        folder = work / f"round{attempt}"
        path = folder / f"{CELL}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist(point))
        items = dac.conditions()
        with ThreadPoolExecutor(max_workers=workers()) as pool:
            swept = list(pool.map(lambda item: dac.sweep(item, core_path, path, CELL, folder / item.name, counter,
                                                         with_ac=False), items))

        # the sweep's level errors against the prediction carry over to every nearby choice
        actual = conditions["tt"].ohms(segments)
        predicted = predicted_levels(conditions, counts, [offset], load, diode_count, [actual], corrections)
        corrections = {} if corrections is None else corrections
        errors = {}
        for item, result in zip(items, swept):
            error = np.asarray(result["vout"]) - predicted[item.name][0, 0]
            error[0] = error[-1] = 0.0
            corrections[item.name] = corrections.get(item.name, 0.0) + error
            errors[item.name] = float(np.abs(error).max())
        history.append({"counts": list(counts), "offset": offset, "load": list(load), "diode_count": diode_count,
                        "ohm": ohm, "map_step_db": step_db, "level_error_max_v": max(errors.values())})
        dac.progress(f"{CELL}: round {attempt}, levels off the prediction by up to {max(errors.values()) * 1e3:.1f} mV")
        near = [(counts, spare, load, diode_count) for spare in range(max(0, offset - 3), offset + 4)]
        step_db, counts, offset, load, diode_count, ohm, floor = search(conditions, corrections, near)
        dac.progress(f"{CELL}: corrected grading reaches {step_db:.3f} dB on the maps")
    return point, {"map_step_db": step_db, "floor_lsb": floor, "rounds": history}
