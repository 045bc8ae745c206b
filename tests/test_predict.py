import json
import math
import tomllib

import numpy as np
import pytest

from busora import ROOT, kit, model, predict

POINT = json.loads((ROOT / "tests" / "cases" / "signed_off_point.json").read_text())
DAC = json.loads((ROOT / "tests" / "cases" / "dac_record.json").read_text())
LIMITS = {row["figure"]: row["max"] for row in tomllib.loads((ROOT / "signoff" / "ctle.limits.toml").read_text())["spec"]
          if row["figure"].startswith("predict.")}
FITTED = {"dc_gain_db": 2.0, "zero_hz": 300e6, "pole_hz": 800e6, "peaking_db": 5.0}


def moved(**changes):
    return dict(FITTED, **changes)


def test_the_locked_limits_name_every_error_of_the_bench():
    assert sorted(LIMITS) == sorted(f"predict.{kind}_{name}" for kind in predict.KINDS for name in predict.ERRORS)


@pytest.mark.parametrize("name, figure, past, within", [
    ("gain_error_db", "dc_gain_db", 2.0 + 1.6, 2.0 + 1.4),
    ("gain_error_db", "dc_gain_db", 2.0 - 1.6, 2.0 - 1.4),
    ("peak_error_db", "peaking_db", 5.0 + 1.6, 5.0 + 1.4),
    ("zero_error_pct", "zero_hz", 300e6 * 1.26, 300e6 * 1.24),
    ("zero_error_pct", "zero_hz", 300e6 * 0.74, 300e6 * 0.76),
    ("pole_error_pct", "pole_hz", 800e6 * 1.26, 800e6 * 1.24),
])
def test_an_error_just_past_its_limit_fails_and_one_just_within_holds(name, figure, past, within):
    limit = LIMITS[f"predict.real_{name}"]
    assert predict.errors(moved(**{figure: past}), FITTED)[name] > limit
    assert predict.errors(moved(**{figure: within}), FITTED)[name] < limit


def test_a_dc_gain_1p6_db_off_gives_1p6_db():
    assert predict.errors(moved(dc_gain_db=3.6), FITTED)["gain_error_db"] == pytest.approx(1.6)


def test_the_worst_code_is_the_largest_in_either_order():
    low, high = predict.errors(moved(dc_gain_db=2.1), FITTED), predict.errors(moved(dc_gain_db=2.9), FITTED)
    assert predict.worst([low, high])["gain_error_db"] == (pytest.approx(0.9), 1)
    assert predict.worst([high, low])["gain_error_db"] == (pytest.approx(0.9), 0)


def test_an_error_that_is_not_finite_fails():
    bad = dict(predict.errors(FITTED, FITTED), zero_error_pct=math.nan)
    with pytest.raises(predict.PredictError, match="not finite"):
        predict.worst([predict.errors(FITTED, FITTED), bad])
    with pytest.raises(predict.PredictError, match="no codes"):
        predict.worst([])


def synthetic_codes():
    from busora import fit

    frequency = 1e5 * 10 ** (np.arange(348) / 40)
    shared = 1 / (1 + 1j * frequency / 5e9)
    codes = [fit.PoleZero(1.9 - 0.07 * code, 2.4e9 / (1 + code), 2.9e9 / (1 + 0.5 * code), 1e12).response(frequency)
             * shared for code in range(16)]
    return [(frequency, response) for response in codes]


def test_every_code_is_fitted_and_a_garbled_code_fails():
    found = predict.simulated(synthetic_codes())
    assert len(found) == 16
    assert found[3]["zero_hz"] == pytest.approx(2.4e9 / 4, rel=0.01)
    assert found[3]["pole_hz"] == pytest.approx(2.9e9 / 2.5, rel=0.01)
    garbled = synthetic_codes()
    garbled[6] = (garbled[6][0], -garbled[6][1])
    with pytest.raises(predict.PredictError, match="code 6: .*inverted"):
        predict.simulated(garbled)
    garbled = synthetic_codes()
    garbled[15] = (garbled[15][0][:30], garbled[15][1][:30])
    with pytest.raises(predict.PredictError, match="code 15"):
        predict.simulated(garbled)


