import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from busora import dac, dac_loop, devices, measure
from busora.layout import draw
from busora.size import workers

CELL = "dac_r2r"
BITS = 4
SIDES = ("h", "l")
WIDTH_UM = 0.35
UNIT_PIECES = 4
UNIT_PIECE_UM = 6.5
DIVIDER_BOTTOM_UM = 80.0
REFERENCE_A = 5e-6
# vl's sink must keep about 10 uA at code 15, where the ladder feeds vl nothing, so that its gm holds the loop's
# second pole above the crossing
SOURCE_A = {"h": 35e-6, "l": 30e-6}
TAIL_A = 4e-6
LOGIC = {"nw": 0.42, "pw": 0.84, "ew": 1.0, "l": 0.15}
SWITCH = {"nw": 3.0, "pw": 16.0, "l": 0.15}
OTA = {"iw": 16.0, "inf": 2, "pw": 4.0, "pl": 1.0, "pnf": 1}
SINK = {"w": 8.0, "l": 0.5, "nf": 1}
# an nfet miller capacitor from vl to the sink's gate sits in depletion, so the loops use a mim capacitor with a
# res_high_po nulling resistor of about 29 kohm, well above 1/gm of the sink at every code
CAP = {"w": 10.0, "l": 10.0}
NULL_L_UM = 25.0
PFET_L_UM = 1.0
PFET_UM_PER_A = 0.8e6
# vh's current source needs this much of vdd above vh to stay near saturation
HEADROOM_V = 0.18
STEP_FLOOR = 0.15
START_GAINS = (1.81, 1.385)
ROUNDS = 3
GRID = 121


def bias_sizes(bias):
    nfet_w = bias["w"] * REFERENCE_A / 20e-6
    diode_w = REFERENCE_A * PFET_UM_PER_A
    source_w = {side: dac.snap(diode_w * current / REFERENCE_A) for side, current in SOURCE_A.items()}
    tail_w = bias["w"] * TAIL_A / 20e-6
    return {"nw": dac.snap(nfet_w), "nl": bias["l"], "nnf": max(1, math.ceil(nfet_w / 8.0)),
            "pw": dac.snap(diode_w), "pl": PFET_L_UM, "pnf": max(1, math.ceil(diode_w / 8.0)),
            "sw": source_w, "snf": {side: max(1, math.ceil(width / 8.0)) for side, width in source_w.items()},
            "tw": dac.snap(tail_w), "tl": bias["l"], "tnf": max(1, math.ceil(tail_w / 8.0))}


def sizes(top_h_l, top_l_l, bias, bottom_l=DIVIDER_BOTTOM_UM, unit_l=UNIT_PIECE_UM, unit_pieces=UNIT_PIECES):
    """top_h_l and top_l_l are the lengths above each divider's feedback tap, bottom_l the length below it."""
    return {"w": WIDTH_UM, "top_l": {"h": dac.snap(top_h_l), "l": dac.snap(top_l_l)},
            "bottom_l": dac.snap(bottom_l),
            "ladder": {"w": WIDTH_UM, "l": dac.snap(unit_l), "pieces": unit_pieces},
            "bias": bias_sizes(bias), "ota": {**OTA, "il": bias["l"]}, "sink": dict(SINK),
            "cap": dict(CAP), "null_l": dac.snap(NULL_L_UM), "switch": dict(SWITCH), "logic": dict(LOGIC)}


def dividers(point):
    found = []
    for side in SIDES:
        found += dac.chain(f"top{side}", f"v{side}", f"fb{side}", dac.pieces_of(point["top_l"][side]))
        found += dac.chain(f"bottom{side}", f"fb{side}", "vss", dac.pieces_of(point["bottom_l"]))
    return found


def sections():
    """Ladder resistors as (name, high, low, units): the 2R legs and termination, and the R between nodes."""
    found = [("term", "st", "n0", 2)]
    for bit in range(BITS):
        found.append((f"leg{bit}", f"s{bit}", f"n{bit}", 2))
        if bit < BITS - 1:
            found.append((f"ser{bit}", f"n{bit}", f"n{bit + 1}", 1))
    return found


