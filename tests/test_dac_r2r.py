import re

import pytest

from busora import dac, dac_r2r, measure
from busora import devices as devices_module

BIAS = {"w": 6.96, "l": 1.5, "nf": 1}


@pytest.fixture
def point():
    return dac_r2r.sizes(30.0, 60.0, BIAS)


def body(text):
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(".subckt"))
    end = next(index for index, line in enumerate(lines) if line.startswith(".ends"))
    return lines[start], [line for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]


def devices(text):
    found = []
    for line in body(text)[1]:
        fields = line.split()
        params = dict(field.split("=") for field in fields if "=" in field)
        nodes = [field for field in fields[1:] if "=" not in field]
        found.append({"name": fields[0], "nodes": nodes[:-1], "model": nodes[-1], **params})
    return found


def test_only_kit_devices(point):
    header, lines = body(dac_r2r.netlist(point))
    for line in lines:
        assert line[0].lower() not in "viegbrc", line
        assert " m=" not in line, line
        assert re.search(r"sky130_fd_pr__(nfet_01v8|pfet_01v8|res_high_po|cap_mim_m3_1) ", line), line


def test_ports_in_harness_order(point):
    header, _ = body(dac_r2r.netlist(point))
    assert header.split()[1:] == ["dac_r2r", *dac.PORTS.split()]


def test_bodies_on_rails(point):
    for device in devices(dac_r2r.netlist(point)):
        if device["model"].endswith("nfet_01v8"):
            assert device["nodes"][3] == "vss", device["name"]
        if device["model"].endswith("pfet_01v8"):
            assert device["nodes"][3] == "vdd", device["name"]


def resistance_between(resistors, start, end):
    """Pieces in series from start to end, through nodes that no other ladder node names."""
    named = re.compile(r"^(n\d|s\d|st)$")
    for first in [entry for entry in resistors if start in entry["nodes"][:2]]:
        count, node, entry, seen = 0, start, first, set()
        while True:
            seen.add(entry["name"])
            count += 1
            node = [other for other in entry["nodes"][:2] if other != node][0]
            if named.match(node):
                break
            entry = next(other for other in resistors if other["name"] not in seen and node in other["nodes"][:2])
        if node == end:
            return count
    raise AssertionError(f"no chain of pieces from {start} to {end}")


def test_legs_are_twice_the_sections(point):
    resistors = [entry for entry in devices(dac_r2r.netlist(point)) if entry["model"].endswith("res_high_po")]
    ladder = [entry for entry in resistors if entry["name"].startswith("xl")]
    assert len({(entry["w"], entry["l"]) for entry in ladder}) == 1
    series = [resistance_between(ladder, f"n{bit}", f"n{bit + 1}") for bit in range(3)]
    legs = [resistance_between(ladder, f"s{bit}", f"n{bit}") for bit in range(4)]
    assert len(set(series)) == 1
    assert legs == [2 * series[0]] * 4
    assert resistance_between(ladder, "st", "n0") == 2 * series[0]


def logic_levels(text, code):
    """Switch-level evaluation of the inverters and decoder: a node is high with an on pfet path to vdd and low
    with an on nfet path to vss."""
    values = {"vdd": 1, "vss": 0, **{f"code{bit}": code >> bit & 1 for bit in range(4)}}
    logic = [entry for entry in devices(text) if entry["model"].endswith("fet_01v8")
             and entry["name"][1:].startswith(("inv", "zero", "full", "pass"))]
    for _ in range(10):
        for node in {entry["nodes"][0] for entry in logic}:
            if node.endswith(("_p1", "_p2", "_p3", "_n1", "_n2", "_n3")):
                continue
            up, down = reaches(logic, node, "vdd", values), reaches(logic, node, "vss", values)
            if up != down:
                values[node] = 1 if up else 0
    return values


def reaches(logic, node, rail, values):
    kind, on = ("pfet", 0) if rail == "vdd" else ("nfet", 1)
    frontier, seen = [node], {node}
    while frontier:
        current = frontier.pop()
        if current == rail:
            return True
        for entry in logic:
            drain, gate, source = entry["nodes"][:3]
            if kind not in entry["model"] or values.get(gate) != on or current not in (drain, source):
                continue
            other = source if current == drain else drain
            if other not in seen:
                seen.add(other)
                frontier.append(other)
    return False


def test_decoder_makes_one_output_path(point):
    text = dac_r2r.netlist(point)
    switches = {entry["name"]: entry for entry in devices(text)}
    for code in range(16):
        values = logic_levels(text, code)
        top = values[switches["xtop"]["nodes"][1]] == 0
        bottom = values[switches["xbottom"]["nodes"][1]] == 1
        passing = values[switches["xpass"]["nodes"][1]] == 1
        assert passing == (values[switches["xpassp"]["nodes"][1]] == 0)
        assert [top, bottom, passing].count(True) == 1, code
        assert top == (code == 0) and bottom == (code == 15)
        for bit in range(4):
            high = values[switches[f"xs{bit}hn"]["nodes"][1]] == 1
            assert high == (values[switches[f"xs{bit}hp"]["nodes"][1]] == 0)
            low = values[switches[f"xs{bit}ln"]["nodes"][1]] == 1
            assert high != low
            assert high == (not code >> bit & 1)


def test_area_grows_with_resistors(point):
    base = dac_r2r.area_um2(point)
    longer = dict(point, ladder=dict(point["ladder"], l=point["ladder"]["l"] + 4))
    assert dac_r2r.area_um2(longer) > base
    assert dac_r2r.area_um2(dict(point, bottom_l=point["bottom_l"] + 400)) > base


