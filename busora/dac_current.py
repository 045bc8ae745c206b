import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from busora import dac, devices, measure

CELL = "dac_current"
BITS = 4
UNIT_W_UM = 0.42
LOGIC = {"nw": 0.42, "pw": 0.84, "l": 0.15}
RES_W_UM = 0.35
LEAST_L_UM = 0.5
PIECE_MAX_UM = 8.0
GRID_UM = 0.01
LOAD_WIDTHS_UM = (1.0, 2.0)
MIRROR_L_UM = 0.5
# the mirror output must stay in saturation up to the top level at ss_hot, so its overdrive is kept near 0.1 V
MIRROR_UM_PER_A = 0.9e6
HEADROOM_V = 0.15
CURRENT_AIM_A = 0.08e-3
STEP_FLOOR_LSB = 0.15
FIRST_COUNTS = (1, 2)
OFFSETS = range(0, 31)
OHMS = np.arange(1e3, 40e3 + 1, 0.5e3)
SWEEP_CURRENTS_A = (0.1e-6, 60e-6, 0.1e-6)
CHARACTERISATION_LENGTHS_UM = (1.0, 11.0)
ROUNDS = 2


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 2)


def pieces_of(length):
    count = max(1, math.ceil(length / PIECE_MAX_UM - 1e-9))
    return [snap(length / count)] * count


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


def groups(point):
    found = [{"name": f"b{bit}", "count": count, "node": f"d{bit}", "gate": f"code{bit}_b"}
             for bit, count in enumerate(point["counts"])]
    if point["offset"]:
        found.append({"name": "offset", "count": point["offset"], "node": "doffset", "gate": "vdd"})
    return found


def pieces(segments_l):
    found = []
    for index, length in enumerate(segments_l):
        high = "level" if index == 0 else f"r{index}"
        low = "bottom" if index == len(segments_l) - 1 else f"r{index + 1}"
        found.append({"name": f"{index}", "high": high, "low": low, "l": length})
    return found


def context(point):
    return {"decoder": decoder(), "groups": groups(point), "logic": point["logic"], "unit": point["unit"],
            "mirror": point["mirror"], "load": point["load"], "pieces": pieces(point["load"]["segments_l"])}


def netlist(point, source="dac.json"):
    return dac.render(CELL, context(point), source)


def units_on(point, code):
    """Units that feed the load at one code: the offset units and every group whose bit is low."""
    return point["offset"] + sum(count for bit, count in enumerate(point["counts"]) if not code >> bit & 1)


def mirror(current_a):
    width = current_a * MIRROR_UM_PER_A
    nf = max(1, math.ceil(width / 8.0))
    return {"w": snap(width), "l": MIRROR_L_UM, "nf": nf}


def make_point(counts, offset, load_w, segments_l, bias):
    unit_current = bias["current_a"] * UNIT_W_UM / bias["w"]
    point = {"counts": [int(count) for count in counts], "offset": int(offset),
             "unit": {"w": UNIT_W_UM, "l": bias["l"], "current_a": unit_current},
             "load": {"w": load_w, "l": bias["l"], "nf": 1, "rw": RES_W_UM,
                      "segments_l": [snap(length) for length in segments_l]},
             "logic": dict(LOGIC)}
    point["mirror"] = mirror(unit_current * units_on(point, 0))
    return point


def area_um2(point):
    """Units and their switches in rows, the pfet mirror, the load row and the decoder in rows of nfets and pfets."""
    logic = point["logic"]
    unit = dac.nfet_box(point["unit"]["w"], point["unit"]["l"])
    switch = dac.nfet_box(logic["nw"], logic["l"])
    units = [unit] * (sum(point["counts"]) + point["offset"])
    mirrors = point["mirror"]
    load = point["load"]
    load_row = dac.row([dac.resistor_box(load["rw"], piece["l"]) for piece in pieces(load["segments_l"])]
                       + [dac.nfet_box(load["w"], load["l"], load["nf"])], gap=dac.RESISTOR_GAP)
    mirror_row = dac.row([dac.nfet_box(mirrors["w"], mirrors["l"], mirrors["nf"])] * 2, well=True)
    found = decoder()
    nfets = [switch] * (sum(1 for entry in found if entry["kind"] == "n") + BITS + 2 + len(groups(point)))
    pfets = [dac.nfet_box(logic["pw"], logic["l"])] * (sum(1 for entry in found if entry["kind"] == "p") + BITS + 2)
    best = None
    for count in (1, 2, 3, 4):
        unit_rows = [dac.row(part) for part in dac.split(units, count)]
        for logic_count in (1, 2, 3):
            area = dac.stack_area([*unit_rows, mirror_row, load_row, *dac.logic_rows(nfets, pfets, logic_count)])
            best = area if best is None else min(best, area)
    return best


