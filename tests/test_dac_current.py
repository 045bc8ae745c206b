import re

import pytest

from busora import dac, dac_current

BIAS = {"w": 6.96, "l": 1.5, "current_a": 20e-6}
KIT = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po"}


def point(counts=(2, 5, 9, 18), offset=12):
    return dac_current.make_point(counts, offset, 2.0, [6.0, 5.5], BIAS)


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
def test_units_repeat_one_size_and_match_the_weights(counts, offset):
    text = dac_current.netlist(point(counts, offset))
    units = [device for device in transistors(text) if re.fullmatch(r"xu\w+_\d+", device["name"])]
    sizes = {tuple(field for field in device["line"].split() if field[:2] in ("w=", "l=", "nf")) for device in units}
    assert len(sizes) == 1
    assert all(device["gate"] == "ibias" and device["source"] == "vss" for device in units)
    for bit, count in enumerate(counts):
        assert sum(1 for device in units if device["drain"] == f"d{bit}") == count
    assert sum(1 for device in units if device["drain"] == "doffset") == offset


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
        assert switch["gate"] == f"code{bit}_b" and {switch["drain"], switch["source"]} == {"sum", f"d{bit}"}
    assert [dac_current.units_on(point(), code) for code in (0, 15)] == [12 + 34, 12]


def test_area_grows_with_a_weight():
    base = dac_current.area_um2(point((2, 5, 9, 18), 12))
    assert dac_current.area_um2(point((2, 5, 9, 30), 12)) > base
    assert dac_current.area_um2(point((2, 5, 9, 18), 24)) > base
