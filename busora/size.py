import copy
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy import optimize, stats

from busora import decks, devices, kit, layout, measure, model, noise, tables

BUDGET = {
    "top_margin_db": 0.5,
    "top_margin_tt_db": 1.0,
    "bottom_margin_db": 0.5,
    "tail_margin_v": 0.15,
    "offset_v": 3.5e-3,
    "output_pole_ratio": 3.5,
    "md_off_ratio": 10.0,
    "bottom_zero_ratio": 0.4,
    "noise_v": 235e-6,
    "wiring_f": 5e-15,
}
# the DAC plan holds every peaking step to 0.1 dB with the graded DAC, over the specification's 0.05 dB row
STEP_BUDGET_DB = 0.1
DB = (1.0, "dB", 2)
HEAD_OHM_UM = 345.8312
# the string DAC puts vss on MD's gate at code 15 and vdd at code 0
TOP_VCTL = 0.0
ROUNDS = 6
# a string graded short of its step aim needs that shortfall on each of the 15 steps
SHORT_GRADING_STEPS = 15
SEED = 20261223
GENERATIONS = 60
POPULATION = 20
REFINE_STEPS = (0.1, 0.03, 0.01, 0.003)
REFINE_PASSES = 8
GRID_UM = 0.01
# the check round's mismatch run at tt, code 15, on seeds apart from signoff's
OFFSET_SAMPLES = 200
OFFSET_FIRST_SEED = 1001
OFFSET_CONFIDENCE = 0.95
PROGRESS_GENERATIONS = 10
LEAST_FINGER_UM = 0.42
CODES = measure.CODES

# The model holds its budgets at the specification's corners. Each crossing of the DAC plan is held through the
# corner of its supply and temperature, moved by what ngspice showed between the two at the last checked point.
PROXY = {"slow_cold": "ss_hot", "fast_hot_low": "ss_hot", "slow_low_passives": "ss_hot",
         "fast_high_passives": "ff_cold", "skewed_sf": "tt", "skewed_fs": "tt"}

# the core's free sizes, as (name, low, high, kind); an index picks from a list of legal values
RESISTOR_WIDTHS = tables.RESISTOR_WIDTHS
VARIABLES = (
    ("pair_finger", 1.0, 12.0, "size"),
    ("pair_nf", 2, 8, "count"),
    ("pair_l", 0, len(tables.PAIR_LENGTHS) - 1, "index"),
    ("load_w", 0, len(RESISTOR_WIDTHS) - 1, "index"),
    ("load_l", 1.0, 40.0, "size"),
    ("tail_finger", 4.0, 26.0, "size"),
    ("tail_finger_pairs", 1, 10, "count"),
    ("tail_l", 0, len(tables.TAIL_LENGTHS) - 1, "index"),
    ("side_current", 0.4e-3, 1.4e-3, "current"),
    ("rdeg_w", 0, len(RESISTOR_WIDTHS) - 1, "index"),
    ("rdeg_l", 0.5, 12.0, "size"),
    ("cdeg_side", 4.0, 40.0, "size"),
    ("md_finger", 2.0, 12.0, "size"),
    ("md_nf", 1, 4, "count"),
    ("md_l", 0, len(tables.MD_LENGTHS) - 1, "index"),
)

# the repaired layout's point, sized by the grid before the minimisation
GRID_POINT = {
    "pair": {"w": 20, "l": 0.18, "nf": 4, "dummies": 2, "dummy_w": 5},
    "load": {"w": 2.85, "l": 9.27, "units_per_side": 2},
    "tail": {"w": 200, "l": 1, "nf": 10, "units_per_side": 2},
    "bias": {"w": 8, "l": 1, "nf": 1},
    "rdeg": {"w": 2.85, "l": 1.5},
    "cdeg": {"w": 14, "l": 14},
    "md": {"w": 12, "l": 0.15, "nf": 2},
}


class SizingError(RuntimeError):
    pass


def snap(value):
    return round(round(value / GRID_UM) * GRID_UM, 2)


def decode(x, target):
    """The design point for one vector of free sizes, snapped to the grid and to legal finger counts."""
    values = {name: value for (name, *_), value in zip(VARIABLES, x)}
    pair_nf, md_nf = int(round(values["pair_nf"])), int(round(values["md_nf"]))
    # an even tail finger count puts a source strip at both ends of every unit
    tail_nf = 2 * int(round(values["tail_finger_pairs"]))
    tail_l = tables.TAIL_LENGTHS[int(round(values["tail_l"]))]
    tail_w = snap(max(values["tail_finger"], LEAST_FINGER_UM)) * tail_nf
    # the bias diode sets the side current through the mirror ratio, at the tails' length
    side_w = 2 * tail_w
    bias_w = snap(side_w * target.ibias_a / values["side_current"])
    pair_finger = snap(values["pair_finger"])
    point = {
        "pair": {"w": round(pair_finger * pair_nf, 2), "l": tables.PAIR_LENGTHS[int(round(values["pair_l"]))],
                 "nf": pair_nf, "dummies": 2, "dummy_w": pair_finger},
        "load": {"w": RESISTOR_WIDTHS[int(round(values["load_w"]))], "l": snap(values["load_l"]), "units_per_side": 2},
        "tail": {"w": round(tail_w, 2), "l": tail_l, "nf": tail_nf, "units_per_side": 2},
        "bias": {"w": bias_w, "l": tail_l, "nf": 1},
        "rdeg": {"w": RESISTOR_WIDTHS[int(round(values["rdeg_w"]))], "l": snap(values["rdeg_l"])},
        "cdeg": {"w": snap(values["cdeg_side"]), "l": snap(values["cdeg_side"])},
        "md": {"w": round(snap(values["md_finger"]) * md_nf, 2), "l": tables.MD_LENGTHS[int(round(values["md_l"]))],
               "nf": md_nf},
    }
    point["bias"]["nf"] = layout.core.bias_fingers(point)
    return point