# characterisation

def characterisation_deck(item, bias):
    """The candidate load diodes against current, two res_high_po pieces and one mirrored unit, at one condition."""
    lines = [f"* busora {CELL} load characterisation, {item.name}", *dac._header(item)]
    lines += ["vsense sense 0 0", "isweep 0 sense 1u", f"iref vdd ibias {bias['current_a']:g}", "vsupply vdd 0 {vdd}",
              f"xbias ibias ibias 0 0 sky130_fd_pr__nfet_01v8 w={bias['w']} l={bias['l']} nf=1",
              "vunit unit 0 1.0", f"xunit unit ibias 0 0 sky130_fd_pr__nfet_01v8 w={UNIT_W_UM} l={bias['l']} nf=1"]
    nodes = []
    for index, width in enumerate(LOAD_WIDTHS_UM):
        lines += [f"fload{index} 0 d{index} vsense 1",
                  f"xload{index} d{index} d{index} 0 0 sky130_fd_pr__nfet_01v8 w={width} l={bias['l']} nf=1"]
        nodes.append(f"v(d{index})")
    for index, length in enumerate(CHARACTERISATION_LENGTHS_UM):
        lines += [f"vres{index} res{index} 0 1", f"xres{index} res{index} 0 0 sky130_fd_pr__res_high_po w={RES_W_UM} l={length}"]
    start, stop, step = SWEEP_CURRENTS_A
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames", "op",
              "let unit_a = -i(vunit)", "let g0 = -i(vres0)", "let g1 = -i(vres1)",
              "echo $&unit_a $&g0 $&g1 > fixed.txt",
              f"dc isweep {start:g} {stop:g} {step:g}", f"wrdata loads.txt {' '.join(nodes)}", ".endc", ".end"]
    return "\n".join(lines) + "\n"


class Condition:
    """What the sizing knows of one condition: its map, the load diodes' levels, the unit current and the resistance."""

    def __init__(self, item, curve, currents, diodes, unit_a, ohm_c0, ohm_slope):
        self.item, self.map = item, curve
        self.currents, self.diodes = currents, diodes
        self.unit_a, self.ohm_c0, self.ohm_slope = unit_a, ohm_c0, ohm_slope

    def ohms(self, segments_l):
        return sum(self.ohm_c0 + self.ohm_slope * length for length in segments_l)


def characterise(maps, bias, work, counter):
    items = dac.conditions()

    def run(item):
        folder = devices.run_deck(characterisation_deck(item, bias), Path(work) / item.name, "load.sp",
                                  ["fixed.txt", "loads.txt"])
        fixed = measure.read_columns(folder / "fixed.txt", 3)[0]
        table = np.loadtxt(folder / "loads.txt", skiprows=1)
        currents = table[:, 0]
        diodes = {width: table[:, index + 1] for index, width in enumerate(LOAD_WIDTHS_UM)}
        ohms = 1 / fixed[1:]
        lengths = CHARACTERISATION_LENGTHS_UM
        slope = (ohms[1] - ohms[0]) / (lengths[1] - lengths[0])
        return Condition(item, maps[item.name], currents, diodes, fixed[0], ohms[0] - slope * lengths[0], slope)

    with ThreadPoolExecutor(max_workers=dac.workers()) as pool:
        found = list(pool.map(run, items))
    dac.count_runs(counter, len(items))
    return {entry.item.name: entry for entry in found}


# grading on the maps

def weight_sets():
    """Graded group counts that keep every code step positive, the first group of one or two units."""
    found = []
    for first in FIRST_COUNTS:
        for second in range(first + 1, 4 * first + 1):
            for third in range(first + second + 1, 2 * (first + second) + 3):
                for fourth in range(first + second + third + 1, 2 * (first + second + third) + 3):
                    found.append((first, second, third, fourth))
    return found


def unit_table(counts, offset):
    bits = np.array([[code >> bit & 1 for bit in range(BITS)] for code in range(dac.CODES)])
    return offset + (1 - bits) @ np.asarray(counts)


def segments_for(ohm, condition):
    """Pieces of the string width that give ohm at tt, or None below the shortest piece."""
    count = 1
    while True:
        length = (ohm - count * condition.ohm_c0) / condition.ohm_slope
        if length < LEAST_L_UM * count:
            return None
        if length <= PIECE_MAX_UM * count:
            return pieces_of(length)
        count += 1