def nulling(point):
    found = []
    for side in SIDES:
        found += dac.chain(f"null{side}", f"z{side}", f"o{side}", dac.pieces_of(point["null_l"]))
    return found


def ladder(point):
    unit = point["ladder"]
    found = []
    for name, high, low, units in sections():
        found += dac.chain(name, high, low, [unit["l"]] * (units * unit["pieces"]))
    return found


def decoder(point):
    """zero is high at code 0 and full at code 15; the ladder reaches vout only while pass is high."""
    logic = point["logic"]
    devices = []

    def nfet(name, drain, gate, source, w=logic["nw"]):
        devices.append({"name": name, "kind": "nfet", "drain": drain, "gate": gate, "source": source, "body": "vss",
                        "w": w})

    def pfet(name, drain, gate, source, w=logic["pw"]):
        devices.append({"name": name, "kind": "pfet", "drain": drain, "gate": gate, "source": source, "body": "vdd",
                        "w": w})

    # zero = nor of the code bits
    nodes = ["vdd", "zero_p1", "zero_p2", "zero_p3", "zero"]
    for bit in range(BITS):
        pfet(f"zerop{bit}", nodes[bit + 1], f"code{bit}", nodes[bit])
        nfet(f"zeron{bit}", "zero", f"code{bit}", "vss")

    # full_b = nand of the code bits
    nodes = ["full_b", "full_n1", "full_n2", "full_n3", "vss"]
    for bit in range(BITS):
        nfet(f"fulln{bit}", nodes[bit], f"code{bit}", nodes[bit + 1])
        pfet(f"fullp{bit}", "full_b", f"code{bit}", "vdd")

    for name, source in (("zero_b", "zero"), ("full", "full_b")):
        nfet(f"{name}n", name, source, "vss")
        pfet(f"{name}p", name, source, "vdd")

    # pass = nor of zero and full
    pfet("passp0", "pass_p1", "zero", "vdd")
    pfet("passp1", "pass", "full", "pass_p1")
    nfet("passn0", "pass", "zero", "vss")
    nfet("passn1", "pass", "full", "vss")
    nfet("pass_bn", "pass_b", "pass", "vss")
    pfet("pass_bp", "pass_b", "pass", "vdd")
    return devices


def context(point):
    return {"dividers": dividers(point), "ladder": ladder(point), "decoder": decoder(point), "nulling": nulling(point),
            "resistor": {"w": point["w"], "lw": point["ladder"]["w"]}, "bias": point["bias"], "ota": point["ota"],
            "sink": point["sink"], "cap": point["cap"], "switch": point["switch"], "logic": point["logic"],
            "sense": {side: f"fb{side}" for side in SIDES}, "probe": []}


def netlist(point, source="dac.json"):
    return dac.render(CELL, context(point), source)


# reference loops, broken at each ota's feedback gate in the loop bench's copy of the cell

LOOPS = {f"v{side}": (f"fb{side}", f"sense{side}") for side in SIDES}


def loop_netlist(point, source="dac.json"):
    values = context(point)
    values["sense"] = {side: LOOPS[f"v{side}"][1] for side in SIDES}
    values["probe"] = [line for node, gate in LOOPS.values() for line in dac_loop.probe_lines(node, gate)]
    return dac.render(CELL, values, source)


def loop_margins(point, core_path, folder, counter):
    return dac_loop.run(loop_netlist(point), CELL, LOOPS, core_path, folder, counter)


def loop_check(point, core_path, folder, counter):
    """The loops' margins at every condition as study figures, and a miss for each loop under the least margin; a
    bench that does not run is a miss too."""
    try:
        table = loop_margins(point, core_path, folder, counter)
    except (dac.DacError, devices.SimulationError, measure.MeasureError) as error:
        return {"table": None, "worst": None}, [f"the loop-gain bench failed: {error}"]
    return {"table": table, "worst": dac_loop.worst(table)}, dac_loop.misses(table)