def encode(point, target):
    """The vector of free sizes for a design point; the inverse of decode on legal points."""
    tail_side_w = point["tail"]["w"] * point["tail"]["units_per_side"]
    values = {
        "pair_finger": point["pair"]["w"] / point["pair"]["nf"],
        "pair_nf": point["pair"]["nf"],
        "pair_l": tables.PAIR_LENGTHS.index(point["pair"]["l"]),
        "load_w": RESISTOR_WIDTHS.index(point["load"]["w"]),
        "load_l": point["load"]["l"],
        "tail_finger": point["tail"]["w"] / point["tail"]["nf"],
        "tail_finger_pairs": point["tail"]["nf"] / 2,
        "tail_l": tables.TAIL_LENGTHS.index(point["tail"]["l"]),
        "side_current": tail_side_w * target.ibias_a / point["bias"]["w"],
        "rdeg_w": RESISTOR_WIDTHS.index(point["rdeg"]["w"]),
        "rdeg_l": point["rdeg"]["l"],
        "cdeg_side": point["cdeg"]["w"],
        "md_finger": point["md"]["w"] / point["md"]["nf"],
        "md_nf": point["md"]["nf"],
        "md_l": tables.MD_LENGTHS.index(point["md"]["l"]),
    }
    return np.array([values[name] for name, *_ in VARIABLES], dtype=float)


def string_levels(fractions, gate, item):
    """MD's gate at codes 1 to 15 from the string DAC: each tap at its share of the string above the bottom diode,
    which sits at the bias diode's gate level, and vss at code 15."""
    if len(fractions) != CODES - 2 or any(not 0 < value < 1 for value in fractions):
        raise SizingError(f"the string takes {CODES - 2} tap shares between 0 and 1, got {list(fractions)!r}")
    return [gate + (item.vdd - gate) * share for share in fractions] + [TOP_VCTL]


def poly_parasitic_f(w_um, l_um, item):
    # the kit hangs half of the body's field capacitance on each end
    scale = kit.param(f"parameters_cap_{item.cap}.spice", "sw_fox_poly_cap")
    return 0.5 * w_um * (l_um + 2.08) * 1.06e-4 * 1e-12 * scale


def half_circuit(point, bias, item, wiring=None):
    """The half circuit at one operating point; without an extracted wiring, the output carries the budget's allowance."""
    cdeg = 2 * kit.mim_capacitance(point["cdeg"]["w"], point["cdeg"]["l"], item)
    load = point["load"]
    output_cap = (item.params["cload"] + bias.pair_drain_cap
                  + (BUDGET["wiring_f"] if wiring is None else wiring.output_f)
                  + load["units_per_side"] * poly_parasitic_f(load["w"], load["l"], item))
    source_cap = (bias.tail_drain_cap + bias.pair_source_cap + bias.md_junction_cap
                  + poly_parasitic_f(point["rdeg"]["w"], point["rdeg"]["l"], item))
    rdeg, md, trunk, cdeg_series = bias.rdeg, bias.md_ohm, 0.0, 0.0
    if wiring is not None:
        source_cap += wiring.source_f
        rdeg += wiring.rdeg_series_ohm
        md += wiring.md_series_ohm
        trunk = wiring.trunk_ohm
        cdeg_series = wiring.cdeg_series_ohm
    return model.HalfCircuit(gm=bias.gm, gmb=bias.gmb, gds=bias.gds, rl=bias.rl,
                             rdeg=model.parallel(rdeg, md) + trunk, cdeg=cdeg, cout=output_cap,
                             g_tail=bias.tail_gds, c_source=source_cap, cdeg_series_ohm=cdeg_series)


def offset(point, bias, item):
    half = half_circuit(point, bias, item)
    pair = point["pair"]
    units = 2
    pair_sigma = model.vth_sigma(pair["w"] * units, pair["l"], units)
    load = point["load"]
    head = HEAD_OHM_UM / (load["w"] + 0.1558)
    body = bias.rl * load["units_per_side"] - head
    load_sigma = model.poly_resistor_sigma(load["w"], load["l"], body, head, load["units_per_side"])
    tail = point["tail"]
    tail_sigma = model.vth_sigma(tail["w"] * tail["units_per_side"], tail["l"], tail["units_per_side"])
    return model.offset_sigma(half, bias.current_a, pair_sigma, load_sigma, tail_sigma, bias.tail_gm / bias.current_a)


def operating_points(point, work):
    """Top and bottom operating points of the whole core from ngspice, one run each."""
    jobs = []
    for item in kit.corners():
        for vctl in (item.vdd, TOP_VCTL):
            jobs.append((item, vctl, Path(work) / f"op_{item.name}_{'bottom' if vctl else 'top'}"))
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(lambda job: devices.bias(point, *job), jobs))
    found = {}
    for (item, vctl, _), result in zip(jobs, results):
        found[(item.name, "bottom" if vctl else "top")] = result
    return found


