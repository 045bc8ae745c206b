import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from busora import dac, kit
from busora.size import workers

CELL = "dac_string"
# the long end segments are narrow; the segments between taps set the steps and are wider to match better
END_WIDTH_UM = 0.35
STEP_WIDTH_UM = 0.69
CURRENTS_A = (12e-6, 15e-6, 18e-6)
# the string's span below vdd at tt, for the first guess at its resistance
SPAN_V = 1.06
LOGIC = {"nw": 0.42, "pw": 0.84, "tw": 0.42, "l": 0.15}
TAPS = dac.CODES - 2
SEGMENTS = TAPS + 1
ROUNDS = 3
# each interior step at least this share of the mean step vdd / 15, and the code-0 step at the corners at least
# this share of its tt value, so the monotonic rows and the study's steps alone hold with room for mismatch
LSB_AIM = 0.13
ALONE_AIM = 0.6


def sizes(segments_l, bias, current_a):
    """The string's pieces, vdd to tap 1 first, and its bottom diode at the bias diode's length and current density."""
    if len(segments_l) != SEGMENTS:
        raise dac.DacError(f"the string takes {SEGMENTS} segments, got {len(segments_l)}")
    width = max(bias["w"] * current_a / kit.corner("tt").params["ibias"], 0.42)
    nf = max(1, math.ceil(width / 8.0))
    return {"current_a": current_a, "segments_w": widths(), "segments_l": [dac.snap(value) for value in segments_l],
            "bottom": {"w": dac.snap(width), "l": bias["l"], "nf": nf}, "logic": dict(LOGIC)}


def widths():
    return [END_WIDTH_UM] + [STEP_WIDTH_UM] * (TAPS - 1) + [END_WIDTH_UM]