def area_um2(point):
    """Ladder, divider and nulling pieces in rows of resistors, the switches, decoder and inverters in rows of nfets
    and pfets, and the references in one nfet row, one pfet row and a row of their two mim capacitors."""
    logic, switch, ota, bias = point["logic"], point["switch"], point["ota"], point["bias"]
    sink, cap = point["sink"], point["cap"]
    resistors = ([dac.resistor_box(point["ladder"]["w"], piece["l"]) for piece in ladder(point)]
                 + [dac.resistor_box(point["w"], piece["l"]) for piece in dividers(point) + nulling(point)])
    resistors.sort(key=lambda box: box[1], reverse=True)
    nfets, pfets = [], []
    for device in decoder(point):
        box = dac.nfet_box(device["w"], logic["l"])
        (nfets if device["kind"] == "nfet" else pfets).append(box)
    nfets += [dac.nfet_box(logic["nw"], logic["l"])] * BITS + [dac.nfet_box(logic["ew"], logic["l"])]
    pfets += [dac.nfet_box(logic["pw"], logic["l"])] * BITS + [dac.nfet_box(logic["ew"], logic["l"])]
    switches = 2 * BITS + 2
    nfets += [dac.nfet_box(switch["nw"], switch["l"])] * switches
    pfets += [dac.nfet_box(switch["pw"], switch["l"])] * switches
    sides = len(SIDES)
    analog_n = ([dac.nfet_box(bias["nw"], bias["nl"], bias["nnf"])]
                + [dac.nfet_box(bias["tw"], bias["tl"], bias["tnf"])] * sides
                + [dac.nfet_box(ota["iw"], ota["il"], ota["inf"])] * 2 * sides
                + [dac.nfet_box(sink["w"], sink["l"], sink["nf"])] * sides)
    analog_p = ([dac.nfet_box(bias["pw"], bias["pl"], bias["pnf"])]
                + [dac.nfet_box(bias["sw"][side], bias["pl"], bias["snf"][side]) for side in SIDES]
                + [dac.nfet_box(ota["pw"], ota["pl"], ota["pnf"])] * 2 * sides)
    mim = draw.Mim(cap["w"], cap["l"])
    references = [dac.row(analog_n), dac.row(analog_p, well=True),
                  dac.row([(2 * mim.half_width, 2 * mim.half_height)] * sides)]
    best = None
    for resistor_rows in range(1, 9):
        rows = [dac.row(part, gap=dac.RESISTOR_GAP) for part in dac.split(resistors, resistor_rows)]
        for count in (1, 2, 3, 4):
            area = dac.stack_area([*rows, *dac.logic_rows(nfets, pfets, count), *references])
            best = area if best is None else min(best, area)
    return best


# sizing

def gains(point, resistance):
    """vh and vl over the ibias node, from the dividers' tt resistances."""
    bottom = resistance.segment(point["bottom_l"])
    return tuple(1 + resistance.segment(point["top_l"][side]) / bottom for side in SIDES)


class Window:
    """The ladder's levels at one condition: vl + d n for the ladder code n = 15 - code, with the residual of the
    fit. vl scales with the lower divider's gain and d with the difference of the two gains."""

    def __init__(self, levels, gain_h, gain_l):
        levels = np.asarray(levels, float)
        codes = np.arange(1, dac.CODES - 1)
        ladder_codes = dac.CODES - 1 - codes
        slope, low = np.polyfit(ladder_codes, levels[codes], 1)
        if slope <= 0:
            raise dac.DacError("the ladder's levels do not fall as the code rises")
        self.low, self.slope = low, slope
        self.residual = levels[codes] - (low + slope * ladder_codes)
        self.gain_h, self.gain_l = gain_h, gain_l
        self.top, self.bottom = levels[0], levels[-1]

    def levels(self, gain_h, gain_l):
        ratio = (gain_h - gain_l) / (self.gain_h - self.gain_l)
        codes = np.arange(1, dac.CODES - 1)
        low = self.low * gain_l / self.gain_l
        slope = self.slope * ratio
        inner = low + slope * (dac.CODES - 1 - codes) + self.residual * ratio
        return np.concatenate([[self.top], inner, [self.bottom]]), low + slope * dac.CODES


