import re
from pathlib import Path

import numpy as np
import pytest

from busora import dac, dac_current, devices

BIAS = {"w": 6.96, "l": 1.5, "current_a": 20e-6}
KIT = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po"}


def point(counts=(2, 5, 9, 18), offset=12, diode_count=16, load=(8.0, 1.5)):
    return dac_current.make_point(counts, offset, load, [6.0, 5.5], BIAS, diode_count)


def body(text):
    lines = [line.strip() for line in text.splitlines()]
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt"))
    end = next(index for index, line in enumerate(lines) if line.lower().startswith(".ends"))
    return lines[start], [line for line in lines[start + 1:end] if line and not line.startswith("*")]


def transistors(text):
    found = []
    for line in body(text)[1]:
        fields = line.split()
        model = next((field for field in fields if field.startswith("sky130_fd_pr__")), "")
        if model.endswith("fet_01v8"):
            drain, gate, source = fields[1:4]
            found.append({"name": fields[0], "kind": "p" if "pfet" in model else "n", "drain": drain, "gate": gate,
                          "source": source, "line": line})
    return found


def test_only_kit_devices():
    text = dac_current.netlist(point())
    _, lines = body(text)
    for line in lines:
        assert line[0].lower() not in "viegbrc" and line[0].lower() == "x", line
        assert " m=" not in line.lower(), line
        model = next(field for field in line.split() if field.startswith("sky130_fd_pr__"))
        assert model in KIT, line


def test_port_order():
    header, _ = body(dac_current.netlist(point()))
    assert header.split()[1:] == ["dac_current", *dac.PORTS.split()]


def test_bodies():
    for device in transistors(dac_current.netlist(point())):
        fields = device["line"].split()
        expected = "vdd" if device["kind"] == "p" else "vss"
        assert fields[4] == expected, device["line"]


@pytest.mark.parametrize("counts, offset", [((1, 2, 4, 8), 0), ((2, 5, 9, 18), 12), ((1, 3, 5, 10), 7)])
def test_units_repeat_the_diode_size_and_match_the_weights(counts, offset):
    text = dac_current.netlist(point(counts, offset))
    devices = transistors(text)
    units = [device for device in devices if re.fullmatch(r"xu\w+_\d+", device["name"])]
    diodes = [device for device in devices if re.fullmatch(r"xdiode\d+", device["name"])]
    sizes = {tuple(field for field in device["line"].split() if field[:2] in ("w=", "l=", "nf"))
             for device in units + diodes}
    assert len(sizes) == 1
    assert len(diodes) == 16 and all(device["drain"] == device["gate"] == "pbias" for device in diodes)
    assert all(device["kind"] == "p" and device["gate"] == "pbias" and device["source"] == "vdd" for device in units)
    for bit, count in enumerate(counts):
        assert sum(1 for device in units if device["drain"] == f"d{bit}") == count
    assert sum(1 for device in units if device["drain"] == "level") == offset


def test_reference_copies_the_bias_diode():
    reference = next(device for device in transistors(dac_current.netlist(point()))
                     if device["name"] == "xreference")
    fields = reference["line"].split()
    assert (reference["drain"], reference["gate"], reference["source"]) == ("pbias", "ibias", "vss")
    assert f"w={BIAS['w']}" in fields and f"l={BIAS['l']}" in fields
    assert not any(device["gate"] == "ibias" for device in transistors(dac_current.netlist(point()))
                   if device["name"] != "xreference")


def resolve(devices, code):
    """Switch-level logic values of every net driven by the decoder and the code inverters."""
    values = {"vdd": 1, "vss": 0, **{f"code{bit}": code >> bit & 1 for bit in range(4)}}
    logic = [device for device in devices if device["name"].startswith(("xinv", "xzero", "xfull", "xmiddle"))]
    for _ in range(20):
        changed = False
        for net in {device["drain"] for device in logic} | {device["source"] for device in logic}:
            if net in ("vdd", "vss"):
                continue
            high = reaches(logic, values, net, "vdd")
            low = reaches(logic, values, net, "vss")
            if high != low:
                value = 1 if high else 0
                if values.get(net) != value:
                    values[net] = value
                    changed = True
        if not changed:
            break
    return values


def reaches(devices, values, start, rail):
    seen, stack = {start}, [start]
    while stack:
        net = stack.pop()
        if net == rail:
            return True
        for device in devices:
            gate = values.get(device["gate"])
            if gate is None or gate != (1 if device["kind"] == "n" else 0):
                continue
            for here, there in ((device["drain"], device["source"]), (device["source"], device["drain"])):
                if here == net and there not in seen and there not in ("vdd", "vss") or here == net and there == rail:
                    seen.add(there)
                    stack.append(there)
    return False