def table_bias(point, table, item, fractions):
    """Operating points of the core from the device tables: one Bias for each code, MD's gate from the string DAC's
    tap shares."""
    pair, tail, md = point["pair"], point["tail"], point["md"]
    pair_w = pair["w"] * 2
    tail_w = tail["w"] * tail["units_per_side"]
    vcm, vdd = item.params["vcm_in"], item.vdd
    rl = table.resistor_ohm(point["load"]["w"], point["load"]["l"]) / point["load"]["units_per_side"]

    # the diode's drain sits at its gate, so the tail table's drain range bounds the search
    def diode(vgs):
        return point["bias"]["w"] * table.tail_value(tail["l"], "id", vgs, vgs) - item.params["ibias"]

    try:
        gate = optimize.brentq(diode, tables.TAIL_VGS[0], tables.TAIL_VDS[1], xtol=1e-6)
    except ValueError:
        raise SizingError(f"{item.name}: the bias diode finds no gate level for its current") from None

    def tail_current(source):
        return tail_w * table.tail_value(tail["l"], "id", gate, source)

    def pair_current(source):
        output = vdd - tail_current(source) * rl
        return pair_w * table.pair_value(pair["l"], "id", vcm - source, -source, output - source)

    try:
        source = optimize.brentq(lambda value: pair_current(value) - tail_current(value), 0.005, vcm - 0.05, xtol=1e-6)
    except ValueError:
        raise SizingError(f"{item.name}: the pair and tails find no common source level") from None
    current = tail_current(source)
    output = vdd - current * rl
    at = (pair["l"], vcm - source, -source, output - source)

    def pair_value(quantity):
        return pair_w * table.pair_value(at[0], quantity, *at[1:])

    def tail_value(quantity):
        return tail_w * table.tail_value(tail["l"], quantity, gate, source)

    common = dict(
        corner=item.name, current_a=current, gm=pair_value("gm"), gmb=pair_value("gmbs"), gds=pair_value("gds"),
        pair_vth=table.pair_value(at[0], "vth", *at[1:]), pair_vgd=vcm - output,
        pair_drain_cap=pair_value("capbd") + pair_value("cgdo"), pair_source_cap=pair_value("capbs"),
        tail_gds=tail_value("gds"), tail_gm=tail_value("gm"), tail_vds=source,
        tail_vdsat=table.tail_value(tail["l"], "vdsat", gate, source), tail_drain_cap=tail_value("capbd"),
        source_v=source, output_v=output, rl=rl,
        rdeg=2 * table.resistor_ohm(point["rdeg"]["w"], point["rdeg"]["l"]),
    )
    found = []
    for vctl in [vdd, *string_levels(fractions, gate, item)]:
        md_gds = md["w"] * table.md_value(md["l"], "gds", vctl - source, -source)
        found.append(devices.Bias(vctl=vctl, md_gds=max(md_gds, 1e-15),
                                  md_junction_cap=md["w"] * table.md_value(md["l"], "capbd", vctl - source, -source),
                                  **common))
    return found


def corners(target=None):
    """The corners of the specification, under the target's load, input and reference current."""
    items = kit.corners()
    if target is None:
        return items
    params = {"cload": target.load_f, "vcm_in": target.input_common_mode_v, "rs_in": target.source_ohm,
              "ibias": target.ibias_a}
    return [kit.Corner(item.name, item.process, item.vdd, item.temp, item.res, item.cap, dict(item.params, **params))
            for item in items]


def conditions(target=None):
    """The corners and the DAC plan's crossings, every one under the target's load, input and reference current."""
    from busora import crossings

    items = corners(target)
    params = next(item for item in items if item.name == "tt").params
    found = items + [crossings.with_params(item, params) for item in crossings.CROSSINGS]
    missing = sorted(set(PROXY) ^ {item.name for item in found[len(items):]})
    if missing:
        raise SizingError(f"the crossings and their corners disagree on {', '.join(missing)}")
    return found


def table_biases(point, device_tables, fractions, target=None):
    found = {}
    for item in corners(target):
        codes = table_bias(point, device_tables[item.name], item, fractions)
        found[(item.name, "bottom")], found[(item.name, "top")] = codes[0], codes[-1]
        found[(item.name, "codes")] = codes
        found[(item.name, "noise")] = device_tables[item.name].noise_factors(point["pair"]["l"], point["tail"]["l"])
    return found


def predict(point, biases, target=None):
    nyquist = target.nyquist_hz if target else measure.HIGH_HZ
    table = {}
    for item in corners(target):
        entry = {}
        for code_name, code in (("bottom", 0), ("top", 15)):
            bias = biases[(item.name, code_name)]
            half = half_circuit(point, bias, item)
            entry[code_name] = {
                "code": code,
                "peaking_db": half.peaking_db(high_hz=nyquist),
                "dc_gain_db": 20 * math.log10(half.dc_gain),
                "zero_hz": half.zero_hz,
                "pole_hz": half.pole_hz,
                "output_pole_hz": half.output_pole_hz,
                "md_ohm": bias.md_ohm,
                "rdeg_ohm": bias.rdeg,
                "offset_mv": offset(point, bias, item).total_v * 1e3,
            }
        top_bias = biases[(item.name, "top")]
        if (item.name, "noise") in biases:
            entry["noise_uvrms"] = noise.input_noise_vrms(
                half_circuit(point, top_bias, item), top_bias.tail_gm, item.temp, current_a=top_bias.current_a,
                factors=biases[(item.name, "noise")]) * 1e6
        if (item.name, "codes") in biases:
            entry["codes_peaking_db"] = [half_circuit(point, bias, item).peaking_db(high_hz=nyquist)
                                         for bias in biases[(item.name, "codes")]]
        entry["tail_margin_v"] = top_bias.tail_margin_v
        entry["source_v"] = top_bias.source_v
        entry["output_v"] = top_bias.output_v
        entry["pair_vgd_v"] = top_bias.pair_vgd
        entry["pair_vth_v"] = top_bias.pair_vth
        entry["current_a"] = 2 * top_bias.current_a + item.params["ibias"]
        table[item.name] = entry
    return table


