import copy
import json
import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from busora import devices, kit, measure, model

BUDGET = {
    "top_margin_db": 0.5,
    "top_margin_tt_db": 1.0,
    "bottom_margin_db": 0.5,
    "tail_margin_v": 0.15,
    "offset_v": 3.5e-3,
    "output_pole_hz": 3.5e9,
    "md_off_ratio": 10.0,
    "wiring_f": 5e-15,
    "tail_current_a": 1e-3,
}
MIM_SPACING_UM = 1.3
LOAD_WIDTHS = (1.41, 2.85, 5.73)
LOAD_UNIT_OHM = 1200.0
RES_HIGH_PO_SHEET = 325.0
HEAD_OHM_UM = 345.8312
TAIL_UNIT_WIDTHS = (120, 160, 200, 240, 280, 320)
RDEG_LENGTHS = np.round(np.arange(0.5, 4.01, 0.1), 2)
CDEG_SIDES = np.round(np.arange(5.0, 30.01, 0.5), 2)
TOP_VCTL = 0.0
ROUNDS = 3

BASE_POINT = {
    "pair": {"w": 20, "l": 0.18, "nf": 4, "dummies": 2, "dummy_w": 5},
    "load": {"w": 5.73, "l": 19, "units_per_side": 2},
    "tail": {"w": 200, "l": 1, "nf": 10, "units_per_side": 2},
    "bias": {"w": 8, "l": 1, "nf": 1},
    "rdeg": {"w": 2.85, "l": 1.2},
    "cdeg": {"w": 16, "l": 16},
    "md": {"w": 12, "l": 0.15, "nf": 2},
}


class SizingError(RuntimeError):
    pass


def poly_parasitic_f(w_um, l_um, item):
    # the kit hangs half of the body's field capacitance on each end
    scale = kit.param(f"parameters_cap_{item.cap}.spice", "sw_fox_poly_cap")
    return 0.5 * w_um * (l_um + 2.08) * 1.06e-4 * 1e-12 * scale


def half_circuit(point, bias, item):
    cdeg = 2 * kit.mim_capacitance(point["cdeg"]["w"], point["cdeg"]["l"], item)
    load = point["load"]
    output_cap = (item.params["cload"] + bias.pair_drain_cap + BUDGET["wiring_f"]
                  + load["units_per_side"] * poly_parasitic_f(load["w"], load["l"], item))
    source_cap = (bias.tail_drain_cap + bias.pair_source_cap + bias.md_junction_cap
                  + poly_parasitic_f(point["rdeg"]["w"], point["rdeg"]["l"], item))
    return model.HalfCircuit(gm=bias.gm, gmb=bias.gmb, gds=bias.gds, rl=bias.rl,
                             rdeg=model.parallel(bias.rdeg, bias.md_ohm), cdeg=cdeg, cout=output_cap,
                             g_tail=bias.tail_gds, c_source=source_cap)


def resistor_ohm(w_um, l_um, rsh, head_ohm_um=HEAD_OHM_UM):
    # the kit's body is 0.247 um longer than drawn, and its head width is 0.156 um wider
    return rsh * (l_um + 0.247) / w_um + head_ohm_um / (w_um + 0.1558)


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
    jobs = []
    for item in kit.corners():
        for vctl in (item.vdd, TOP_VCTL):
            jobs.append((item, vctl, Path(work) / f"op_{item.name}_{'bottom' if vctl else 'top'}"))
    # one thread per ngspice run, as many runs as jobs
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        results = list(pool.map(lambda job: devices.bias(point, *job), jobs))
    found = {}
    for (item, vctl, _), result in zip(jobs, results):
        found[(item.name, "bottom" if vctl else "top")] = result
    return found


def rdeg_ohm(point, l_um, biases, item):
    """RD at a new length, scaled from the probe at the point's own length."""
    w = point["rdeg"]["w"]
    old = biases[(item.name, "top")].rdeg / 2
    head = HEAD_OHM_UM / (w + 0.1558)
    # take the body's sheet resistance from the probed half, then stretch the body
    rsh = (old - head) * w / (point["rdeg"]["l"] + 0.247)
    return 2 * resistor_ohm(w, l_um, rsh)