def test_decoder_opens_exactly_one_output_path():
    devices = transistors(dac_current.netlist(point()))
    switches = {device["name"]: device for device in devices}
    for code in range(dac.CODES):
        values = resolve(devices, code)
        pullup = values[switches["xpullup"]["gate"]] == 0
        pulldown = values[switches["xpulldown"]["gate"]] == 1
        passing = values[switches["xpassn"]["gate"]] == 1
        assert passing == (values[switches["xpassp"]["gate"]] == 0)
        assert [pullup, passing, pulldown].count(True) == 1, code
        assert pullup == (code == 0) and pulldown == (code == dac.CODES - 1), code


def test_groups_switch_on_low_bits():
    devices = transistors(dac_current.netlist(point()))
    for bit in range(4):
        switch = next(device for device in devices if device["name"] == f"xsb{bit}")
        assert switch["kind"] == "p" and switch["gate"] == f"code{bit}"
        assert {switch["drain"], switch["source"]} == {"level", f"d{bit}"}
    assert [dac_current.units_on(point(), code) for code in (0, 15)] == [12 + 34, 12]
    assert dac_current.current_a(point()) == pytest.approx(20e-6 + 46 * 20e-6 / 16)


def test_unit_table_follows_the_low_bits():
    table = dac_current.unit_table((1, 2, 4, 8), 3)
    assert list(table) == [3 + 15 - code for code in range(dac.CODES)]
    graded = dac_current.unit_table((1, 3, 5, 10), np.array([0, 4]))
    assert graded.shape == (2, dac.CODES) and list(graded[1] - graded[0]) == [4] * dac.CODES


def test_weight_sets_keep_every_step_positive():
    sets = dac_current.weight_sets()
    assert (1, 2, 4, 8) in sets
    for counts in sets:
        assert np.all(np.diff(dac_current.unit_table(counts, 0)) < 0), counts


class Item:
    def __init__(self, name, vdd):
        self.name, self.vdd = name, vdd


CURRENTS = np.linspace(0.1e-6, 120e-6, 1200)


def unit_curve(vdd, knee=0.1, unit_a=1.25e-6):
    """A unit's current, flat until its drain comes within knee of vdd and then falling linearly to zero there."""
    volts = np.arange(0.5, vdd + 1e-9, 0.01)
    return volts, unit_a * np.clip((vdd - volts) / knee, 0.0, 1.0)


def synthetic_conditions(gain=None, knee=0.1):
    """Linear maps and a square-law load diode, with the resistance scaled at two corners."""
    gain = gain or {}
    found = {}
    for item in dac.conditions():
        curve = dac.PeakingMap(item.name, item.vdd, [0.0, 1.0, 1.45, item.vdd], [7.0, 7.0, 0.0, 0.0])
        diode = {load: 0.5 + np.sqrt(CURRENTS / (load[0] / load[1] * 40e-6)) for load in dac_current.LOADS_UM}
        scale = gain.get(item.name, 1.0)
        found[item.name] = dac_current.Condition(Item(item.name, item.vdd), curve, CURRENTS, diode,
                                                 *unit_curve(item.vdd, knee), 960.0 * scale, 1000.0 * scale)
    return found


def linear_condition(name="tt", vdd=1.8, knee=0.1, slope_db=20.0):
    """One condition with a linear load (0.5 V plus 5 kohm), flat resistance pieces and a map of slope_db per volt."""
    curve = dac.PeakingMap(name, vdd, [0.0, vdd], [slope_db * vdd, 0.0])
    load = dac_current.LOADS_UM[0]
    diode = {entry: 0.5 + 5e3 * CURRENTS for entry in dac_current.LOADS_UM}
    return dac_current.Condition(Item(name, vdd), curve, CURRENTS, diode, *unit_curve(vdd, knee), 100.0, 1000.0), load


def test_levels_match_a_hand_calculation_with_the_units_saturated():
    condition, load = linear_condition()
    units = dac_current.unit_table((1, 2, 4, 8), 10)
    levels = dac_current.solve_levels(condition, units[None, :], load, 16, [10e3])[0, 0]
    expected = 0.5 + 15e3 * 1.25e-6 * units
    assert levels == pytest.approx(expected, abs=1e-6)