@dataclass(frozen=True)
class Constraint:
    """One budget at one corner; slack is the share by which it is held, negative when missed."""

    name: str
    slack: float
    message: str
    figure: str = ""


def _shown(value, limit, shown, word):
    factor, unit, digits = shown
    return f"{value * factor:.{digits}f} {unit}, {word} {limit * factor:.{digits}f} {unit}"


def _floor(name, value, floor, scale, message, shown):
    return Constraint(name, (value - floor) / scale, message, _shown(value, floor, shown, "at least"))


def _ceiling(name, value, ceiling, scale, message, shown):
    return Constraint(name, (ceiling - value) / scale, message, _shown(value, ceiling, shown, "at most"))


def held_entries(predictions):
    """The model's figures at every condition: a crossing that ngspice has not filled takes its corner's."""
    found = dict(predictions)
    for name, proxy in PROXY.items():
        if name not in found and proxy in predictions:
            source = predictions[proxy]
            found[name] = {"top": dict(source["top"]), "bottom": dict(source["bottom"]),
                           "codes_peaking_db": list(source.get("codes_peaking_db", [])),
                           "tail_margin_v": source["tail_margin_v"], "current_a": source["current_a"]}
    return found


def peaking_and_headroom(name, entry, shift, target):
    """The budgets held at every condition: top and bottom code, each step, tail margin and supply current."""
    found = []
    top_floor = target.peaking_top_min_db + BUDGET["top_margin_tt_db" if name == "tt" else "top_margin_db"]
    top = entry["top"]["peaking_db"] + shift["top"]
    found.append(_floor(f"{name}: top-code peaking", top, top_floor, 1.0,
                        f"{name}: top-code peaking {top:.2f} dB under {top_floor:.2f} dB", DB))
    bottom_ceiling = target.peaking_bottom_max_db - BUDGET["bottom_margin_db"]
    bottom = entry["bottom"]["peaking_db"] + shift["bottom"]
    found.append(_ceiling(f"{name}: bottom-code peaking", bottom, bottom_ceiling, 1.0,
                          f"{name}: bottom-code peaking {bottom:.2f} dB over {bottom_ceiling:.2f} dB", DB))
    if entry.get("codes_peaking_db"):
        steps = np.diff(entry["codes_peaking_db"]) + np.array(shift["steps"])
        smallest = float(np.min(steps))
        code = int(np.argmin(steps))
        found.append(_floor(f"{name}: peaking step", smallest, STEP_BUDGET_DB, 0.1,
                            f"{name}: smallest peaking step {smallest:.3f} dB (code {code} to {code + 1}) "
                            f"under {STEP_BUDGET_DB:.2f} dB", (1.0, "dB", 3)))
    margin = entry["tail_margin_v"] + shift["tail_margin"]
    found.append(_floor(f"{name}: tail margin", margin, BUDGET["tail_margin_v"], 0.1,
                        f"{name}: tail Vds only {margin * 1e3:.0f} mV above Vdsat, "
                        f"under {BUDGET['tail_margin_v'] * 1e3:.0f} mV", (1e3, "mV", 0)))
    current = entry["current_a"] + shift["current"]
    found.append(_ceiling(f"{name}: supply current", current, target.current_budget_a, target.current_budget_a,
                          f"{name}: supply current {current * 1e3:.2f} mA over {target.current_budget_a * 1e3:.1f} mA",
                          (1e3, "mA", 2)))
    return found


def constraints(predictions, target, corrections=None):
    """Every budget of the point, held or not; corrections add ngspice's offsets to the top, bottom and steps."""
    corrections = corrections or {}
    found = []
    for name, entry in held_entries(predictions).items():
        shift = corrections.get(name, NO_CORRECTION)
        found += peaking_and_headroom(name, entry, shift, target)
        if name in PROXY:
            continue
        # Above about half the output pole the bottom code's doublet meets the pair's gate-source capacitance and
        # the output's further poles, which the half circuit leaves out, so its zero and first pole stop being predictable.
        zero, ceiling = entry["bottom"]["zero_hz"], BUDGET["bottom_zero_ratio"] * entry["bottom"]["output_pole_hz"]
        found.append(_ceiling(f"{name}: bottom-code zero", zero, ceiling, ceiling,
                              f"{name}: bottom-code zero {zero / 1e9:.2f} GHz over {ceiling / 1e9:.2f} GHz, "
                              f"{BUDGET['bottom_zero_ratio']:g} of the output pole", (1e-9, "GHz", 2)))
        md_ratio = entry["top"]["md_ohm"] / entry["top"]["rdeg_ohm"]
        found.append(_floor(f"{name}: MD off", math.log10(md_ratio), math.log10(BUDGET["md_off_ratio"]), 1.0,
                            f"{name}: MD at the code-15 level is {entry['top']['md_ohm']:.3g} ohm, "
                            f"under {BUDGET['md_off_ratio']:g} RD", (1.0, "decades of RD", 1)))
        if name == "ss_hot":
            pole, floor = entry["top"]["output_pole_hz"], BUDGET["output_pole_ratio"] * target.nyquist_hz
            found.append(_floor(f"{name}: output pole", pole, floor, floor,
                                f"{name}: output pole {pole / 1e9:.2f} GHz under {floor / 1e9:.2f} GHz",
                                (1e-9, "GHz", 2)))
        if "noise_uvrms" in entry:
            value, ceiling = entry["noise_uvrms"] * shift["noise"], BUDGET["noise_v"] * 1e6
            found.append(_ceiling(f"{name}: noise", value, ceiling, ceiling,
                                  f"{name}: input noise {value:.0f} uVrms over {ceiling:.0f} uVrms",
                                  (1.0, "uVrms", 0)))
    offset_factor = {"top": corrections.get("tt", NO_CORRECTION)["offset_top"], "bottom": 1.0}
    for code_name in ("bottom", "top"):
        value, ceiling = predictions["tt"][code_name]["offset_mv"] * offset_factor[code_name], BUDGET["offset_v"] * 1e3
        found.append(_ceiling(f"tt: offset at the {code_name} code", value, ceiling, ceiling,
                              f"tt: offset sigma at the {code_name} code {value:.2f} mV over {ceiling:.1f} mV",
                              (1.0, "mV", 2)))
    return found