def predict(point, biases):
    table = {}
    for item in kit.corners():
        entry = {}
        for code_name, code in (("bottom", 0), ("top", 15)):
            bias = biases[(item.name, code_name)]
            half = half_circuit(point, bias, item)
            entry[code_name] = {
                "code": code,
                "peaking_db": half.peaking_db(),
                "dc_gain_db": 20 * math.log10(half.dc_gain),
                "zero_hz": half.zero_hz,
                "pole_hz": half.pole_hz,
                "output_pole_hz": half.output_pole_hz,
                "md_ohm": bias.md_ohm,
                "rdeg_ohm": bias.rdeg,
                "offset_mv": offset(point, bias, item).total_v * 1e3,
            }
        top_bias = biases[(item.name, "top")]
        entry["tail_margin_v"] = top_bias.tail_margin_v
        entry["source_v"] = top_bias.source_v
        entry["output_v"] = top_bias.output_v
        entry["pair_vgd_v"] = top_bias.pair_vgd
        entry["pair_vth_v"] = top_bias.pair_vth
        entry["current_a"] = 2 * top_bias.current_a + item.params["ibias"]
        table[item.name] = entry
    return table


def violations(point, predictions, target, top_offset_db=None):
    """Every budget the point misses, as readable lines; top_offset_db corrects the model per corner."""
    top_offset_db = top_offset_db or {}
    found = []
    for name, entry in predictions.items():
        top_floor = target.peaking_top_min_db + BUDGET["top_margin_db"]
        if name == "tt":
            top_floor = target.peaking_top_min_db + BUDGET["top_margin_tt_db"]
        top = entry["top"]["peaking_db"] + top_offset_db.get(name, 0.0)
        if top < top_floor:
            found.append(f"{name}: top-code peaking {top:.2f} dB under {top_floor:.2f} dB")
        bottom_ceiling = target.peaking_bottom_max_db - BUDGET["bottom_margin_db"]
        if entry["bottom"]["peaking_db"] > bottom_ceiling:
            found.append(f"{name}: bottom-code peaking {entry['bottom']['peaking_db']:.2f} dB over {bottom_ceiling:.2f} dB")
        if entry["tail_margin_v"] < BUDGET["tail_margin_v"]:
            found.append(f"{name}: tail Vds only {entry['tail_margin_v'] * 1e3:.0f} mV above Vdsat, under {BUDGET['tail_margin_v'] * 1e3:.0f} mV")
        if entry["top"]["md_ohm"] < BUDGET["md_off_ratio"] * entry["top"]["rdeg_ohm"]:
            found.append(f"{name}: MD at the code-15 level is {entry['top']['md_ohm']:.3g} ohm, under {BUDGET['md_off_ratio']:g} RD")
        if name == "ss_hot" and entry["top"]["output_pole_hz"] < BUDGET["output_pole_hz"]:
            found.append(f"{name}: output pole {entry['top']['output_pole_hz'] / 1e9:.2f} GHz under {BUDGET['output_pole_hz'] / 1e9:.1f} GHz")
        if entry["current_a"] > target.current_budget_a:
            found.append(f"{name}: supply current {entry['current_a'] * 1e3:.2f} mA over {target.current_budget_a * 1e3:.1f} mA")
    for code_name in ("bottom", "top"):
        value = predictions["tt"][code_name]["offset_mv"]
        if value > BUDGET["offset_v"] * 1e3:
            found.append(f"tt: offset sigma at the {code_name} code {value:.2f} mV over {BUDGET['offset_v'] * 1e3:.1f} mV")
    return found


def with_degeneration(point, rdeg_l, cdeg_side):
    changed = copy.deepcopy(point)
    changed["rdeg"]["l"] = float(rdeg_l)
    changed["cdeg"]["w"] = changed["cdeg"]["l"] = float(cdeg_side)
    return changed


def degeneration_area_um2(point):
    side = point["cdeg"]["w"] + MIM_SPACING_UM
    return 2 * side * side + 2 * point["rdeg"]["w"] * (point["rdeg"]["l"] + 2.08)


