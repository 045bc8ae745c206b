import json

import pytest

from busora import ROOT, crossings, devices, kit, measure, netlist

POINT = json.loads((ROOT / "tests" / "cases" / "sized_point.json").read_text())
DAC = json.loads((ROOT / "tests" / "cases" / "dac_record.json").read_text())
ROWS = [
    {"name": "peaking_step", "figure": "ac.peak_step_min_db", "min": 0.05},
    {"name": "peaking_bottom", "figure": "ac.peak_bottom_db", "max": 2},
]


def test_a_figure_just_past_a_limit_is_a_miss():
    assert crossings.misses({"peak_step_min_db": 0.0499, "peak_bottom_db": 2.0}, ROWS) == ["peaking_step 0.0499 under 0.05"]
    assert crossings.misses({"peak_step_min_db": 0.05, "peak_bottom_db": 2.001}, ROWS) == ["peaking_bottom 2.001 over 2"]


def test_stretch_rows_are_not_binding():
    names = [row["name"] for row in crossings.binding_rows()]
    assert "peaking_top" in names
    assert "output_common_mode_low" not in names


def test_the_bench_at_tt_agrees_with_the_sizing_check(tmp_path):
    schematic = tmp_path / "ctle.spice"
    schematic.write_text(netlist.render(POINT, DAC["point"]))
    item = kit.corner("tt")
    figures = crossings.run("ac", item, schematic, tmp_path / "bench")
    frequency, response = devices.response(POINT, item, 0.0, tmp_path / "check")
    top = measure.gain_db_at(frequency, response, 1e9) - measure.gain_db_at(frequency, response, 1e6)
    assert figures["peak_top_db"] == pytest.approx(top, abs=0.01)


def test_a_missing_netlist_fails(tmp_path, capsys):
    assert crossings.main(["--netlist", str(tmp_path / "none.spice"), "--out", str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_an_unknown_bench_fails(tmp_path, capsys):
    schematic = tmp_path / "ctle.spice"
    schematic.write_text(netlist.render(POINT, DAC["point"]))
    assert crossings.main(["--netlist", str(schematic), "--out", str(tmp_path), "--benches", "noise"]) == 1
    assert "no bench named noise" in capsys.readouterr().err
