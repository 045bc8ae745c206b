import copy
import dataclasses
import importlib.util
import json
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np
import pytest

from busora import ROOT, devices, kit, size, spec

TARGET = spec.load(ROOT / "specs" / "ctle_2g.toml")
POINT = json.loads((ROOT / "tests" / "cases" / "sized_point.json").read_text())
SAMPLES = 40


@pytest.fixture(scope="module")
def biases(tmp_path_factory):
    return size.operating_points(POINT, tmp_path_factory.mktemp("op"))


def old_plan_point():
    # the plan's first point: a 20/0.3 pair, RL near 600 ohm, Rdeg near 1.5 kohm, Cdeg near 0.45 pF
    point = copy.deepcopy(POINT)
    point["pair"].update(w=10, l=0.3, nf=2)
    point["load"].update(w=5.73, l=10.5, units_per_side=1)
    point["rdeg"].update(w=1.41, l=2.2)
    point["cdeg"].update(w=11, l=10)
    return point


def test_the_old_20_by_0p3_point_is_rejected_at_ss_hot(tmp_path):
    point = old_plan_point()
    predictions = size.predict(point, size.operating_points(point, tmp_path))
    misses = size.violations(predictions, TARGET)
    assert any(line.startswith("ss_hot: tail Vds only") for line in misses), misses
    assert predictions["ss_hot"]["tail_margin_v"] < size.BUDGET["tail_margin_v"]


def older_violations(predictions):
    # the grid point predates the bottom-code zero budget and misses it (2.83 GHz against 1.99 GHz at tt)
    return [line for line in size.violations(predictions, TARGET) if "bottom-code zero" not in line]


def test_the_sized_point_holds_every_budget_but_the_bottom_code_zero(biases):
    assert older_violations(size.predict(POINT, biases)) == []
    assert any("tt: bottom-code zero" in line for line in size.violations(size.predict(POINT, biases), TARGET))


def test_a_tail_margin_just_under_budget_is_reported(biases):
    predictions = size.predict(POINT, biases)
    predictions["ff_cold"]["tail_margin_v"] = size.BUDGET["tail_margin_v"] - 1e-4
    # fast_high_passives is held through ff_cold until ngspice has shown the two apart
    assert older_violations(predictions) == ["ff_cold: tail Vds only 150 mV above Vdsat, under 150 mV",
                                             "fast_high_passives: tail Vds only 150 mV above Vdsat, under 150 mV"]


def test_the_sizing_holds_the_corners_and_the_six_crossings_under_the_target():
    import dataclasses as dc

    target = dc.replace(TARGET, load_f=45e-15)
    items = size.conditions(target)
    assert [item.name for item in items] == ["tt", "ss_hot", "ff_cold", "slow_cold", "fast_hot_low",
                                             "slow_low_passives", "fast_high_passives", "skewed_sf", "skewed_fs"]
    assert {item.params["cload"] for item in items} == {45e-15}
    assert {size.PROXY[item.name] for item in items[3:]} <= {"tt", "ss_hot", "ff_cold"}


def with_codes(predictions):
    # the ngspice operating points give the end codes alone, so the codes between lie evenly from bottom to top
    for entry in predictions.values():
        entry["codes_peaking_db"] = list(np.linspace(entry["bottom"]["peaking_db"], entry["top"]["peaking_db"], 16))
    return predictions


def crossing_correction(**changes):
    return dict(copy.deepcopy(size.NO_CORRECTION), **changes)


def test_a_crossing_moves_by_its_own_correction_alone(biases):
    predictions = size.predict(POINT, biases)
    floor = TARGET.peaking_top_min_db + size.BUDGET["top_margin_db"]
    shortfall = predictions["ss_hot"]["top"]["peaking_db"] - floor + 0.01
    misses = size.violations(predictions, TARGET, {"slow_low_passives": crossing_correction(top=-shortfall)})
    tops = [line for line in misses if "top-code peaking" in line]
    assert tops == [f"slow_low_passives: top-code peaking {floor - 0.01:.2f} dB under {floor:.2f} dB"]


def test_a_crossing_that_ngspice_ran_takes_its_own_figures(biases):
    predictions = with_codes(size.predict(POINT, biases))
    proxy = predictions["tt"]
    measured = {"codes_peaking_db": list(proxy["codes_peaking_db"]), "tail_margin_v": proxy["tail_margin_v"],
                "current_a": proxy["current_a"]}
    measured["codes_peaking_db"][-1] = 6.0
    merged = size.merge_simulated(predictions, {"skewed_fs": measured})
    assert merged["skewed_fs"]["top"]["peaking_db"] == 6.0
    assert merged["skewed_sf"]["top"]["peaking_db"] == proxy["top"]["peaking_db"]
    misses = [line for line in size.violations(merged, TARGET) if "top-code" in line]
    assert misses == ["skewed_fs: top-code peaking 6.00 dB under 6.50 dB"]