def choose_degeneration(point, biases, target, top_offset_db=None):
    """Smallest RD-CD network whose modelled figures hold every budget."""
    best = None
    for rdeg_l in RDEG_LENGTHS:
        scaled = {}
        for key, bias in biases.items():
            item = kit.corner(key[0])
            scaled[key] = _replace(bias, rdeg=rdeg_ohm(point, rdeg_l, biases, item))
        for side in CDEG_SIDES:
            candidate = with_degeneration(point, rdeg_l, side)
            if best is not None and degeneration_area_um2(candidate) >= best[0]:
                break
            predictions = predict(candidate, scaled)
            if not violations(candidate, predictions, target, top_offset_db):
                best = (degeneration_area_um2(candidate), candidate)
                break
    if best is None:
        raise SizingError("no RD and CD in the search range hold every budget")
    return best[1]


def _replace(bias, **changes):
    values = dict(bias.__dict__)
    values.update(changes)
    return devices.Bias(**values)


def choose_tail(point, target, work):
    for width in TAIL_UNIT_WIDTHS:
        candidate = copy.deepcopy(point)
        candidate["tail"]["w"] = width
        candidate["tail"]["nf"] = max(1, round(width / 20))
        side_width = width * candidate["tail"]["units_per_side"]
        ratio = target.ibias_a / BUDGET["tail_current_a"]
        candidate["bias"]["w"] = round(side_width * ratio * candidate["bias"]["l"] / candidate["tail"]["l"], 3)
        biases = operating_points(candidate, Path(work) / f"tail_{width}")
        margin = min(entry.tail_margin_v for entry in biases.values())
        if margin >= BUDGET["tail_margin_v"]:
            return candidate, biases
    raise SizingError(f"no tail width up to {TAIL_UNIT_WIDTHS[-1]} um holds {BUDGET['tail_margin_v']} V above Vdsat")


def load_length(width):
    body = LOAD_UNIT_OHM - HEAD_OHM_UM / (width + 0.1558)
    return round(body * width / RES_HIGH_PO_SHEET - 0.247, 2)


def verify(point, work):
    """Top and bottom peaking from ngspice at every corner."""
    jobs = []
    for item in kit.corners():
        for code_name, vctl in (("bottom", item.vdd), ("top", TOP_VCTL)):
            jobs.append((item, code_name, vctl))

    def run(job):
        item, code_name, vctl = job
        frequency, response = devices.response(point, item, vctl, Path(work) / f"ac_{item.name}_{code_name}")
        return measure.gain_db_at(frequency, response, 1e9) - measure.gain_db_at(frequency, response, 1e6)

    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        values = list(pool.map(run, jobs))
    table = {}
    for (item, code_name, _), value in zip(jobs, values):
        table.setdefault(item.name, {})[code_name] = {"peaking_db": value}
    return table


def merge_simulated(predictions, simulated):
    merged = copy.deepcopy(predictions)
    for name, codes in simulated.items():
        for code_name, figures in codes.items():
            merged[name][code_name]["peaking_db"] = figures["peaking_db"]
    return merged


def size(target, work, point=None):
    work = Path(work)
    point, biases = choose_tail(copy.deepcopy(point or BASE_POINT), target, work)
    # narrowest load first: it costs least area and output capacitance, but matches worst
    for width in LOAD_WIDTHS:
        candidate = copy.deepcopy(point)
        candidate["load"].update(w=width, l=load_length(width))
        candidate_biases = operating_points(candidate, work / f"load_{width}")
        try:
            choose_degeneration(candidate, candidate_biases, target)
        except SizingError:
            continue
        point, biases = candidate, candidate_biases
        break
    else:
        raise SizingError(f"no load width of {LOAD_WIDTHS} holds every budget")
    top_offset_db = {}
    for round_index in range(ROUNDS):
        point = choose_degeneration(point, biases, target, top_offset_db)
        biases = operating_points(point, work / f"round_{round_index}")
        predictions = predict(point, biases)
        simulated = verify(point, work / f"round_{round_index}")
        misses = violations(point, merge_simulated(predictions, simulated), target)
        if not misses:
            break
        # correct the model's top-code peaking by what ngspice showed at this point and choose again
        for name in predictions:
            top_offset_db[name] = simulated[name]["top"]["peaking_db"] - predictions[name]["top"]["peaking_db"]
    else:
        raise SizingError(f"the point still misses after {ROUNDS} rounds: {'; '.join(misses)}")
    return {
        "devices": point,
        "predictions": predictions,
        "verification": simulated,
        "rounds": round_index + 1,
        "model_corrections_db": top_offset_db,
    }


def write(result, path):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