def violations(predictions, target, corrections=None):
    """Every budget the point misses, as readable lines."""
    return [entry.message for entry in constraints(predictions, target, corrections) if entry.slack < 0]


def currents(predictions, corrections=None):
    """Largest branch currents over the corners, as the layout rates its wiring, with the model's current corrected."""
    corrections = corrections or {}
    corrected = {name: {"current_a": entry["current_a"] + corrections.get(name, NO_CORRECTION)["current"]}
                 for name, entry in predictions.items()}
    return layout.branch_currents({"predictions": corrected})


class Problem:
    """The area of the drawn cell, with every budget as a constraint, for scipy."""

    def __init__(self, target, device_tables, dac, corrections=None):
        self.target, self.tables, self.dac = target, device_tables, dac
        self.corrections = corrections or {}
        self.evaluations = 0

    def evaluate(self, x):
        """Area in um2 and the budgets of one vector; an undrawable or unsolvable point has no area."""
        point = decode(x, self.target)
        try:
            predictions = predict(point, table_biases(point, self.tables, self.dac["fractions"], self.target), self.target)
        except (SizingError, ValueError, ZeroDivisionError) as error:
            return point, None, None, [Constraint("operating point", -1.0, str(error))]
        found = constraints(predictions, self.target, self.corrections)
        try:
            area = layout.area_um2(point, currents(predictions, self.corrections), self.dac)
        except ValueError as error:
            return point, predictions, None, found + [Constraint("layout", -1.0, f"the layout cannot draw it: {error}")]
        return point, predictions, area, found

    def cost(self, x):
        self.evaluations += 1
        _, predictions, area, found = self.evaluate(x)
        shortfall = sum(-entry.slack for entry in found if entry.slack < 0)
        # a point the model cannot solve costs most, then one the layout cannot draw, then one that misses a budget
        if predictions is None:
            return 1e9
        if area is None:
            return 1e8 * (1 + shortfall)
        if shortfall > 0:
            return 1e6 * (1 + shortfall)
        return area


def progress(line):
    print(f"busora size: {line}", file=sys.stderr, flush=True)


def minimise(problem, start, label=""):
    bounds = [(low, high) for _, low, high, _ in VARIABLES]
    integrality = [kind in ("count", "index") for *_, kind in VARIABLES]
    generation = 0

    def report(intermediate_result):
        nonlocal generation
        generation += 1
        if generation % PROGRESS_GENERATIONS == 0:
            cost = intermediate_result.fun
            best = f"best area {cost:.0f} um2" if cost < 1e6 else "no point holds every budget yet"
            progress(f"{label}generation {generation} of {GENERATIONS}, {problem.evaluations} evaluations, {best}")

    result = optimize.differential_evolution(
        problem.cost, bounds, integrality=integrality, x0=start, seed=SEED, maxiter=GENERATIONS,
        popsize=POPULATION, tol=0, polish=False, updating="immediate", workers=1, callback=report)
    return result.x


def refine(problem, x):
    """Compass search from the optimiser's point: each free size in turn moves while the cost falls, in shrinking steps."""
    x = np.array(x, dtype=float)
    best = problem.cost(x)
    for fraction in REFINE_STEPS:
        for _ in range(REFINE_PASSES):
            moved = False
            for index, (_, low, high, kind) in enumerate(VARIABLES):
                step = 1.0 if kind in ("count", "index") else fraction * (high - low)
                for sign in (-1.0, 1.0):
                    trial = x.copy()
                    trial[index] = min(max(x[index] + sign * step, low), high)
                    cost = problem.cost(trial)
                    if cost < best:
                        x, best, moved = trial, cost, True
                        break
            if not moved:
                break
    return x


def binding(found, count=3):
    """The budgets nearest their limits, missed ones first."""
    return sorted(found, key=lambda entry: entry.slack)[:count]


def simulated_noise_vrms(netlist_path, item, folder):
    """Input-referred noise of code 15 from the noise bench, in V rms."""
    deck = decks.bench_deck("noise", netlist_path, f"busora noise check at {item.name}", item)
    traces = devices.simulate(deck, folder, "noise.sp")
    if "vn_in_uvrms" not in traces:
        raise SizingError(f"{folder}: the noise bench wrote no vn_in_uvrms")
    value = float(np.real(traces["vn_in_uvrms"])[0]) * 1e-6
    if not math.isfinite(value) or value <= 0:
        raise SizingError(f"{folder}: the noise bench gave {value!r} V rms")
    return value


