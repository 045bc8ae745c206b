import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from busora import dac, dac_string

CELL = "dac_r2r"
BITS = 4
WIDTH_UM = dac_string.WIDTH_UM
UNIT_PIECE_UM = 8.0
UNIT_PIECES = 12
CURRENT_A = 5e-6
TAIL_A = 16e-6
LOGIC = {"nw": 0.42, "pw": 0.84, "ew": 1.0, "l": 0.15}
SWITCH = {"nw": 1.0, "pw": 2.0, "l": 0.15}
OTA = {"iw": 10.0, "il": 0.5, "inf": 2, "pw": 16.0, "pl": 0.25, "pnf": 2}
# the followers' pfet outputs need this much of vdd above vh
HEADROOM_V = 0.25
PFET_WIDTH_FACTOR = 4
# the vl follower's input pair leaves its range with the lower tap this close to the bias replica
OFFSET_LEAST_V = 0.1
STEP_FLOOR = 0.15
START_OFFSET_V = 0.29
START_SPAN_V = 0.38
ROUNDS = 3
GRID = 121


def tail(bias):
    width = bias["w"] * TAIL_A / 20e-6
    return {"tw": dac_string.snap(width), "tl": bias["l"], "tnf": max(1, math.ceil(width / 8.0))}


def mirror(current_a, bias):
    """The string's pfet source is drawn four times as wide as the string version's, to keep it saturated with the
    top of the window close to vdd at 1.62 V."""
    found = dac_string.mirror(current_a, bias)
    width = dac_string.snap(found["pw"] * PFET_WIDTH_FACTOR)
    return {**found, "pw": width, "pnf": max(1, math.ceil(width / 8.0))}


def sizes(offset_l, span_l, bias, unit_l=UNIT_PIECE_UM, unit_pieces=UNIT_PIECES, current_a=CURRENT_A):
    return {"current_a": current_a, "w": WIDTH_UM, "offset_l": dac_string.snap(offset_l),
            "span_l": dac_string.snap(span_l),
            "ladder": {"w": WIDTH_UM, "l": dac_string.snap(unit_l), "pieces": unit_pieces},
            "mirror": mirror(current_a, bias), "ota": {**OTA, **tail(bias)},
            "switch": dict(SWITCH), "logic": dict(LOGIC)}


def chain(prefix, high, low, parts):
    found = []
    for index, length in enumerate(parts):
        top = high if index == 0 else f"{prefix}_{index}"
        bottom = low if index == len(parts) - 1 else f"{prefix}_{index + 1}"
        found.append({"name": f"{prefix}_{index}", "high": top, "low": bottom, "l": length})
    return found


def string(point):
    return (chain("span", "ref_h", "ref_l", dac_string.pieces_of(point["span_l"]))
            + chain("offset", "ref_l", "bottom", dac_string.pieces_of(point["offset_l"])))


def sections():
    """Ladder resistors as (name, high, low, units): the 2R legs and termination, and the R between nodes."""
    found = [("term", "st", "n0", 2)]
    for bit in range(BITS):
        found.append((f"leg{bit}", f"s{bit}", f"n{bit}", 2))
        if bit < BITS - 1:
            found.append((f"ser{bit}", f"n{bit}", f"n{bit + 1}", 1))
    return found


def ladder(point):
    unit = point["ladder"]
    found = []
    for name, high, low, units in sections():
        found += chain(name, high, low, [unit["l"]] * (units * unit["pieces"]))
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
    return {"string": string(point), "ladder": ladder(point), "decoder": decoder(point),
            "resistor": {"w": point["w"], "lw": point["ladder"]["w"]}, "mirror": point["mirror"],
            "ota": point["ota"], "switch": point["switch"], "logic": point["logic"]}


def netlist(point, source="dac.json"):
    return dac.render(CELL, context(point), source)


def area_um2(point):
    """Ladder and string pieces in rows of resistors, the switches, decoder and inverters in rows of nfets and pfets,
    and the mirrors and followers in one nfet row and one pfet row."""
    logic, switch, ota, mirrors = point["logic"], point["switch"], point["ota"], point["mirror"]
    resistors = ([dac.resistor_box(point["ladder"]["w"], piece["l"]) for piece in ladder(point)]
                 + [dac.resistor_box(point["w"], piece["l"]) for piece in string(point)])
    nfets, pfets = [], []
    for device in decoder(point):
        box = dac.nfet_box(device["w"], logic["l"])
        (nfets if device["kind"] == "nfet" else pfets).append(box)
    nfets += [dac.nfet_box(logic["nw"], logic["l"])] * BITS + [dac.nfet_box(logic["ew"], logic["l"])]
    pfets += [dac.nfet_box(logic["pw"], logic["l"])] * BITS + [dac.nfet_box(logic["ew"], logic["l"])]
    switches = 2 * BITS + 2
    nfets += [dac.nfet_box(switch["nw"], switch["l"])] * switches
    pfets += [dac.nfet_box(switch["pw"], switch["l"])] * switches
    analog_n = ([dac.nfet_box(mirrors["nw"], mirrors["nl"], mirrors["nnf"])] * 2
                + [dac.nfet_box(ota["tw"], ota["tl"], ota["tnf"])] * 2
                + [dac.nfet_box(ota["iw"], ota["il"], ota["inf"])] * 4)
    analog_p = ([dac.nfet_box(mirrors["pw"], mirrors["pl"], mirrors["pnf"])] * 2
                + [dac.nfet_box(ota["pw"], ota["pl"], ota["pnf"])] * 4)
    references = [dac.row(analog_n), dac.row(analog_p, well=True)]
    best = None
    for resistor_rows in range(1, 9):
        rows = [dac.row(part, gap=dac.RESISTOR_GAP) for part in dac.split(resistors, resistor_rows)]
        for count in (1, 2, 3, 4):
            area = dac.stack_area([*rows, *dac.logic_rows(nfets, pfets, count), *references])
            best = area if best is None else min(best, area)
    return best