def tree():
    """Transmission gates of the tap-select tree: leaf 0 is vdd, leaves 1 to 14 the taps, leaf 15 vss."""
    nodes = ["vdd"] + [f"tap{index}" for index in range(1, TAPS + 1)] + ["vss"]
    gates = []
    for bit in range(4):
        outputs = []
        for index in range(len(nodes) // 2):
            output = "vout" if len(nodes) == 2 else f"n{bit + 1}_{index}"
            for side, chosen in ((0, nodes[2 * index]), (1, nodes[2 * index + 1])):
                on_low = side == 0
                gates.append({"name": f"{bit}_{index}{'ab'[side]}", "input": chosen, "output": output,
                              "nfet_gate": f"code{bit}_b" if on_low else f"code{bit}",
                              "pfet_gate": f"code{bit}" if on_low else f"code{bit}_b"})
            outputs.append(output)
        nodes = outputs
    return gates


def pieces(segments_l, segments_w):
    nodes = ["vdd"] + [f"tap{index}" for index in range(1, TAPS + 1)] + ["bottom"]
    found = []
    for index, (length, width) in enumerate(zip(segments_l, segments_w)):
        found += [dict(piece, w=width) for piece in dac.chain(f"s{index}", nodes[index], nodes[index + 1],
                                                              dac.pieces_of(length))]
    return found


def context(point):
    return {"pieces": pieces(point["segments_l"], point["segments_w"]), "gates": tree(), "logic": point["logic"],
            "bottom": point["bottom"]}


def netlist(point, source="dac.json"):
    return dac.render(CELL, context(point), source)


def area_um2(point):
    """The string's pieces in rows, longest together, the tree and inverters in rows of nfets and pfets, the bottom
    diode beside them; the least of a few row counts."""
    logic = point["logic"]
    boxes = sorted((dac.resistor_box(piece["w"], piece["l"])
                    for piece in pieces(point["segments_l"], point["segments_w"])),
                   key=lambda box: box[1], reverse=True)
    switches = len(tree())
    nfets = [dac.nfet_box(logic["tw"], logic["l"])] * switches + [dac.nfet_box(logic["nw"], logic["l"])] * 4
    pfets = [dac.nfet_box(logic["tw"], logic["l"])] * switches + [dac.nfet_box(logic["pw"], logic["l"])] * 4
    bottom = point["bottom"]
    references = [dac.row([dac.nfet_box(bottom["w"], bottom["l"], bottom["nf"])])]
    found = []
    for resistor_rows in (1, 2, 3):
        resistors = [dac.row(part, gap=dac.RESISTOR_GAP) for part in dac.split(boxes, resistor_rows)]
        for logic_rows in (1, 2, 3, 4):
            found.append(dac.stack_area([*resistors, *dac.logic_rows(nfets, pfets, logic_rows), *references]))
    return min(found)


# sizing

def segment_ohms(point, resistances):
    return [resistances[width].segment(length) for length, width in zip(point["segments_l"], point["segments_w"])]


def below(point, resistances):
    """Resistance at tt under each tap, tap 1 first."""
    return np.cumsum(segment_ohms(point, resistances)[1:][::-1])[::-1]


def fractions(point, resistances):
    """Each tap's share of the whole string at tt, tap 1 first."""
    return [float(value) for value in below(point, resistances) / sum(segment_ohms(point, resistances))]


def fit(levels, x):
    """The string's levels at one condition as a + k x in the tt resistance under each tap."""
    slope, offset = np.polyfit(x, levels, 1)
    if slope <= 0:
        raise dac.DacError("the string's levels do not rise with the resistance under the taps")
    return offset, slope


def grade(maps, models, step_db, least_ohm, x_grid, first_ohm=None):
    """The tt resistance under taps 14 up to 1 that gives every step at least step_db on the maps and every interior
    step at least LSB_AIM of the mean step, taking the lowest level that does at each code; None where some
    condition cannot reach it."""
    previous = {name: float(curve(0.0)) for name, curve in maps.items()}
    floors = {name: LSB_AIM * curve.vdd / (dac.CODES - 1) for name, curve in maps.items()}
    found = []
    for _ in range(TAPS):
        allowed = x_grid >= (found[-1] + least_ohm if found else first_ohm or least_ohm)
        for name, curve in maps.items():
            offset, slope = models[name]
            allowed &= previous[name] - curve(offset + slope * x_grid) >= step_db
            if found:
                allowed &= slope * (x_grid - found[-1]) >= floors[name]
        index = np.nonzero(allowed)[0]
        if index.size == 0:
            return None
        found.append(float(x_grid[index[0]]))
        previous = {name: float(curve(models[name][0] + models[name][1] * found[-1])) for name, curve in maps.items()}
    top_tt = maps["tt"].vdd - (models["tt"][0] + models["tt"][1] * found[-1])
    for name, curve in maps.items():
        offset, slope = models[name]
        top = offset + slope * found[-1]
        if previous[name] - float(curve(curve.vdd)) < step_db:
            return None
        if name in dac.SPEC_CORNERS and curve.vdd - top < ALONE_AIM * top_tt:
            return None
    return found


def best_grade(maps, models, least_ohm, x_grid, first_ohm=None, aim=dac.STEP_AIM_DB):
    """The largest step that the grading reaches, up to twice the aim, with its tap resistances."""
    low, high, found = 0.0, 2 * aim, None
    for _ in range(24):
        middle = (low + high) / 2
        trial = grade(maps, models, middle, least_ohm, x_grid, first_ohm)
        if trial is None:
            high = middle
        else:
            low, found = middle, trial
    return low, found


def segments_from(x, whole):
    """Segment resistances, vdd to tap 1 first and the bottom segment last, from the resistance under each tap
    and the whole string's."""
    under = list(x[::-1])
    return [whole - under[0]] + [under[index] - under[index + 1] for index in range(TAPS - 1)] + [under[-1]]


def size(maps, core_devices, core_path, work, counter, currents=CURRENTS_A):
    """The string resistance and graded taps of least area whose grading reaches the step aim."""
    work = Path(work)
    resistances = {width: dac.measure_resistance(width, work / f"resistance_{width:g}", counter)
                   for width in (END_WIDTH_UM, STEP_WIDTH_UM)}
    ends, steps = resistances[END_WIDTH_UM], resistances[STEP_WIDTH_UM]
    bias = core_devices["bias"]
    candidates = []
    for current in currents:
        whole = SPAN_V / current
        share = whole / SEGMENTS
        first = [ends.length(share)] + [steps.length(share)] * (TAPS - 1) + [ends.length(share)]
        point = sizes(first, bias, current)
        candidate, candidate_reached = None, 0.0
        for attempt in range(ROUNDS):
            folder = work / f"i{current * 1e6:g}u" / f"round{attempt}"
            path = folder / f"{CELL}.spice"
            path.parent.mkdir(parents=True, exist_ok=True)
            path.write_text(netlist(point))
            x = below(point, resistances)
            items = dac.conditions()
            with ThreadPoolExecutor(max_workers=workers()) as pool:
                swept = list(pool.map(lambda item: dac.sweep(item, core_path, path, CELL, folder / item.name, counter,
                                                             with_ac=False), items))
            models = {item.name: fit(result["vout"][1:-1], x) for item, result in zip(items, swept)}
            whole = sum(segment_ohms(point, resistances))
            reached, graded = best_grade(maps, models, steps.least(), np.linspace(0, whole - ends.least(), 4000),
                                         ends.least())
            if graded is None:
                break
            ohms = segments_from(graded, whole)
            lengths = ([ends.length(ohms[0])] + [steps.length(ohm) for ohm in ohms[1:-1]] + [ends.length(ohms[-1])])
            if any(length is None for length in lengths):
                break
            point = sizes(lengths, bias, current)
            candidate, candidate_reached = point, reached
        dac.progress(f"string at {current * 1e6:g} uA: the graded taps reach {candidate_reached:.3f} dB on the maps")
        if candidate is not None:
            candidates.append((area_um2(candidate), candidate_reached, candidate))
    try:
        chosen, tried = least_graded(candidates)
    except ShortGrading as short:
        short.info = {"map_step_db": short.tried[0]["map_step_db"], "fractions": fractions(short.point, resistances),
                      "tried": short.tried}
        raise
    return chosen, {"map_step_db": tried[0]["map_step_db"], "fractions": fractions(chosen, resistances),
                    "tried": tried}


class ShortGrading(dac.DacError):
    """No string reaches the step aim; point is the one that comes nearest, for a sizing that corrects by it."""

    def __init__(self, message, point, tried):
        super().__init__(message)
        self.point, self.tried, self.info = point, tried, None


def least_graded(candidates, aim=dac.STEP_AIM_DB):
    """The string of least area among those whose grading reaches the step aim, first in the list of tried ones;
    a string under the aim is refused."""
    tried = [{"current_a": point["current_a"], "area_um2": area, "map_step_db": reached}
             for area, reached, point in candidates]
    reaching = sorted((entry for entry in zip(tried, candidates) if entry[0]["map_step_db"] >= aim),
                      key=lambda entry: entry[0]["area_um2"])
    if not reaching:
        found = ", ".join(f"{entry['map_step_db']:.4f} dB at {entry['current_a'] * 1e6:g} uA" for entry in tried)
        message = f"no graded string reaches the {aim} dB step aim ({found or 'no grading'})"
        if not candidates:
            raise dac.DacError(message)
        nearest = max(range(len(candidates)), key=lambda index: (candidates[index][1], -candidates[index][0]))
        raise ShortGrading(message, candidates[nearest][2],
                           [tried[nearest]] + [entry for index, entry in enumerate(tried) if index != nearest])
    first = reaching[0][0]
    return reaching[0][1][2], [first] + [entry for entry in tried if entry is not first]