def test_the_half_circuit_matches_the_hand_figures():
    # gm Rdeg/2 = 10 mS x 200 ohm = 2, so the DC gain is 10 mS x 500 ohm / 3
    half = model.HalfCircuit(gm=10e-3, rl=500, rdeg=400, cdeg=1e-12, cout=50e-15)
    assert half.dc_gain == pytest.approx(5 / 3)
    assert half.zero_hz == pytest.approx(1 / (2 * math.pi * 200 * 2e-12))
    # the source and output time constants: (1 + s 0.4 ns)(1 + s 25 ps) + 2 (1 + s 25 ps)
    roots = np.roots([0.4e-9 * 25e-12, 0.4e-9 + 3 * 25e-12, 3])
    assert half.poles_hz == pytest.approx(sorted(-roots.real / (2 * math.pi)))
    frequency = np.array([1e6, 1e9, 5e9])
    first, second = half.poles_hz
    shape = (1 + 1j * frequency / half.zero_hz) / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))
    assert half.response(frequency) == pytest.approx(half.dc_gain * shape)


def test_a_wire_in_series_with_cdeg_lowers_the_zero_as_worked_by_hand():
    # Ys = 5 mS + s 2 pF / (1 + s 20 ps), whose zero is 5 mS / (5 mS x 20 ps + 2 pF)
    half = model.HalfCircuit(gm=10e-3, rl=500, rdeg=400, cdeg=1e-12, cout=50e-15, cdeg_series_ohm=20)
    assert half.zero_hz == pytest.approx(5e-3 / (2 * math.pi * (5e-3 * 20e-12 + 2e-12)))
    assert half.dc_gain == pytest.approx(5 / 3)
    frequency = np.array([1e6, 1e9, 5e9])
    source = 1 / (5e-3 + 2j * math.pi * frequency * 2e-12 / (1 + 2j * math.pi * frequency * 20e-12))
    load = 500 / (1 + 2j * math.pi * frequency * 500 * 50e-15)
    assert half.response(frequency) == pytest.approx(10e-3 * load / (1 + 10e-3 * source))


def test_the_md_replica_matches_a_lone_md_at_the_same_levels(tmp_path):
    from busora import devices

    item = kit.corner("tt")
    bias = devices.biases(POINT, item, [item.vdd], tmp_path / "core")[0]
    md = POINT["md"]
    deck = "\n".join([
        "* lone md at the core's source level",
        kit.model_header(item),
        f"vsource source 0 {bias.source_v:.9g}",
        f"vdrain drain 0 {bias.source_v + 1e-3:.9g}",
        f"vgate gate 0 {item.vdd:g}",
        f"xmd drain gate source 0 sky130_fd_pr__nfet_01v8 w={md['w']} l={md['l']} nf={md['nf']}",
        ".control", "op", "let current = -i(vdrain)", "write probes.raw current", ".endc", ".end", ""])
    current = float(np.real(devices.simulate(deck, tmp_path / "lone", "md.sp")["current"])[0])
    assert bias.md_ohm == pytest.approx(1e-3 / current, rel=0.005)
    # the operating point's gds leaves out MD's series resistance
    core = devices.bias(POINT, item, item.vdd, tmp_path / "op")
    assert bias.md_ohm > 1.05 / core.md_gds


def test_the_nominal_values_match_the_hand_figures():
    values = predict.nominal(POINT)
    # 325 ohm a square and 2 fF/um2 on the drawn sizes
    assert values["rdeg_half_ohm"] == pytest.approx(325 * 0.7 / 2.85)
    assert values["rl_ohm"] == pytest.approx(325 * 4.64 / 2.85 / 2)
    assert values["cdeg_f"] == pytest.approx(2 * 2e-15 * 18.65 ** 2)


def test_the_twin_holds_no_kit_resistor_or_capacitor():
    text = predict.twin_netlist(POINT)
    assert f".subckt {predict.TWIN_CORE} vdd vss inp inn outp outn ibias vctl" in text
    assert "res_high_po" not in text and "cap_mim" not in text
    assert f"rd1 sp sc {predict.nominal(POINT)['rdeg_half_ohm']:.6g}" in text


def test_the_twin_with_its_dac_takes_the_code_pins():
    text = predict.twin_netlist(POINT, DAC["point"])
    assert ".subckt dac_string " in text
    twin = text.split(f".subckt {predict.TWIN_CELL} ", 1)[1].split(f".ends {predict.TWIN_CELL}", 1)[0]
    assert twin.splitlines()[0] == "vdd vss inp inn outp outn ibias code[3] code[2] code[1] code[0]"
    assert "xdac code[0] code[1] code[2] code[3] vdd vss vctl dac_string" in twin
    assert "res_high_po" not in twin and "cap_mim" not in twin


def test_the_dac_levels_fall_from_vdd_to_vss_on_the_schematic(tmp_path):
    from busora import netlist

    item = kit.corner("tt")
    schematic = tmp_path / "ctle.spice"
    schematic.write_text(netlist.render(POINT, DAC["point"]))
    levels = predict.dac_levels(schematic, tmp_path / "dac", item)
    assert len(levels) == 16
    assert levels[0] == pytest.approx(item.vdd, abs=1e-3)
    assert levels[15] == pytest.approx(0.0, abs=1e-3)
    assert np.all(np.diff(levels) < 0)