def test_levels_near_vdd_follow_the_units_falling_current():
    condition, load = linear_condition(vdd=1.62, knee=0.3)
    level = dac_current.solve_levels(condition, np.array([[40]]), load, 16, [20e3])[0, 0, 0]
    # by hand: level = 0.5 + 25k * 40 * 1.25 uA * (1.62 - level) / 0.3, so level = (0.5 + 4.1667 * 1.62) / 5.1667
    assert level == pytest.approx((0.5 + 25e3 * 50e-6 / 0.3 * 1.62) / (1 + 25e3 * 50e-6 / 0.3), abs=1e-6)
    saturated = 0.5 + 25e3 * 50e-6
    assert saturated > 1.62 > level


def test_more_diodes_share_the_reference_into_smaller_units():
    condition, _ = linear_condition()
    assert condition.unit_at(1.0, 16) == pytest.approx(1.25e-6)
    assert condition.unit_at(1.0, 20) == pytest.approx(1.0e-6)
    assert condition.unit_reference(16) == pytest.approx(1.25e-6)
    assert condition.unit_at(1.8 - 0.05, 16) == pytest.approx(0.625e-6)


@pytest.mark.parametrize("volts, amps", [([0.5, 0.5, 0.6], [1e-6, 1e-6, 1e-6]), ([0.5, 0.6], [1e-6, -1e-9]),
                                         ([0.5, 0.6], [0.0, 0.0]), ([0.5], [1e-6])])
def test_a_garbled_unit_sweep_fails(volts, amps):
    with pytest.raises(dac.DacError, match="rising drain voltage"):
        dac_current.Condition(Item("tt", 1.8), None, CURRENTS, {}, volts, amps, 100.0, 1000.0)


@pytest.mark.parametrize("last_a, accepted", [(-6.9e-18, True), (-0.9e-12, True), (-1.1e-12, False)])
def test_a_solver_zero_at_the_supply_is_no_current_and_more_is_garbled(last_a, accepted):
    # slow_cold on the core of commit 9384eaf gave -6.9e-18 A with the unit's drain at the supply
    volts, amps = [0.5, 1.0, 1.8], [1.2e-6, 1.1e-6, last_a]
    if not accepted:
        with pytest.raises(dac.DacError, match="rising drain voltage"):
            dac_current.Condition(Item("slow_cold", 1.8), None, CURRENTS, {}, volts, amps, 100.0, 1000.0)
        return
    condition = dac_current.Condition(Item("slow_cold", 1.8), None, CURRENTS, {}, volts, amps, 100.0, 1000.0)
    assert condition.unit_at(1.8, 16) == 0.0
    assert condition.unit_at(1.0, 16) == pytest.approx(1.1e-6)


def test_a_missing_characterisation_file_fails(tmp_path, monkeypatch):
    asked = []

    def writes_nothing(deck, folder, name, expected):
        asked.append(expected)
        Path(folder).mkdir(parents=True, exist_ok=True)
        return Path(folder)

    monkeypatch.setattr(dac_current.devices, "run_deck", writes_nothing)
    maps = {item.name: None for item in dac.conditions()}
    with pytest.raises(Exception, match="no such file|not found"):
        dac_current.characterise(maps, BIAS, tmp_path, {})
    assert all(set(expected) == {"fixed.txt", "unit.txt", "loads.txt"} for expected in asked)


def sweep_files(folder, unit_lines, load_columns=len(dac_current.LOADS_UM) + 1):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "fixed.txt").write_text("0.0009 0.0001\n")
    (folder / "unit.txt").write_text(" v-sweep unit_a\n" + unit_lines)
    rows = "\n".join(" ".join(f"{(index + 1) * 1e-6 if column == 0 else 0.5 + index * 0.01:g}"
                               for column in range(load_columns)) for index in range(5))
    (folder / "loads.txt").write_text("header\n" + rows + "\n")


@pytest.mark.parametrize("unit_lines, load_columns, message", [
    ("0.5 1e-6\n0.6 1e-6\n", len(dac_current.LOADS_UM), "columns"),
    ("0.6 1e-6\n0.5 1e-6\n", len(dac_current.LOADS_UM) + 1, "rising drain voltage"),
])
def test_a_garbled_characterisation_fails(tmp_path, monkeypatch, unit_lines, load_columns, message):
    def reads_files(deck, folder, name, expected):
        sweep_files(Path(folder), unit_lines, load_columns)
        return Path(folder)

    monkeypatch.setattr(dac_current.devices, "run_deck", reads_files)
    maps = {item.name: None for item in dac.conditions()}
    with pytest.raises(dac.DacError, match=message):
        dac_current.characterise(maps, BIAS, tmp_path, {})