# sizing

def string_ohm(point, resistance):
    return resistance.segment(point["offset_l"]), resistance.segment(point["span_l"])


class Window:
    """The ladder's levels at one condition: vl + d n for the ladder code n = 15 - code, with the residual of the fit
    and the volts per tt ohm of the string below the lower tap."""

    def __init__(self, levels, offset_ohm, span_ohm):
        levels = np.asarray(levels, float)
        codes = np.arange(1, dac.CODES - 1)
        ladder_codes = dac.CODES - 1 - codes
        slope, low = np.polyfit(ladder_codes, levels[codes], 1)
        if slope <= 0:
            raise dac.DacError("the ladder's levels do not fall as the code rises")
        self.low, self.slope = low, slope
        self.residual = levels[codes] - (low + slope * ladder_codes)
        self.volts_per_ohm = slope * dac.CODES / span_ohm
        self.offset_ohm, self.span_ohm = offset_ohm, span_ohm
        self.top, self.bottom = levels[0], levels[-1]

    def levels(self, offset_ohm, span_ohm):
        ratio = span_ohm / self.span_ohm
        codes = np.arange(1, dac.CODES - 1)
        low = self.low + self.volts_per_ohm * (offset_ohm - self.offset_ohm)
        inner = low + self.slope * ratio * (dac.CODES - 1 - codes) + self.residual * ratio
        return np.concatenate([[self.top], inner, [self.bottom]]), low + self.slope * ratio * dac.CODES


def judge(maps, windows, offset_ohm, span_ohm):
    """Smallest in-circuit step on the maps, or None where a volt step falls under the floor or vh loses headroom."""
    worst = math.inf
    for name, window in windows.items():
        levels, high = window.levels(offset_ohm, span_ohm)
        curve = maps[name]
        if high > curve.vdd - HEADROOM_V:
            return None
        if name in dac.SPEC_CORNERS:
            mean = abs(levels[-1] - levels[0]) / (dac.CODES - 1)
            if np.min(dac.alone_steps(levels[1:-1])) < STEP_FLOOR * mean:
                return None
        worst = min(worst, float(np.min(np.diff(curve(levels)))))
    return worst


def search(maps, windows, least_ohm):
    tt = windows["tt"]
    offset_high = 0.6 / tt.volts_per_ohm
    span_low, span_high = 0.2 * tt.span_ohm / (tt.slope * dac.CODES), 0.6 * tt.span_ohm / (tt.slope * dac.CODES)
    least_ohm = max(least_ohm, OFFSET_LEAST_V / tt.volts_per_ohm)
    best = (-math.inf, None)
    for _ in range(2):
        for offset in np.linspace(least_ohm, offset_high, GRID):
            for span in np.linspace(span_low, span_high, GRID // 2):
                found = judge(maps, windows, offset, span)
                if found is not None and found > best[0]:
                    best = (found, (float(offset), float(span)))
        if best[1] is None:
            return best
        offset, span = best[1]
        reach_offset, reach_span = offset_high / GRID * 4, (span_high - span_low) / GRID * 8
        offset_high, span_low, span_high = offset + reach_offset, span - reach_span, span + reach_span
        least_ohm = max(least_ohm, offset - reach_offset)
    return best


def sweeps(point, folder, core_path, counter):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{CELL}.spice"
    path.write_text(netlist(point))
    items = dac.conditions()
    with ThreadPoolExecutor(max_workers=dac.workers()) as pool:
        found = list(pool.map(lambda item: dac.sweep(item, core_path, path, CELL, folder / item.name, counter,
                                                     with_ac=False), items))
    return {item.name: result for item, result in zip(items, found)}


def size(maps, core_devices, core_path, work, counter):
    work = Path(work)
    resistance = dac_string.measure_resistance(work / "resistance", counter)
    bias = core_devices["bias"]
    offset_ohm, span_ohm = START_OFFSET_V / CURRENT_A, START_SPAN_V / CURRENT_A
    point = sizes(resistance.length(offset_ohm), resistance.length(span_ohm), bias)
    history = []
    for attempt in range(ROUNDS):
        results = sweeps(point, work / f"round{attempt}", core_path, counter)
        offset_ohm, span_ohm = string_ohm(point, resistance)
        windows = {name: Window(result["vout"], offset_ohm, span_ohm) for name, result in results.items()}
        current = max(float(np.max(result["idac_a"])) for result in results.values())
        reached, chosen = search(maps, windows, resistance.least())
        history.append({"offset_l": point["offset_l"], "span_l": point["span_l"], "current_max_a": current,
                        "map_step_db": reached,
                        "vl_v": {name: float(window.low) for name, window in windows.items()},
                        "step_v": {name: float(window.slope) for name, window in windows.items()}})
        dac.progress(f"r2r round {attempt}: {reached:.3f} dB on the maps at {current * 1e6:.1f} uA")
        if chosen is None:
            raise dac.DacError("no window of the ladder holds the volt-step floor and vh's headroom")
        lengths = [resistance.length(ohm) for ohm in chosen]
        if any(length is None for length in lengths):
            raise dac.DacError(f"the string cannot make {chosen[0]:.0f} and {chosen[1]:.0f} ohm")
        point = sizes(*lengths, bias)
    return point, {"map_step_db": history[-1]["map_step_db"], "rounds": history}