def test_each_level_has_its_own_regulator(point):
    found = {entry["name"]: entry for entry in devices(dac_r2r.netlist(point))}
    for side in dac_r2r.SIDES:
        assert found[f"xo{side}ina"]["nodes"][1] == f"fb{side}"
        assert found[f"xo{side}inb"]["nodes"][1] == "ibias"
        assert found[f"xo{side}sink"]["nodes"][:2] == [f"v{side}", f"o{side}"]
        assert found[f"xo{side}src"]["nodes"][0] == f"v{side}"
        resistors = [entry for entry in found.values() if entry["model"].endswith("res_high_po")
                     and entry["name"].startswith(f"xrtop{side}") or entry["name"].startswith(f"xrbottom{side}")]
        assert any(f"v{side}" in entry["nodes"][:2] for entry in resistors)
        assert any("vss" in entry["nodes"][:2] for entry in resistors)


def test_gains_follow_the_dividers():
    resistance = dac.Resistance(0.35, 963.0, 995.0)
    top_h, top_l = dac_r2r.tops(1.8, 1.4, resistance)
    gain_h, gain_l = dac_r2r.gains(dac_r2r.sizes(top_h, top_l, BIAS), resistance)
    assert gain_h == pytest.approx(1.8, abs=0.002)
    assert gain_l == pytest.approx(1.4, abs=0.002)


def test_window_scales_with_the_gains():
    vb, gain_h, gain_l = 0.74, 1.8, 1.4
    low, step = vb * gain_l, vb * (gain_h - gain_l) / 16
    levels = [1.8] + [low + step * (15 - code) for code in range(1, 15)] + [0.0]
    window = dac_r2r.Window(levels, gain_h, gain_l)
    same, high = window.levels(gain_h, gain_l)
    assert same == pytest.approx(levels, abs=1e-9)
    assert high == pytest.approx(vb * gain_h)
    moved, high = window.levels(1.9, 1.45)
    assert moved[14] == pytest.approx(vb * (1.45 + 0.45 / 16))
    assert high == pytest.approx(vb * 1.9)
    assert moved[0] == levels[0] and moved[-1] == levels[-1]


def test_each_loop_has_a_miller_capacitor_and_nulling_resistor(point):
    found = devices(dac_r2r.netlist(point))
    for side in dac_r2r.SIDES:
        cap = next(entry for entry in found if entry["name"] == f"xo{side}cap")
        assert cap["model"] == "sky130_fd_pr__cap_mim_m3_1"
        assert cap["nodes"] == [f"z{side}", f"v{side}"]
        nulling = [entry for entry in found if entry["name"].startswith(f"xrnull{side}")]
        assert nulling and all(entry["model"].endswith("res_high_po") for entry in nulling)
        ends = [node for entry in nulling for node in entry["nodes"][:2]]
        assert {node for node in ends if ends.count(node) == 1} == {f"z{side}", f"o{side}"}


def test_the_loop_bench_copy_differs_only_at_the_feedback_gates(point):
    closed = dac_r2r.netlist(point).splitlines()
    broken = dac_r2r.loop_netlist(point).splitlines()
    assert not [line for line in closed if "probe" in line or "sense" in line]
    added = [line for line in broken if line not in closed]
    removed = [line for line in closed if line not in broken]
    assert sorted(line.split()[0] for line in removed) == ["xohina", "xolina"]
    assert sorted(line.split()[0] for line in added) == ["iprobe_senseh", "iprobe_sensel", "vprobe_senseh",
                                                         "vprobe_sensel", "xohina", "xolina"]
    for line in added:
        if line.startswith("xo"):
            assert line.split()[2] == f"sense{line[2]}"


def margins_table(vh, vl):
    entry = {"unity_hz": 1.5e7, "gain_db": 60.0, "crossings": 1, "code": 15}
    return {"tt": {"vh": {**entry, "margin_deg": 70.0}, "vl": {**entry, "margin_deg": 70.0}},
            "slow_cold": {"vh": {**entry, "margin_deg": vh}, "vl": {**entry, "margin_deg": vl}}}


@pytest.mark.parametrize("vh, vl, missed", [(60.1, 61.0, []), (59.9, 61.0, ["vh"]), (61.0, 59.9, ["vl"]),
                                            (59.9, 59.8, ["vh", "vl"])])
def test_a_loop_under_sixty_degrees_is_a_miss(monkeypatch, point, vh, vl, missed):
    monkeypatch.setattr(dac_r2r, "loop_margins", lambda *arguments: margins_table(vh, vl))
    figures, misses = dac_r2r.loop_check(point, "core.spice", "work", {})
    assert [line.split()[1] for line in misses] == missed
    assert figures["worst"]["vh"]["margin_deg"] == min(70.0, vh)
    for line in misses:
        assert "at slow_cold (code 15), under 60 degrees" in line


@pytest.mark.parametrize("error", [dac.DacError("no crossing"), measure.MeasureError("vh_code7_voltage.txt: no data"),
                                   devices_module.SimulationError("ngspice failed")])
def test_a_loop_bench_that_fails_is_a_miss(monkeypatch, point, error):
    def fail(*arguments):
        raise error

    monkeypatch.setattr(dac_r2r, "loop_margins", fail)
    figures, misses = dac_r2r.loop_check(point, "core.spice", "work", {})
    assert figures == {"table": None, "worst": None}
    assert misses == [f"the loop-gain bench failed: {error}"]
