import json
import re

import pytest

from busora import ROOT, decks, netlist

POINT = json.loads((ROOT / "tests" / "cases" / "sized_point.json").read_text())
DAC = json.loads((ROOT / "tests" / "cases" / "dac_record.json").read_text())
PORTS = ["vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "code[3]", "code[2]", "code[1]", "code[0]"]
BENCHES = sorted((ROOT / "benches").glob("*.sp"))


def subcircuit(text, cell):
    return text.split(f".subckt {cell} ", 1)[1].split(f".ends {cell}\n", 1)[0]


# the cells

def test_the_ctle_holds_its_dac_on_the_code_pins():
    text = netlist.render(POINT, DAC["point"])
    heads = [line.split() for line in text.splitlines() if line.startswith(".subckt ")]
    assert [head[1] for head in heads] == ["dac_string", "ctle"]
    assert heads[1][2:] == PORTS
    assert "xdac code[0] code[1] code[2] code[3] vdd vss vctl dac_string" in subcircuit(text, "ctle").splitlines()
    assert ".ends dac_string" in text


def test_the_core_alone_keeps_md_gate_on_vctl():
    text = netlist.render_core(POINT)
    heads = [line.split() for line in text.splitlines() if line.startswith(".subckt ")]
    assert heads == [[".subckt", "ctle_core", "vdd", "vss", "inp", "inn", "outp", "outn", "ibias", "vctl"]]
    assert "xdac" not in text and "dac_string" not in text


def test_writing_needs_the_dac_record(tmp_path):
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"devices": POINT}))
    with pytest.raises(ValueError, match="no boost DAC"):
        netlist.write(sizing, tmp_path / "out")
    assert not (tmp_path / "out").exists()

    sizing.write_text(json.dumps({"devices": POINT, "dac": DAC}))
    text = netlist.write(sizing, tmp_path / "out")
    assert (tmp_path / "out" / "ctle.spice").read_text() == text
    assert text.startswith((tmp_path / "out" / "dac_string.spice").read_text())


# the benches

def core_lines(text):
    return [line for line in text.splitlines() if re.match(r"x\S*\s.*\sctle$", line)]


def test_the_benches_of_the_ctle_drive_its_code_pins():
    found = []
    for path in BENCHES:
        text = path.read_text()
        lines = core_lines(text)
        if not lines or "xdac " in text:
            continue
        found.append(path.name)
        assert lines == [decks.CORE_INSTANCE], path.name
        for bit in range(4):
            assert re.search(rf"^vcode{bit} code{bit} 0 dc ", text, re.MULTILINE), (path.name, bit)
    assert {"ac.sp", "dac.sp", "dc.sp", "noise.sp", "offset.sp", "thd.sp"} <= set(found)


def test_the_dac_study_benches_hold_the_ctle_at_code_0():
    # these benches take only ibias from the ctle cell, with its code pins tied to ground
    for path in BENCHES:
        text = path.read_text()
        if "xdac " not in text:
            continue
        for line in core_lines(text):
            nodes = line.split()[1:-1]
            assert len(nodes) == len(PORTS) and nodes[-4:] == ["0"] * 4, path.name


@pytest.mark.parametrize("path", BENCHES, ids=[path.name for path in BENCHES])
def test_no_bench_holds_a_stand_in_level(path):
    text = path.read_text()
    assert not re.search(r"^v\S*\s+(vctl\s|\S+\s+vctl\s)", text, re.MULTILINE)
    assert not re.search(r"^\s*foreach\s+level", text, re.MULTILINE)
