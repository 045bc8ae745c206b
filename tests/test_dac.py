import json
import math
import re

import numpy as np
import pytest

from busora import ROOT, dac, dac_string, decks, devices, kit, measure, size, study

STRING_POINT = json.loads((ROOT / "tests" / "cases" / "dac_string_point.json").read_text())
KIT_DEVICES = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po")


def subcircuit_lines(text, cell):
    body = text.split(f".subckt {cell} ", 1)[1].split(f".ends {cell}", 1)[0]
    return [line for line in body.splitlines()[1:] if line.strip() and not line.startswith("*")]


# settling

def test_settling_matches_an_exponential_worked_by_hand():
    tau, step, tolerance, edge = 2e-9, 0.5, 0.01, 10e-9
    time = np.linspace(0, 200e-9, 200001)
    value = np.where(time < edge, 1.3, 0.8 + step * np.exp(-np.clip(time - edge, 0, None) / tau))
    expected = tau * math.log(step / tolerance)
    assert dac.settling_time(time, value, edge, 0.8, tolerance) == pytest.approx(expected, rel=1e-3)


def test_a_waveform_still_outside_at_its_end_never_settles():
    time = np.linspace(0, 1e-6, 101)
    value = np.linspace(1.0, 0.0, 101)
    assert dac.settling_time(time, value, 0.0, -0.5, 0.001) == math.inf


def test_a_garbled_waveform_fails():
    with pytest.raises(dac.DacError, match="does not rise in time"):
        dac.settling_time([0, 2e-9, 1e-9], [1, 1, 1], 0.0, 1.0, 0.01)


# budgets

def passing_figures():
    return {"step_min_db": 0.2, "step_min_at": "tt, code 3 to 4", "bottom_max_db": 0.6, "bottom_max_at": "ss_hot",
            "top_min_db": 7.0, "top_min_at": "slow_low_passives", "alone_share_min": 0.8,
            "current_max_a": 20e-6,
            "settle_s": {"ss_hot": {"0_to_15": 5e-9, "15_to_0": 5e-9, "7_to_8": 5e-9, "8_to_7": 5e-9},
                         "tt": {"7_to_8": 5e-9, "8_to_7": 5e-9}}}


@pytest.mark.parametrize("name, inside, outside", [
    ("step_min_db", 0.1001, 0.0999),
    ("bottom_max_db", 1.499, 1.501),
    ("top_min_db", 6.501, 6.499),
    ("alone_share_min", 0.501, 0.499),
    ("current_max_a", 0.0999e-3, 0.1001e-3),
])
def test_each_budget_is_missed_just_past_its_limit(name, inside, outside):
    figures = passing_figures()
    figures[name] = inside
    assert dac.budget_misses(figures) == []
    figures[name] = outside
    assert len(dac.budget_misses(figures)) == 1


@pytest.mark.parametrize("condition, edge", [("ss_hot", "0_to_15"), ("ss_hot", "15_to_0"), ("tt", "8_to_7")])
def test_settling_just_past_a_microsecond_is_missed_either_way(condition, edge):
    figures = passing_figures()
    figures["settle_s"][condition][edge] = 0.999e-6
    assert dac.budget_misses(figures) == []
    figures["settle_s"][condition][edge] = 1.001e-6
    assert f"at {condition} takes" in dac.budget_misses(figures)[0]


def test_an_output_that_never_settles_is_missed():
    figures = passing_figures()
    figures["settle_s"]["tt"]["7_to_8"] = math.inf
    assert dac.budget_misses(figures) == ["the output never settles after code 7 to 8 at tt"]


def version(area, misses=()):
    return {"sized": True, "area_um2": area, "misses": list(misses)}


@pytest.mark.parametrize("areas", [(600.0, 900.0), (900.0, 600.0)])
def test_the_smallest_passing_version_is_chosen_in_either_order(areas):
    found = {"string": version(areas[0]), "current": version(areas[1])}
    assert study.choose(found) == ("string" if areas[0] < areas[1] else "current")


def test_a_smaller_version_that_misses_a_budget_is_not_chosen():
    found = {"string": version(900.0), "r2r": version(300.0, ["in-circuit step"]),
             "current": {"sized": False, "misses": ["not sized"]}}
    assert study.choose(found) == "string"
    found["string"]["misses"] = ["settling"]
    assert study.choose(found) is None


# maps and sweeps