def sigma_upper(values, confidence=OFFSET_CONFIDENCE):
    """Sample sigma and the upper end of its two-sided confidence interval, from the chi-square law."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or len(values) < 2 or not np.all(np.isfinite(values)):
        raise SizingError(f"a sigma needs two or more finite samples, got {values.tolist()!r}")
    sigma = float(np.std(values, ddof=1))
    freedom = len(values) - 1
    return sigma, sigma * math.sqrt(freedom / stats.chi2.ppf((1 - confidence) / 2, freedom))


def workers():
    return max(1, len(os.sched_getaffinity(0)))


def sampled_offset(point, item, folder, samples=None):
    """Offset of code 15 over mismatch samples at one corner: the sigma and the upper end of its interval, in V."""
    samples = samples or OFFSET_SAMPLES
    seeds = range(OFFSET_FIRST_SEED, OFFSET_FIRST_SEED + samples)
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        values = list(pool.map(lambda seed: devices.offset_sample(point, item, TOP_VCTL, seed, Path(folder) / f"seed_{seed}"),
                               seeds))
    sigma, upper = sigma_upper(values)
    return {"offset_top_mv": sigma * 1e3, "offset_top_upper_mv": upper * 1e3, "offset_samples": samples,
            "offset_seeds": [seeds[0], seeds[-1]]}


def graded_string(grade, currents=None, aim=None):
    """The string graded at the highest current whose grading reaches the step aim, the lower currents tried in
    turn. Where none reaches it, the nearest grading comes back marked short, and the sizing takes its point as a
    miss of the round."""
    from busora import dac, dac_string

    currents = sorted(dac_string.CURRENTS_A if currents is None else currents, reverse=True)
    aim = dac.STEP_AIM_DB if aim is None else aim
    refused, nearest = [], None
    for current in currents:
        try:
            dac_point, info = grade(current)
        except dac_string.ShortGrading as short:
            dac_point, info = short.point, short.info
        except dac.DacError as error:
            refused.append(f"{current * 1e6:g} uA: {error}")
            continue
        if info["map_step_db"] >= aim:
            return dac_point, dict(info, refused=refused, short=False)
        refused.append(f"{current * 1e6:g} uA: {info['map_step_db']:.4f} dB under the {aim} dB step aim")
        if nearest is None or info["map_step_db"] > nearest[1]["map_step_db"]:
            nearest = (dac_point, info)
    if nearest is None:
        raise SizingError("the string DAC cannot be graded on this core: " + "; ".join(refused))
    return nearest[0], dict(nearest[1], refused=refused, short=True)


def dac_aim():
    from busora import dac

    return dac.STEP_AIM_DB


def least_span(maps):
    """The specification corner whose peaking map spans the fewest dB from vdd to vss on MD's gate."""
    spans = {item.name: float(maps[item.name](0.0) - maps[item.name](maps[item.name].vdd))
             for item in kit.corners() if item.name in maps}
    if not spans:
        raise SizingError("the peaking maps hold none of the specification's corners")
    return min(spans, key=spans.get)


def short_grading_correction(correction, dac, aim):
    """A grading under the step aim raises the top-code floor at the corner of least span by the shortfall of every
    step together, since a wider span at the grading's tightest corner is what lets every step grow."""
    found = copy.deepcopy(correction)
    found["top"] -= SHORT_GRADING_STEPS * max(0.0, aim - dac["map_step_db"])
    return found


def grade_dac(point, folder, counter):
    """The string DAC graded on the core's peaking maps as the DAC study grades it, with its tap shares and its
    largest supply current over the study's conditions."""
    from busora import dac, dac_string, netlist

    folder = Path(folder)
    core_path = folder / "ctle_core.spice"
    core_path.parent.mkdir(parents=True, exist_ok=True)
    core_path.write_text(netlist.render_core(point))
    maps = dac.peaking_maps(core_path, folder / "maps", counter)
    dac_point, info = graded_string(lambda current: dac_string.size(
        maps, point, core_path, folder / "string", counter, currents=(current,)))
    dac_path = folder / f"{dac_string.CELL}.spice"
    dac_path.write_text(dac_string.netlist(dac_point))
    items = dac.conditions()
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        sweeps = list(pool.map(lambda item: dac.sweep(item, core_path, dac_path, dac_string.CELL,
                                                      folder / "current" / item.name, counter, with_ac=False), items))
    currents = {item.name: float(np.max(result["idac_a"])) for item, result in zip(items, sweeps)}
    return {"point": dac_point, "fractions": info["fractions"], "map_step_db": info["map_step_db"],
            "refused": info["refused"], "short": info["short"], "currents_a": currents,
            "current_max_a": max(currents.values()), "least_span_corner": least_span(maps)}


def verify(point, dac, target, folder, sample=True):
    """The ac bench on the schematic with its DAC and the core's operating point at code 15 at every condition, the
    noise bench at the corners, and, where asked, the offset of code 15 over mismatch samples at tt. Returns the
    figures and the number of ngspice runs."""
    folder = Path(folder)
    netlist_path = folder / "ctle.spice"
    folder.mkdir(parents=True, exist_ok=True)
    netlist_path.write_text(render(point, dac["point"]))
    items = conditions(target)

    def run(item):
        deck = decks.bench_deck("ac", netlist_path, f"busora ac check at {item.name}", item)
        run_folder = devices.run_deck(deck, folder / f"ac_{item.name}", "ac.sp", decks.FILES["ac"])
        responses = measure.read_ac(run_folder)
        peaking = [measure.gain_db_at(frequency, response, target.nyquist_hz)
                   - measure.gain_db_at(frequency, response, measure.LOW_HZ) for frequency, response in responses]
        bias = devices.bias(point, item, TOP_VCTL, folder / f"op_{item.name}")
        found = {"codes_peaking_db": peaking, "tail_margin_v": bias.tail_margin_v,
                 "current_a": 2 * bias.current_a + item.params["ibias"] + dac["currents_a"][item.name]}
        if item.name not in PROXY:
            found["noise_uvrms"] = simulated_noise_vrms(netlist_path, item, folder / f"noise_{item.name}") * 1e6
        return found

    with ThreadPoolExecutor(max_workers=workers()) as pool:
        found = list(pool.map(run, items))
    simulated = {item.name: figures for item, figures in zip(items, found)}
    runs = 2 * len(items) + sum(1 for item in items if item.name not in PROXY)
    if sample:
        runs += sample_offset(simulated, point, target, folder)
    return simulated, runs