def test_a_good_characterisation_reads_its_resistance_and_unit(tmp_path, monkeypatch):
    def reads_files(deck, folder, name, expected):
        sweep_files(Path(folder), "0.5 1.2e-6\n0.6 1.1e-6\n")
        return Path(folder)

    monkeypatch.setattr(dac_current.devices, "run_deck", reads_files)
    maps = {item.name: None for item in dac.conditions()}
    found = dac_current.characterise(maps, BIAS, tmp_path, {})
    tt = found["tt"]
    # 1/0.0009 ohm at 1 um and 1/0.0001 ohm at 11 um
    assert tt.ohm_slope == pytest.approx((10000 - 1111.111) / 10, rel=1e-6)
    assert tt.ohm_c0 == pytest.approx(1111.111 - tt.ohm_slope, rel=1e-6)
    assert tt.unit_at(0.55, 16) == pytest.approx(1.15e-6)


def judged(condition, levels, offsets=(0,)):
    conditions = {name: condition for name in dac.SPEC_CORNERS}
    return dac_current.judge(conditions, {name: np.asarray(levels, float)[None, None, :] for name in conditions},
                             (1, 2, 4, 8), np.asarray(offsets), 16)


def ladder(top, step, vdd=1.8, first=None):
    levels = np.concatenate([[vdd], top - step * np.arange(dac.CODES - 2), [0.0]])
    if first is not None:
        levels[2] = levels[1] - first
    return levels


# a step just over the row's 0.1 LSB is refused too, as the grading keeps a margin above the row
@pytest.mark.parametrize("share, allowed", [(dac_current.STEP_FLOOR_LSB + 0.001, True),
                                            (dac_current.STEP_FLOOR_LSB - 0.001, False), (0.1001, False),
                                            (0.0999, False)])
def test_an_interior_step_just_under_the_floor_is_refused(share, allowed):
    condition, _ = linear_condition(knee=0.01)
    lsb = 1.8 / (dac.CODES - 1)
    worst, floor, ok = judged(condition, ladder(1.4, 0.02, first=share * lsb))
    assert floor[0] == pytest.approx(share)
    assert bool(ok[0, 0]) == allowed


@pytest.mark.parametrize("allowed", [True, False])
def test_a_top_level_where_the_units_lose_current_is_refused(allowed):
    # the units fall linearly over the last 0.1 V, so they keep UNIT_KEEP of their current that far into it
    condition, _ = linear_condition(knee=0.1)
    top = 1.8 - 0.1 * (dac_current.UNIT_KEEP + (0.001 if allowed else -0.001))
    _, _, ok = judged(condition, ladder(top, 0.02))
    assert bool(ok[0, 0]) == allowed


def test_the_current_budget_counts_the_reference_and_every_unit(monkeypatch):
    condition, _ = linear_condition(knee=0.01)
    levels = ladder(1.4, 0.02)
    # the reference 16 * 1.25 uA and 31 + 15 units of 1.25 uA make 77.5 uA; 35 + 15 make 82.5 uA
    _, _, ok = judged(condition, levels, offsets=(31, 35))
    assert ok[:, 0].tolist() == [True, False]


def test_the_map_step_is_the_least_over_the_conditions_in_either_order():
    steep, _ = linear_condition("tt", slope_db=20.0)
    shallow, _ = linear_condition("ss_hot", slope_db=4.999)
    levels = ladder(1.4, 0.02)
    for order in ((steep, shallow), (shallow, steep)):
        conditions = {"tt": order[0], "ss_hot": order[1], "ff_cold": order[0]}
        worst, _, _ = dac_current.judge(conditions, {name: levels[None, None, :] for name in conditions},
                                        (1, 2, 4, 8), np.asarray([0]), 16)
        assert worst[0, 0] == pytest.approx(4.999 * 0.02, rel=1e-6)
        assert worst[0, 0] < dac.BUDGET["step_db"]


def test_search_keeps_the_floor_the_units_and_the_current(monkeypatch):
    monkeypatch.setattr(dac_current, "DIODE_COUNTS", (16, 20))
    monkeypatch.setattr(dac_current, "LOADS_UM", dac_current.LOADS_UM[:2])
    conditions = synthetic_conditions({"ss_hot": 1.15, "ff_cold": 0.85})
    step_db, counts, offset, load, diode_count, ohm, floor = dac_current.search(conditions)
    assert step_db > 0 and floor >= dac_current.STEP_FLOOR_LSB
    assert load in dac_current.LOADS_UM
    levels = dac_current.predicted_levels(conditions, counts, [offset], load, diode_count, [ohm])
    for name, condition in conditions.items():
        interior = levels[name][0, 0, 1:-1]
        assert np.all(np.diff(interior) < 0)
        kept = condition.unit_at(interior, diode_count) / condition.unit_reference(diode_count)
        assert kept.min() >= dac_current.UNIT_KEEP
    unit = 1.25e-6 * dac_current.CHARACTERISATION_DIODES / diode_count
    assert 20e-6 + unit * dac_current.unit_table(counts, offset).max() <= dac_current.CURRENT_AIM_A + 1e-12