@pytest.mark.parametrize("levels, peaking", [
    ([0.0, 0.2, 0.1], [3.0, 2.0, 1.0]),
    ([0.0, 0.1, 0.2], [3.0, float("nan"), 1.0]),
    ([0.0], [3.0]),
])
def test_a_garbled_peaking_map_fails(levels, peaking):
    with pytest.raises(dac.DacError):
        dac.PeakingMap("tt", 1.8, levels, peaking)


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("code vout idac lo hi\n0 1.8 1e-5 -6 1\n", "one row for each code"),
    ("code vout idac lo hi\n" + "".join(f"{code} 1.0 1e-5 -6 x\n" for code in range(16)), "not a number"),
])
def test_a_missing_or_garbled_in_circuit_sweep_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "sweep.txt").write_text(text)
    with pytest.raises((dac.DacError, measure.MeasureError), match=message):
        dac.read_sweep(tmp_path)


# the string

def test_the_string_holds_kit_devices_only_with_its_ports_in_order():
    text = dac_string.netlist(STRING_POINT)
    assert f".subckt dac_string {dac.ports('dac_string')}" in text
    assert "ibias" not in dac.ports("dac_string")
    for line in subcircuit_lines(text, "dac_string"):
        assert line.split()[0][0] == "x", line
        assert any(device in line for device in KIT_DEVICES), line
        assert " m=" not in line


def switch_is_on(gate, levels, on_high):
    return levels[gate] == on_high


def test_the_tree_connects_exactly_the_code_s_leaf_to_the_output_at_every_code():
    gates = dac_string.tree()
    leaves = ["vdd"] + [f"tap{index}" for index in range(1, dac_string.TAPS + 1)] + ["vss"]
    for code in range(dac.CODES):
        levels = {}
        for bit in range(4):
            levels[f"code{bit}"] = bool(code >> bit & 1)
            levels[f"code{bit}_b"] = not levels[f"code{bit}"]
        edges = [(gate["input"], gate["output"]) for gate in gates
                 if levels[gate["nfet_gate"]] and not levels[gate["pfet_gate"]]]
        reached = {leaf for leaf in leaves if reaches(leaf, "vout", edges)}
        assert reached == {leaves[code]}, code
        # every conducting gate has its nfet on and its pfet on together
        for gate in gates:
            assert levels[gate["nfet_gate"]] != levels[gate["pfet_gate"]]


def reaches(start, end, edges):
    node = start
    for _ in range(5):
        following = [output for source, output in edges if source == node]
        if not following:
            return node == end
        node = following[0]
    return node == end


def test_long_segments_are_split_into_pieces_of_one_length():
    assert dac.pieces_of(20.0) == [6.67, 6.67, 6.67]
    assert dac.pieces_of(8.0) == [8.0]
    names = [piece["name"] for piece in dac_string.pieces([20.0] + [1.0] * dac_string.TAPS, dac_string.widths())]
    assert len(names) == len(set(names)) == 3 + dac_string.TAPS


def test_the_string_s_area_grows_with_a_segment():
    longer = json.loads(json.dumps(STRING_POINT))
    longer["segments_l"][0] += 20.0
    assert dac_string.area_um2(longer) > dac_string.area_um2(STRING_POINT)


class LinearMap:
    def __init__(self, vdd, low, high):
        self.vdd, self.low, self.high = vdd, low, high

    def __call__(self, level):
        # 8 dB below low, 0 dB above high, falling straight between
        return np.clip(8.0 * (self.high - np.asarray(level, dtype=float)) / (self.high - self.low), 0.0, 8.0)


def test_the_grading_holds_its_step_at_every_condition_in_either_order():
    maps = {"tt": LinearMap(1.8, 1.0, 1.4), "ss_hot": LinearMap(1.62, 0.9, 1.5), "ff_cold": LinearMap(1.98, 1.05, 1.35)}
    models = {"tt": (0.7, 1e-5), "ss_hot": (0.75, 0.9e-5), "ff_cold": (0.65, 1.1e-5)}
    grid = np.linspace(0, 1.2e5, 20001)
    for order in (list(maps), list(maps)[::-1]):
        ordered = {name: maps[name] for name in order}
        reached, taps = dac_string.best_grade(ordered, models, 1000.0, grid)
        assert reached > 0.1
        for name, curve in maps.items():
            offset, slope = models[name]
            levels = [curve.vdd] + [offset + slope * x for x in taps[::-1]] + [0.0]
            assert np.min(np.diff(curve(np.array(levels)))) >= reached - 1e-9
        assert dac_string.grade(ordered, models, reached * 1.05, 1000.0, grid) is None


def hand_resistance(length_um, width_um):
    # the kit's res_high_po at tt and 27 C: heads of 345.8312 ohm um over (weff + 0.1558), body 325 ohm/sq
    weff = width_um - 0.001 - 0.0672 * max(0.69 - width_um, 0)
    body = 325.0 * (length_um + 0.247) / weff * (1 + 0.514e-3 * (27 - 30) + 0.122e-5 * 9)
    return 345.8312 / (weff + 0.1558) + body


