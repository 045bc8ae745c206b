import re

import numpy as np
import pytest

from busora import dac, dac_current

BIAS = {"w": 6.96, "l": 1.5, "current_a": 20e-6}
KIT = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po"}


def point(counts=(2, 5, 9, 18), offset=12, diode_count=16):
    return dac_current.make_point(counts, offset, 8.0, [6.0, 5.5], BIAS, diode_count)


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


def synthetic_conditions(gain=None):
    """Linear maps and a square-law load diode, with the resistance scaled at two corners."""
    gain = gain or {}
    currents = np.linspace(0.1e-6, 80e-6, 800)
    found = {}
    for item in dac.conditions():
        curve = dac.PeakingMap(item.name, item.vdd, [0.0, 1.0, 1.45, item.vdd], [7.0, 7.0, 0.0, 0.0])
        diode = {width: 0.5 + np.sqrt(currents / (width * 40e-6)) for width in dac_current.LOAD_WIDTHS_UM}
        scale = gain.get(item.name, 1.0)
        found[item.name] = dac_current.Condition(Item(item.name, item.vdd), curve, currents, diode, 1.25e-6,
                                                 960.0 * scale, 1000.0 * scale)
    return found


def test_search_keeps_the_floor_headroom_and_current():
    conditions = synthetic_conditions({"ss_hot": 1.15, "ff_cold": 0.85})
    step_db, counts, offset, width, diode_count, ohm, floor = dac_current.search(conditions)
    assert step_db > 0 and floor >= dac_current.STEP_FLOOR_LSB
    levels = dac_current.predicted_levels(conditions, counts, [offset], width, diode_count, [ohm])
    for name, condition in conditions.items():
        interior = levels[name][0, 0, 1:-1]
        assert np.all(np.diff(interior) < 0)
        assert interior.max() <= condition.item.vdd - dac_current.HEADROOM_V + 1e-9
    unit = 1.25e-6 * dac_current.CHARACTERISATION_DIODES / diode_count
    assert 20e-6 + unit * dac_current.unit_table(counts, offset).max() <= dac_current.CURRENT_AIM_A + 1e-12


def test_search_fails_loudly_when_nothing_fits(monkeypatch):
    monkeypatch.setattr(dac_current, "CURRENT_AIM_A", 10e-6)
    with pytest.raises(dac.DacError):
        dac_current.search(synthetic_conditions())


def test_segments_give_the_resistance():
    condition = synthetic_conditions()["tt"]
    for ohm in (6e3, 9e3, 9.2e3, 21e3):
        segments = dac_current.segments_for(ohm, condition)
        assert condition.ohms(segments) == pytest.approx(ohm, rel=0.01)
        assert all(dac.LEAST_L_UM <= length <= dac.PIECE_MAX_UM for length in segments)
    assert dac_current.segments_for(150.0, condition) is None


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
    assert sum(1 for line in lines if line.startswith("xload")) == len(dac_current.LOAD_WIDTHS_UM)
    text = dac_current.netlist(point())
    assert f"w={dac_current.UNIT['w']} l={dac_current.UNIT['l']} nf=1" in text