@pytest.mark.parametrize("order", [0, 1])
def test_search_takes_the_choice_with_the_larger_least_step_in_either_order(order, monkeypatch):
    monkeypatch.setattr(dac_current, "OFFSETS", np.arange(0, 41, 2))
    conditions = synthetic_conditions({"ss_hot": 1.15, "ff_cold": 0.85})
    choices = [((1, 2, 4, 8), None, dac_current.LOADS_UM[0], 16), ((1, 2, 4, 8), None, dac_current.LOADS_UM[-1], 16)]
    results = [dac_current.search(conditions, choices=[choice]) for choice in choices]
    assert results[0][0] != results[1][0]
    best = dac_current.search(conditions, choices=choices if order == 0 else choices[::-1])
    assert best[0] == max(result[0] for result in results)


def test_search_fails_loudly_when_nothing_fits(monkeypatch):
    monkeypatch.setattr(dac_current, "CURRENT_AIM_A", 10e-6)
    monkeypatch.setattr(dac_current, "DIODE_COUNTS", (16,))
    monkeypatch.setattr(dac_current, "LOADS_UM", dac_current.LOADS_UM[:1])
    with pytest.raises(dac.DacError):
        dac_current.search(synthetic_conditions())


def test_segments_give_the_resistance():
    condition = synthetic_conditions()["tt"]
    for ohm in (6e3, 9e3, 9.2e3, 21e3):
        segments = dac_current.segments_for(ohm, condition)
        assert condition.ohms(segments) == pytest.approx(ohm, rel=0.01)
        assert all(dac.LEAST_L_UM <= length <= dac.PIECE_MAX_UM for length in segments)
    assert dac_current.segments_for(150.0, condition) is None


def test_switches_grow_with_their_groups():
    devices = transistors(dac_current.netlist(point((1, 2, 4, 8), 3)))
    widths = [float(next(field for field in device["line"].split() if field.startswith("w="))[2:])
              for device in devices if device["name"].startswith("xsb")]
    assert widths == pytest.approx([0.84, 1.68, 3.36, 6.72])


def test_the_load_takes_its_own_length():
    devices = transistors(dac_current.netlist(point(load=(4.0, 0.5))))
    load = next(device for device in devices if device["name"] == "xmload")
    assert "w=4.0" in load["line"].split() and "l=0.5" in load["line"].split()
    assert load["drain"] == load["gate"] == "bottom" and load["source"] == "vss"


def test_area_grows_with_a_weight():
    base = dac_current.area_um2(point((2, 5, 9, 18), 12))
    assert dac_current.area_um2(point((2, 5, 9, 30), 12)) > base
    assert dac_current.area_um2(point((2, 5, 9, 18), 24)) > base
    assert dac_current.area_um2(point(diode_count=20)) > dac_current.area_um2(point(diode_count=13))


def test_characterisation_matches_the_cell(monkeypatch):
    monkeypatch.setattr(dac, "header", lambda item, mismatch=False, seed=None: [])
    deck = dac_current.characterisation_deck(dac.conditions()[0], BIAS)
    lines = deck.splitlines()
    unit = f"sky130_fd_pr__pfet_01v8 w={dac_current.UNIT['w']} l={dac_current.UNIT['l']} nf=1"
    assert sum(1 for line in lines if line.startswith("xdiode") and line.endswith("pbias pbias vdd vdd " + unit)) \
        == dac_current.CHARACTERISATION_DIODES
    assert any(line.startswith("xunit unit pbias vdd vdd") and line.endswith(unit) for line in lines)
    assert f"xreference pbias ibias 0 0 sky130_fd_pr__nfet_01v8 w={BIAS['w']} l={BIAS['l']} nf=1" in lines
    loads = [line for line in lines if line.startswith("xload")]
    assert [(f"w={width}" in line.split(), f"l={length}" in line.split()) for line, (width, length)
            in zip(loads, dac_current.LOADS_UM)] == [(True, True)] * len(dac_current.LOADS_UM)
    assert any(line.startswith("dc vunit") for line in lines)
    text = dac_current.netlist(point())
    assert f"w={dac_current.UNIT['w']} l={dac_current.UNIT['l']} nf=1" in text