@pytest.mark.parametrize("smallest, missed", [(size.STEP_BUDGET_DB - 1e-4, True), (size.STEP_BUDGET_DB + 1e-4, False)])
def test_a_step_just_past_the_dac_plans_budget(biases, smallest, missed):
    predictions = with_codes(size.predict(POINT, biases))
    codes = list(predictions["tt"]["codes_peaking_db"])
    codes[8] = codes[7] + smallest
    codes[9:] = [value + 1.0 for value in codes[9:]]
    predictions["tt"]["codes_peaking_db"] = codes
    steps = [line for line in size.violations(predictions, TARGET) if line.startswith("tt: smallest peaking step")]
    assert bool(steps) == missed


def test_a_small_miss_moves_the_next_round_by_its_shortfall_and_no_more(biases):
    predictions = with_codes(size.predict(POINT, biases))
    floor = TARGET.peaking_top_min_db + size.BUDGET["top_margin_db"]
    # the model put the top code on its floor; ngspice read it 0.03 dB short
    modelled = copy.deepcopy(predictions["ss_hot"])
    lift = floor - modelled["codes_peaking_db"][-1]
    modelled["codes_peaking_db"] = [value + lift for value in modelled["codes_peaking_db"]]
    simulated = {"codes_peaking_db": list(modelled["codes_peaking_db"]), "tail_margin_v": modelled["tail_margin_v"],
                 "current_a": modelled["current_a"]}
    simulated["codes_peaking_db"][-1] = floor - 0.03
    found = size.overshoot(size.cautious(size.NO_CORRECTION, size.offsets(simulated, modelled)), simulated, TARGET,
                           "ss_hot")
    assert found["top"] == pytest.approx(-0.06)
    assert found["bottom"] == pytest.approx(0.0)
    assert found["tail_margin"] == pytest.approx(0.0)
    assert max(abs(value) for value in found["steps"][:-1]) == pytest.approx(0.0, abs=1e-12)
    assert found["steps"][-1] == pytest.approx(-0.03)


def test_md_at_the_code_15_level_is_far_above_rd_at_every_corner(biases, tmp_path):
    for item in kit.corners():
        bias = biases[(item.name, "top")]
        assert bias.md_ohm > size.BUDGET["md_off_ratio"] * bias.rdeg, item.name
        # the predicted code-15 boost uses MD's operating point; with MD removed it moves by under 0.1 %
        with_md = size.half_circuit(POINT, bias, item)
        without_md = size.half_circuit(POINT, dataclasses.replace(bias, md_gds=1e-30), item)
        assert with_md.boost == pytest.approx(without_md.boost, rel=1e-3)


def test_a_conducting_md_at_code_15_is_reported(biases):
    predictions = size.predict(POINT, biases)
    predictions["ss_hot"]["top"]["md_ohm"] = 9.9 * predictions["ss_hot"]["top"]["rdeg_ohm"]
    assert any("MD at the code-15 level" in line for line in size.violations(predictions, TARGET))


@pytest.fixture(scope="module")
def sampled_offsets(tmp_path_factory):
    item = kit.corner("tt")
    folder = tmp_path_factory.mktemp("offset")
    sigmas = {}
    for code_name, vctl in (("top", 0.0), ("bottom", item.vdd)):
        def sample(seed):
            return devices.offset_sample(POINT, item, vctl, seed, folder / f"{code_name}_{seed}")

        with ThreadPoolExecutor(max_workers=4) as pool:
            values = list(pool.map(sample, range(1, SAMPLES + 1)))
        sigmas[code_name] = float(np.std(values, ddof=1))
    return sigmas


def patched_model(tmp_path, patch_name):
    copy_root = tmp_path / "copy"
    shutil.copytree(ROOT / "busora", copy_root / "busora")
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests" / "faults" / patch_name)], cwd=copy_root, check=True)
    loader = importlib.util.spec_from_file_location(f"patched_{patch_name}", copy_root / "busora" / "model.py")
    module = importlib.util.module_from_spec(loader)
    loader.loader.exec_module(module)
    return module


def model_agrees(biases, sampled_offsets):
    item = kit.corner("tt")
    for code_name, simulated in sampled_offsets.items():
        modelled = size.offset(POINT, biases[("tt", code_name)], item).total_v
        # a 40-sample sigma has about 11 % standard error, so 30 % still catches a factor of 2
        if modelled != pytest.approx(simulated, rel=0.3):
            return False
    return True


def test_the_offset_model_agrees_with_40_mismatch_samples(biases, sampled_offsets):
    assert model_agrees(biases, sampled_offsets), sampled_offsets


def test_an_offset_model_off_by_two_fails_the_comparison(biases, sampled_offsets):
    doubled = {name: 2 * value for name, value in sampled_offsets.items()}
    assert not model_agrees(biases, doubled)


@pytest.mark.xfail(strict=True, reason="busora:miss:offset_model_without_head_term in signoff/pending")
def test_an_offset_model_without_the_head_term_fails_the_comparison(biases, sampled_offsets, tmp_path, monkeypatch):
    monkeypatch.setattr(size, "model", patched_model(tmp_path, "offset_no_head.patch"))
    assert not model_agrees(biases, sampled_offsets)