def test_a_netlist_without_the_dac_has_no_levels(tmp_path):
    from busora import netlist

    core = tmp_path / "ctle_core.spice"
    core.write_text(netlist.render_core(POINT))
    with pytest.raises(predict.PredictError):
        predict.dac_levels(core, tmp_path / "dac", kit.corner("tt"))


def bench_environment(tmp_path, item, netlist_text):
    params = "".join(f".param {name}={value:g}\n" for name, value in {"vdd": item.vdd, **item.params}.items())
    header = tmp_path / "header.spice"
    header.write_text(kit.model_header(item) + params)
    netlist = tmp_path / "cells.spice"
    netlist.write_text(netlist_text)
    sizing = tmp_path / "sizing.json"
    sizing.write_text(json.dumps({"devices": POINT, "dac": DAC}))
    folder = tmp_path / "run"
    folder.mkdir()
    return sizing, {"SIGNOFF_CORNER": item.name, "SIGNOFF_DIR": str(folder), "SIGNOFF_HEADER": str(header),
                    "SIGNOFF_NETLIST": str(netlist)}


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"a line on stdout that is not a figure: {line!r}"
        found[name] = float(value)
    return found


def test_the_bench_on_the_schematic_holds_every_prediction_row_at_tt(tmp_path, monkeypatch, capsys):
    from busora import netlist

    sizing, environment = bench_environment(tmp_path, kit.corner("tt"), netlist.render(POINT, DAC["point"]))
    for key, value in environment.items():
        monkeypatch.setenv(key, value)
    assert predict.main([str(sizing)]) == 0
    found = figures(capsys.readouterr().out)
    assert sorted(found) == sorted(name.partition(".")[2] for name in LIMITS)
    for name, value in found.items():
        assert 0 <= value < LIMITS[f"predict.{name}"], name
    result = json.loads((tmp_path / "run" / "predict.json").read_text())
    assert set(result["prediction"]["wiring"].values()) == {0.0}
    for kind in predict.KINDS:
        sweeps = [line.split() for line in (tmp_path / "run" / f"ac_{kind}" / "ac.sp").read_text().splitlines()
                  if line.split()[:1] == ["ac"]]
        assert sweeps == [["ac", *predict.FIT_SWEEP.split()]], kind


def test_the_report_of_a_run_gives_every_code_and_a_garbled_run_fails(tmp_path, monkeypatch, capsys):
    from busora import netlist

    sizing, environment = bench_environment(tmp_path, kit.corner("tt"), netlist.render(POINT, DAC["point"]))
    for key, value in environment.items():
        monkeypatch.setenv(key, value)
    assert predict.main([str(sizing)]) == 0
    run = tmp_path / "run" / "predict.json"
    capsys.readouterr()
    assert predict.main(["--report", str(run)]) == 0
    text = capsys.readouterr().out
    assert text.count("\n| 15 | 0.000 |") == 2 and "| zero error (%) |" in text
    garbled = tmp_path / "garbled.json"
    garbled.write_text(run.read_text()[:-200])
    assert predict.main(["--report", str(garbled)]) == 1
    assert predict.main(["--report", str(tmp_path / "none.json")]) == 1


def test_the_bench_fails_without_the_netlist_under_test(tmp_path, monkeypatch, capsys):
    sizing, environment = bench_environment(tmp_path, kit.corner("tt"), "")
    for key, value in environment.items():
        monkeypatch.setenv(key, value)
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "none.spice"))
    assert predict.main([str(sizing)]) == 1
    assert "cannot read" in capsys.readouterr().err


def test_the_bench_fails_outside_signoff(monkeypatch, capsys):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(key, raising=False)
    assert predict.main([str(ROOT / "tests" / "cases" / "signed_off_point.json")]) == 1
    assert "is not set" in capsys.readouterr().err


def test_an_unknown_corner_fails():
    with pytest.raises(kit.KitError, match="nokit_corner"):
        predict.bench_corner({"SIGNOFF_CORNER": "nokit_corner"})


def test_the_corner_takes_signoff_settings():
    item = predict.bench_corner({"SIGNOFF_CORNER": "ss_hot", "SIGNOFF_VDD": "1.7", "SIGNOFF_CLOAD": "4e-14"})
    assert (item.vdd, item.temp, item.params["cload"]) == (1.7, 125, 4e-14)