def test_the_measured_step_matches_a_hand_calculation_of_the_taps(tmp_path):
    item = kit.corner("tt")
    cell = tmp_path / "dac_string.spice"
    cell.write_text(dac_string.netlist(STRING_POINT))
    body = (ROOT / "benches" / "dac_string.sp").read_text().split("\n", 1)[1]
    deck = f"* dac_string bench against a hand calculation\n{decks.corner_header(item)}.include {cell}\n{body}"
    folder = devices.run_deck(deck, tmp_path / "run", "dac_string.sp", ["dac_sweep.txt"])
    simulated = measure.read_dac(folder)
    segments = [sum(hand_resistance(piece, width) for piece in dac.pieces_of(length))
                for length, width in zip(STRING_POINT["segments_l"], STRING_POINT["segments_w"])]
    whole = sum(segments)
    under = [whole - sum(segments[:index + 1]) for index in range(dac_string.TAPS)]
    # the bottom diode's level, from the simulated lowest tap
    bottom = (simulated[14] - item.vdd * under[-1] / whole) / (1 - under[-1] / whole)
    taps = [bottom + (item.vdd - bottom) * value / whole for value in under]
    hand = np.array([item.vdd, *taps, 0.0])
    assert np.max(np.abs(hand[1:14] - simulated[1:14])) < 2e-3
    assert measure.step_min_lsb(simulated) == pytest.approx(measure.step_min_lsb(hand), rel=0.03)


def condition(step, code, bottom, top, current):
    return {"step_min_db": step, "step_min_code": code, "bottom_db": bottom, "top_db": top, "idac_max_a": current}


@pytest.mark.parametrize("names", [("tt", "slow_cold"), ("slow_cold", "tt")])
def test_the_worst_condition_is_found_in_either_order(names):
    first, second = names
    found = dac.worst_in_circuit({first: condition(0.30, 4, 0.4, 8.0, 15e-6),
                                  second: condition(0.12, 13, 0.9, 6.7, 22e-6)})
    assert found["step_min_db"] == 0.12 and found["step_min_at"] == f"{second}, code 13 to 14"
    assert found["bottom_max_db"] == 0.9 and found["bottom_max_at"] == second
    assert found["top_min_db"] == 6.7 and found["top_min_at"] == second
    assert found["current_max_a"] == 22e-6


@pytest.mark.parametrize("ohm", [1500.0, 8600.0, 17000.0, 17400.0, 17800.0, 26000.0, 60000.0])
def test_a_segment_length_is_split_as_its_resistance_was_counted(ohm):
    resistance = dac.Resistance(0.35, 960.0, 995.0)
    length = resistance.length(ohm)
    # pieces_of must split the length into the piece count whose heads the resistance counted
    assert resistance.segment(length) == pytest.approx(resistance.c0 * len(dac.pieces_of(length))
                                                       + resistance.slope * sum(dac.pieces_of(length)))
    assert abs(resistance.segment(length) - ohm) <= resistance.c0 / 2 + resistance.slope * dac.GRID_UM


@pytest.mark.parametrize("phase", [0.3, 1.3])
def test_an_output_that_swings_about_its_level_has_not_settled(phase):
    time = np.linspace(0, 2.01e-6, 20101)
    # a slow swing, as an unstable reference loop gives; at phase 0.3 it passes the level near the window's end
    value = 1.2 + 0.05 * np.sin(2 * np.pi * time / 1.6e-6 + phase)
    assert dac.settled_after(time, value, 1.16, 0.01) > dac.BUDGET["settle_s"]


def test_an_output_that_ends_away_from_its_level_has_not_settled():
    time = np.linspace(0, 2.01e-6, 20101)
    assert dac.settled_after(time, np.full_like(time, 1.2), 1.16, 0.01) == math.inf
    steady = np.where(time < dac.SETTLE_EDGE_S, 1.18, 1.16)
    assert dac.settled_after(time, steady, 1.16, 0.01) < 1e-9


def test_the_study_takes_the_sizing_s_worker_count():
    import importlib

    calls = 0
    for path in sorted((ROOT / "busora").glob("dac*.py")):
        text = path.read_text()
        assert not re.search(r"^def workers\(", text, re.MULTILINE), path.name
        module = importlib.import_module(f"busora.{path.stem}")
        # the name is resolved as the module resolves it at run time, where a function may shadow a module
        for owner in re.findall(r"(?<![\w.])(?:(\w+)\.)?workers\(\)", text):
            found = getattr(getattr(module, owner), "workers", None) if owner else getattr(module, "workers", None)
            assert found is size.workers, (path.name, owner)
            calls += 1
    assert calls > 0
