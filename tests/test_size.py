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
    assert older_violations(predictions) == ["ff_cold: tail Vds only 150 mV above Vdsat, under 150 mV"]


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