def judge(maps, windows, gain_h, gain_l):
    """Smallest in-circuit step on the maps, or None where a volt step falls under the floor or vh loses headroom."""
    worst = math.inf
    for name, window in windows.items():
        levels, high = window.levels(gain_h, gain_l)
        curve = maps[name]
        if high > curve.vdd - HEADROOM_V:
            return None
        if name in dac.SPEC_CORNERS:
            mean = abs(levels[-1] - levels[0]) / (dac.CODES - 1)
            if np.min(dac.alone_steps(levels[1:-1])) < STEP_FLOOR * mean:
                return None
        worst = min(worst, float(np.min(np.diff(curve(levels)))))
    return worst


def search(maps, windows):
    """Grid search of the two gains, then a finer grid around the best."""
    low_range, span_range = (1.1, 1.8), (0.15, 0.8)
    best = (-math.inf, None)
    for _ in range(2):
        for gain_l in np.linspace(*low_range, GRID):
            for span in np.linspace(*span_range, GRID // 2):
                found = judge(maps, windows, gain_l + span, gain_l)
                if found is not None and found > best[0]:
                    best = (found, (float(gain_l + span), float(gain_l)))
        if best[1] is None:
            return best
        gain_h, gain_l = best[1]
        reach_low, reach_span = 4 * (low_range[1] - low_range[0]) / GRID, 4 * (span_range[1] - span_range[0]) / GRID
        low_range = (gain_l - reach_low, gain_l + reach_low)
        span_range = (gain_h - gain_l - reach_span, gain_h - gain_l + reach_span)
    return best


def sweeps(point, folder, core_path, counter):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.spice"
    path.write_text(netlist(point))
    items = dac.conditions()
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        found = list(pool.map(lambda item: dac.sweep(item, core_path, path, CELL, folder / item.name, counter,
                                                     with_ac=False), items))
    return {item.name: result for item, result in zip(items, found)}


def tops(gain_h, gain_l, resistance, bottom_l=DIVIDER_BOTTOM_UM):
    bottom = resistance.segment(bottom_l)
    lengths = [resistance.length((gain - 1) * bottom) for gain in (gain_h, gain_l)]
    if any(length is None for length in lengths):
        raise dac.DacError(f"the dividers cannot make gains {gain_h:.3f} and {gain_l:.3f}")
    return lengths


def size(maps, core_devices, core_path, work, counter):
    work = Path(work)
    resistance = dac.measure_resistance(WIDTH_UM, work / "resistance", counter)
    bias = core_devices["bias"]
    point = sizes(*tops(*START_GAINS, resistance), bias)
    history = []
    for attempt in range(ROUNDS):
        results = sweeps(point, work / f"round{attempt}", core_path, counter)
        gain_h, gain_l = gains(point, resistance)
        windows = {name: Window(result["vout"], gain_h, gain_l) for name, result in results.items()}
        current = max(float(np.max(result["idac_a"])) for result in results.values())
        reached, chosen = search(maps, windows)
        history.append({"top_l": dict(point["top_l"]), "gains": [gain_h, gain_l], "current_max_a": current,
                        "map_step_db": reached,
                        "vl_v": {name: float(window.low) for name, window in windows.items()},
                        "step_v": {name: float(window.slope) for name, window in windows.items()}})
        dac.progress(f"r2r round {attempt}: {reached:.3f} dB on the maps at {current * 1e6:.1f} uA")
        if chosen is None:
            raise dac.DacError("no pair of gains holds the volt-step floor and vh's headroom")
        point = sizes(*tops(*chosen, resistance), bias)
    return point, {"map_step_db": history[-1]["map_step_db"], "rounds": history}
