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


def written_benches(tmp_path, bias):
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"devices": dict(POINT, bias=bias), "dac": DAC}))
    netlist.write(sizing, tmp_path / "out")
    return {cell: (tmp_path / "out" / "benches" / f"{cell}.sp").read_text() for cell in netlist.DAC_BENCH_CELLS}


def diode_sizes(text):
    lines = [line.split() for line in text.splitlines() if line.startswith("xref ")]
    assert len(lines) == 1 and lines[0][1:6] == ["ibias", "ibias", "0", "0", "sky130_fd_pr__nfet_01v8"]
    return {key: float(value) for key, value in (word.split("=") for word in lines[0][6:])}


@pytest.mark.parametrize("bias", [POINT["bias"], {"w": 5.48, "l": 2, "nf": 1}, {"w": 12.5, "l": 0.5, "nf": 2}],
                         ids=["sized_point", "signed_off", "wide"])
def test_the_dac_study_benches_take_the_sized_bias_diode(tmp_path, bias):
    for cell, text in written_benches(tmp_path, bias).items():
        assert text.startswith(f"* {cell} bench:")
        assert diode_sizes(text) == {"w": bias["w"], "l": bias["l"], "nf": bias["nf"]}, cell
        assert [line for line in text.splitlines() if line.startswith("xdac ")] == [
            f"xdac code0 code1 code2 code3 vdd 0 ibias vout {cell}"]
        assert not core_lines(text)


def test_signoff_runs_the_rendered_dac_study_benches():
    import tomllib

    config = tomllib.loads((ROOT / "signoff" / "ctle.toml").read_text())
    decks_run = {bench["name"]: bench.get("deck") for bench in config["bench"]}
    for cell in netlist.DAC_BENCH_CELLS:
        assert decks_run[cell] == f"build/ctle/{netlist.BENCH_FOLDER}/{cell}.sp"
        assert not (ROOT / "benches" / f"{cell}.sp").exists()


@pytest.mark.parametrize("bias", [None, {"w": 5.48, "l": 2}, {"w": "5.48", "l": 2, "nf": 1}, {"w": 0, "l": 2, "nf": 1},
                                  {"w": 5.48, "l": -2, "nf": 1}, {"w": 5.48, "l": 2, "nf": 1.5},
                                  {"w": float("nan"), "l": 2, "nf": 1}, {"w": 5.48, "l": 2, "nf": True}],
                         ids=["missing", "no_nf", "text", "zero", "negative", "half_finger", "nan", "bool"])
def test_a_missing_or_garbled_bias_diode_is_refused(tmp_path, bias):
    devices = dict(POINT)
    devices.pop("bias")
    if bias is not None:
        devices["bias"] = bias
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"devices": devices, "dac": DAC}))
    with pytest.raises(ValueError, match="bias diode"):
        netlist.write(sizing, tmp_path / "out")
    assert not (tmp_path / "out").exists()


def test_only_the_study_cells_have_a_bench_alone():
    with pytest.raises(ValueError, match="nokit"):
        netlist.render_dac_bench("nokit", POINT["bias"])


@pytest.mark.parametrize("path", BENCHES, ids=[path.name for path in BENCHES])
def test_no_bench_holds_a_stand_in_level(path):
    text = path.read_text()
    assert not re.search(r"^v\S*\s+(vctl\s|\S+\s+vctl\s)", text, re.MULTILINE)
    assert not re.search(r"^\s*foreach\s+level", text, re.MULTILINE)


def test_a_sweep_takes_the_place_of_the_one_ac_analysis(tmp_path):
    from busora import kit

    item = kit.corner("tt")
    netlist = tmp_path / "ctle.spice"
    plain = decks.bench_deck("ac", netlist, "plain", item).splitlines()
    swept = decks.bench_deck("ac", netlist, "swept", item, sweep="dec 40 1e5 50e9").splitlines()
    changed = [(old, new) for old, new in zip(plain, swept) if old != new]
    assert len(plain) == len(swept)
    assert changed[1:] == [("  ac dec 20 1e6 1e11", "  ac dec 40 1e5 50e9")]


def test_a_sweep_needs_exactly_one_ac_analysis(tmp_path):
    from busora import kit

    with pytest.raises(decks.DeckError, match="0 ac analyses"):
        decks.bench_deck("dc", tmp_path / "ctle.spice", "dc", kit.corner("tt"), sweep="dec 40 1e5 50e9")