def predicted_levels(conditions, counts, offset, load_w, ohms_tt, corrections=None):
    """Levels at every condition for each tt resistance in ohms_tt, codes 0 to 15, from the characterisation."""
    units = unit_table(counts, offset)
    found = {}
    tt = conditions["tt"]
    for name, condition in conditions.items():
        current = condition.unit_a * units
        diode = np.interp(current, condition.currents, condition.diodes[load_w])
        scale = np.asarray(ohms_tt) * (condition.ohm_slope / tt.ohm_slope)
        levels = diode[None, :] + scale[:, None] * current[None, :]
        if corrections is not None:
            levels = levels + corrections[name][None, :]
        levels[:, 0], levels[:, -1] = condition.item.vdd, 0.0
        found[name] = levels
    return found


def judge(conditions, levels, counts, offset):
    """Smallest map step over every condition, the smallest interior volt step in mean steps at the three corners,
    and whether the levels keep the mirror's headroom and the current budget."""
    worst = None
    floor = None
    allowed = None
    for name, condition in conditions.items():
        steps = np.diff(condition.map(levels[name]), axis=1).min(axis=1)
        worst = steps if worst is None else np.minimum(worst, steps)
        top = levels[name][:, 1:-1].max(axis=1) <= condition.item.vdd - HEADROOM_V
        allowed = top if allowed is None else allowed & top
        if name in dac.SPEC_CORNERS:
            share = (-np.diff(levels[name][:, 1:-1], axis=1)).min(axis=1) / (condition.item.vdd / (dac.CODES - 1))
            floor = share if floor is None else np.minimum(floor, share)
    current = max(condition.unit_a for condition in conditions.values()) * unit_table(counts, offset).max() * 2
    allowed &= floor >= STEP_FLOOR_LSB
    allowed &= current <= CURRENT_AIM_A
    return worst, floor, allowed


def search(conditions, corrections=None, choices=None):
    """The group counts, offset units, load diode and resistance with the largest smallest map step."""
    best = None
    if choices is None:
        choices = [(counts, offset, width) for counts in weight_sets() for offset in OFFSETS for width in LOAD_WIDTHS_UM]
    for counts, offset, width in choices:
        levels = predicted_levels(conditions, counts, offset, width, OHMS, corrections)
        worst, floor, allowed = judge(conditions, levels, counts, offset)
        if not allowed.any():
            continue
        index = int(np.argmax(np.where(allowed, worst, -np.inf)))
        entry = (float(worst[index]), counts, offset, width, float(OHMS[index]), float(floor[index]))
        if best is None or entry[0] > best[0]:
            best = entry
    if best is None:
        raise dac.DacError("no graded weights keep the volt-step floor, the headroom and the current budget")
    return best


def size(maps, core_devices, core_path, work, counter):
    work = Path(work)
    bias = dict(core_devices["bias"], current_a=20e-6)
    conditions = characterise(maps, bias, work / "characterisation", counter)
    step_db, counts, offset, width, ohm, floor = search(conditions)
    dac.progress(f"{CELL}: counts {counts} with {offset} offset units, load {width} um and {ohm / 1e3:.1f} kohm "
                 f"reach {step_db:.3f} dB on the maps")
    corrections = None
    history = []
    point = None
    for attempt in range(ROUNDS + 1):
        segments = segments_for(ohm, conditions["tt"])
        if segments is None:
            raise dac.DacError(f"{ohm:.0f} ohm is shorter than one res_high_po piece")
        point = make_point(counts, offset, width, segments, bias)
        if attempt == ROUNDS:
            break
        folder = work / f"round{attempt}"
        path = folder / f"{CELL}.spice"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(netlist(point))
        items = dac.conditions()
        with ThreadPoolExecutor(max_workers=dac.workers()) as pool:
            swept = list(pool.map(lambda item: dac.sweep(item, core_path, path, CELL, folder / item.name, counter,
                                                         with_ac=False), items))
        predicted = predicted_levels(conditions, counts, offset, width, [ohm], corrections)
        corrections = {} if corrections is None else corrections
        errors = {}
        for item, result in zip(items, swept):
            error = np.asarray(result["vout"]) - predicted[item.name][0]
            error[0] = error[-1] = 0.0
            corrections[item.name] = corrections.get(item.name, 0.0) + error
            errors[item.name] = float(np.abs(error).max())
        history.append({"counts": list(counts), "offset": offset, "load_w": width, "ohm": ohm, "map_step_db": step_db,
                        "level_error_max_v": max(errors.values())})
        dac.progress(f"{CELL}: round {attempt}, levels off the prediction by up to {max(errors.values()) * 1e3:.1f} mV")
        near = [(candidate, spare, width) for candidate in weight_sets() for spare in OFFSETS
                if abs(spare - offset) <= 4 and sum(abs(a - b) for a, b in zip(candidate, counts)) <= 2]
        step_db, counts, offset, width, ohm, floor = search(conditions, corrections, near)
        dac.progress(f"{CELL}: corrected grading reaches {step_db:.3f} dB on the maps")
    return point, {"map_step_db": step_db, "floor_lsb": floor, "rounds": history}