def sample_offset(simulated, point, target, folder):
    """Adds the offset of code 15 over the mismatch samples at tt to the check's figures; returns the runs."""
    tt = next(item for item in corners(target) if item.name == "tt")
    simulated["tt"].update(sampled_offset(point, tt, Path(folder) / "offset"))
    return simulated["tt"]["offset_samples"]


def judged(point, predictions, simulated, dac, target):
    """Every budget that ngspice's figures, the DAC's grading or the drawing miss, as readable lines, and the area
    drawn at the measured currents."""
    checked = constraints(merge_simulated(predictions, simulated), target)
    misses = [entry.message for entry in checked if entry.slack < 0]
    # the wiring is rated at the corners' currents, which the crossings' match to a few microamps
    drawn = {"predictions": predictions,
             "verification": {name: figures for name, figures in simulated.items() if name not in PROXY}}
    area = None
    try:
        area = layout.area_um2(point, layout.branch_currents(drawn), dac)
    except ValueError as error:
        misses.append(f"the layout cannot draw it at the measured current: {error}")
    if dac["short"]:
        misses.append(f"the string DAC's grading reaches {dac['map_step_db']:.3f} dB on the maps, under the "
                      f"{dac_aim()} dB step aim")
    return misses, area


def render(point, dac_point):
    from busora import netlist

    return netlist.render(point, dac_point)


def size(target, work, start=None):
    work = Path(work)
    check_range(target)
    progress("measuring the device tables")
    device_tables, runs = tables.build(work / "tables")
    start = start or GRID_POINT
    start_x = encode(start, target)
    counter = {}
    progress("grading the string DAC on the start point")
    dac = grade_dac(start, work / "dac_start", counter)
    corrections, evaluations, sampled, history = {}, 0, 0, []
    for round_index in range(ROUNDS):
        label = f"round {round_index + 1}: "
        problem = Problem(target, device_tables, dac, corrections)
        x = refine(problem, minimise(problem, start_x, label))
        if round_index:
            # a small miss is often mended next to the last point, where the model's corrections were measured,
            # while the new minimum may lie far off where they were not
            nearby = refine(problem, start_x)
            if problem.cost(nearby) < problem.cost(x):
                progress(f"{label}the point next to the last one is smaller, {problem.cost(nearby):.0f} um2")
                x = nearby
        evaluations += problem.evaluations
        point, predictions, area, found = problem.evaluate(x)
        missed = [entry for entry in found if entry.slack < 0]
        if missed or area is None:
            worst = binding(found, 1)[0]
            raise SizingError(f"no point within the size bounds holds every budget; the binding one is "
                              f"{worst.name} ({worst.message})")
        progress(f"{label}{area:.0f} um2 after {problem.evaluations} evaluations, grading its DAC")
        folder = work / f"round_{round_index}"
        dac = grade_dac(point, folder / "dac", counter)
        # the model again at the new DAC's taps, so that ngspice's offsets compare like with like
        predictions = predict(point, table_biases(point, device_tables, dac["fractions"], target), target)
        progress(f"{label}checking it in ngspice with its DAC")
        simulated, count = verify(point, dac, target, folder, sample=False)
        runs += count
        misses, area = judged(point, predictions, simulated, dac, target)
        if not misses:
            # the mismatch samples cost ten times the rest of the check, so only a point that holds every other
            # budget is sampled
            runs += sample_offset(simulated, point, target, folder)
            misses, area = judged(point, predictions, simulated, dac, target)
        if "offset_samples" in simulated["tt"]:
            sampled += simulated["tt"]["offset_samples"]
        history.append({"round": round_index + 1, "area_um2": area, "misses": misses,
                        "dac_map_step_db": dac["map_step_db"],
                        "noise_uvrms": {name: figures["noise_uvrms"] for name, figures in simulated.items()
                                        if "noise_uvrms" in figures},
                        "offset_top_mv": simulated["tt"].get("offset_top_mv"),
                        "offset_top_upper_mv": simulated["tt"].get("offset_top_upper_mv")})
        progress(f"{label}" + ("; ".join(misses) if misses else "ngspice holds every budget"))
        if not misses:
            break
        # correct the model by what ngspice showed, keeping the most cautious offset of every round
        held = held_entries(predictions)
        for name, figures in simulated.items():
            corrections[name] = overshoot(cautious(corrections.get(name, NO_CORRECTION),
                                                   offsets(figures, held[name])), figures, target, name)
        if dac["short"]:
            name = dac["least_span_corner"]
            corrections[name] = short_grading_correction(corrections[name], dac, dac_aim())
        start_x = x
    else:
        raise SizingError(f"the point still misses after {ROUNDS} rounds: {'; '.join(history[-1]['misses'])}")
    return {
        "devices": point,
        "dac": dac,
        "predictions": predictions,
        "verification": {name: dict(figures, bottom={"peaking_db": figures["codes_peaking_db"][0]},
                                    top={"peaking_db": figures["codes_peaking_db"][-1]})
                         for name, figures in simulated.items() if name not in PROXY},
        "crossings": {name: dict(figures, bottom={"peaking_db": figures["codes_peaking_db"][0]},
                                 top={"peaking_db": figures["codes_peaking_db"][-1]})
                      for name, figures in simulated.items() if name in PROXY},
        "rounds": round_index + 1,
        "model_corrections": corrections,
        "area_um2": area,
        "binding": [{"name": entry.name, "slack": float(entry.slack), "figure": entry.figure} for entry in binding(found)],
        "cost": {"ngspice_runs": runs, "mismatch_runs": sampled, "evaluations": evaluations,
                 "generations": GENERATIONS, "population": POPULATION, "seed": SEED,
                 "dac_ngspice_runs": counter.get("ngspice_runs", 0)},
        "history": history,
    }


NO_CORRECTION = {"top": 0.0, "bottom": 0.0, "steps": [0.0] * (CODES - 1), "tail_margin": 0.0, "current": 0.0,
                 "noise": 1.0, "offset_top": 1.0}


def offsets(simulated, modelled):
    """ngspice's figures less the model's (peaking at the top and bottom codes and on each step, tail margin, current),
    and ngspice's over the model's (noise, and code 15's offset at the upper end of its interval where it was sampled)."""
    found, expected = simulated["codes_peaking_db"], modelled["codes_peaking_db"]
    return {"top": found[-1] - expected[-1], "bottom": found[0] - expected[0],
            "steps": list(np.diff(found) - np.diff(expected)),
            "tail_margin": simulated["tail_margin_v"] - modelled["tail_margin_v"],
            "current": simulated["current_a"] - modelled["current_a"],
            "noise": (simulated["noise_uvrms"] / modelled["noise_uvrms"]
                      if "noise_uvrms" in simulated and "noise_uvrms" in modelled else 1.0),
            "offset_top": (simulated["offset_top_upper_mv"] / modelled["top"]["offset_mv"]
                           if "offset_top_upper_mv" in simulated else 1.0)}


def cautious(old, new):
    """The offsets that hold both rounds: the lower for the floors, the higher for the ceilings."""
    return {"top": min(old["top"], new["top"]), "bottom": max(old["bottom"], new["bottom"]),
            "steps": [min(first, second) for first, second in zip(old["steps"], new["steps"])],
            "tail_margin": min(old["tail_margin"], new["tail_margin"]),
            "current": max(old["current"], new["current"]),
            "noise": max(old["noise"], new["noise"]), "offset_top": max(old["offset_top"], new["offset_top"])}


def overshoot(correction, simulated, target, name):
    """The correction moved on by what ngspice missed each budget by.

    The optimiser puts the corrected model exactly on a budget, where the model's own error at the new point
    may differ from every earlier one by a little, so a missed budget is held by its shortfall beyond the offset.
    """
    found = copy.deepcopy(correction)
    top_floor = target.peaking_top_min_db + BUDGET["top_margin_tt_db" if name == "tt" else "top_margin_db"]
    bottom_ceiling = target.peaking_bottom_max_db - BUDGET["bottom_margin_db"]
    peaking = simulated["codes_peaking_db"]
    found["top"] -= max(0.0, top_floor - peaking[-1])
    found["bottom"] += max(0.0, peaking[0] - bottom_ceiling)
    found["steps"] = [value - max(0.0, STEP_BUDGET_DB - step) for value, step in zip(found["steps"], np.diff(peaking))]
    found["tail_margin"] -= max(0.0, BUDGET["tail_margin_v"] - simulated["tail_margin_v"])
    found["current"] += max(0.0, simulated["current_a"] - target.current_budget_a)
    if "noise_uvrms" in simulated:
        found["noise"] *= max(1.0, simulated["noise_uvrms"] / (BUDGET["noise_v"] * 1e6))
    if "offset_top_upper_mv" in simulated:
        found["offset_top"] *= max(1.0, simulated["offset_top_upper_mv"] / (BUDGET["offset_v"] * 1e3))
    return found


def merge_simulated(predictions, simulated):
    merged = copy.deepcopy(held_entries(predictions))
    for name, figures in simulated.items():
        values = figures["codes_peaking_db"]
        merged[name]["bottom"]["peaking_db"] = values[0]
        merged[name]["top"]["peaking_db"] = values[-1]
        merged[name]["codes_peaking_db"] = list(values)
        merged[name]["tail_margin_v"] = figures["tail_margin_v"]
        merged[name]["current_a"] = figures["current_a"]
        if "noise_uvrms" in figures:
            merged[name]["noise_uvrms"] = figures["noise_uvrms"]
        if "offset_top_upper_mv" in figures:
            merged[name]["top"]["offset_mv"] = figures["offset_top_upper_mv"]
    return merged


def check_range(target):
    """Refuses a target outside the range the sizing was built for."""
    for key, low, high, unit, scale in RANGE:
        value = getattr(target, key)
        if not low <= value <= high:
            raise SizingError(f"{key} = {value * scale:g} {unit} lies outside the sized range "
                              f"{low * scale:g} to {high * scale:g} {unit}")


RANGE = (
    ("nyquist_hz", 0.5e9, 1.5e9, "GHz", 1e-9),
    ("peaking_top_min_db", 3.0, 9.0, "dB", 1.0),
    ("peaking_bottom_max_db", 0.5, 3.0, "dB", 1.0),
    ("current_budget_a", 1.5e-3, 4e-3, "mA", 1e3),
    ("load_f", 10e-15, 60e-15, "fF", 1e15),
    ("ibias_a", 10e-6, 40e-6, "uA", 1e6),
)


def write(result, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
