import copy
import dataclasses
import json
import shutil

import numpy as np
import pytest

from busora import ROOT, devices, gds, kit, layout, measure, size, spec, tables
from busora.layout import core

TARGET = spec.load(ROOT / "specs" / "ctle_2g.toml")
SECOND = spec.load(ROOT / "specs" / "ctle_1g5.toml")
POINT = json.loads((ROOT / "tests" / "cases" / "sized_point.json").read_text())
DAC = json.loads((ROOT / "tests" / "cases" / "dac_record.json").read_text())
FRACTIONS = DAC["fractions"]


@pytest.fixture(scope="module")
def device_tables(tmp_path_factory):
    return tables.build(tmp_path_factory.mktemp("tables"))[0]


@pytest.fixture(scope="module")
def predictions(device_tables):
    return size.predict(POINT, size.table_biases(POINT, device_tables, FRACTIONS, TARGET), TARGET)


def names_missed(predictions, corrections=None):
    return {entry.name for entry in size.constraints(predictions, TARGET, corrections) if entry.slack < 0}


# the free sizes

def test_the_grid_point_survives_encoding():
    assert size.decode(size.encode(size.GRID_POINT, TARGET), TARGET) == size.GRID_POINT


def test_decoded_sizes_are_snapped_and_legal():
    x = size.encode(size.GRID_POINT, TARGET)
    names = [name for name, *_ in size.VARIABLES]
    x[names.index("pair_finger")] = 3.14159
    x[names.index("tail_finger_pairs")] = 3.4
    x[names.index("cdeg_side")] = 12.3456
    point = size.decode(x, TARGET)
    assert point["pair"]["w"] == pytest.approx(3.14 * 4) and point["pair"]["dummy_w"] == 3.14
    assert point["tail"]["nf"] == 6
    assert point["cdeg"]["w"] == point["cdeg"]["l"] == 12.35
    assert point["tail"]["w"] == pytest.approx(120)
    # the mirror sets 1 mA a side from 20 uA
    assert point["bias"]["w"] == pytest.approx(2 * 120 * 20e-6 / 1e-3)


# each budget just inside and just past its limit

def shifted(predictions, path, value):
    changed = copy.deepcopy(predictions)
    entry = changed
    for key in path[:-1]:
        entry = entry[key]
    entry[path[-1]] = value
    return changed


CASES = [
    ("tt: top-code peaking", ("tt", "top", "peaking_db"), 7.0, +1e-3),
    ("ss_hot: top-code peaking", ("ss_hot", "top", "peaking_db"), 6.5, +1e-3),
    ("ff_cold: bottom-code peaking", ("ff_cold", "bottom", "peaking_db"), 1.5, -1e-3),
    ("ss_hot: tail margin", ("ss_hot", "tail_margin_v"), 0.15, +1e-4),
    ("ss_hot: output pole", ("ss_hot", "top", "output_pole_hz"), 3.5e9, +1e6),
    ("tt: supply current", ("tt", "current_a"), 3e-3, -1e-6),
    ("ss_hot: noise", ("ss_hot", "noise_uvrms"), 235.0, -0.01),
    ("tt: offset at the top code", ("tt", "top", "offset_mv"), 3.5, -1e-3),
    ("tt: offset at the bottom code", ("tt", "bottom", "offset_mv"), 3.5, -1e-3),
]


@pytest.mark.parametrize("name, path, limit, inside", CASES, ids=[case[0] for case in CASES])
def test_each_budget_is_missed_just_past_its_limit(predictions, name, path, limit, inside):
    assert name not in names_missed(shifted(predictions, path, limit + inside))
    assert name in names_missed(shifted(predictions, path, limit - inside))


def test_md_conducting_at_code_15_is_missed_just_under_ten_rd(predictions):
    rdeg = predictions["tt"]["top"]["rdeg_ohm"]
    assert "tt: MD off" not in names_missed(shifted(predictions, ("tt", "top", "md_ohm"), 10.01 * rdeg))
    assert "tt: MD off" in names_missed(shifted(predictions, ("tt", "top", "md_ohm"), 9.99 * rdeg))


@pytest.mark.parametrize("corner", ["tt", "ff_cold"])
def test_a_bottom_code_zero_just_over_its_share_of_the_output_pole_is_missed(predictions, corner):
    name = f"{corner}: bottom-code zero"
    ceiling = size.BUDGET["bottom_zero_ratio"] * predictions[corner]["bottom"]["output_pole_hz"]
    assert name not in names_missed(shifted(predictions, (corner, "bottom", "zero_hz"), ceiling * 0.999))
    assert name in names_missed(shifted(predictions, (corner, "bottom", "zero_hz"), ceiling * 1.001))
    # the output pole moves the ceiling
    lowered = shifted(predictions, (corner, "bottom", "output_pole_hz"), predictions[corner]["bottom"]["zero_hz"] * 2)
    assert name in names_missed(lowered)


@pytest.mark.parametrize("where", [2, 13])
def test_the_smallest_step_is_found_wherever_it_lies(predictions, where):
    peaking = list(np.arange(16) * 0.5)
    for code in range(where + 1, 16):
        peaking[code] -= 0.5 - (size.STEP_BUDGET_DB - 0.001)
    changed = shifted(predictions, ("tt", "codes_peaking_db"), peaking)
    missed = [entry for entry in size.constraints(changed, TARGET) if entry.name == "tt: peaking step"]
    assert missed[0].slack < 0 and f"code {where} to {where + 1}" in missed[0].message
    peaking[where + 1] += 0.002
    assert "tt: peaking step" not in names_missed(shifted(predictions, ("tt", "codes_peaking_db"), peaking))


def test_corrections_move_the_top_code_peaking(predictions):
    top = predictions["tt"]["top"]["peaking_db"]
    shift = dict(size.NO_CORRECTION, top=7.0 - top - 1e-3)
    assert "tt: top-code peaking" in names_missed(predictions, {"tt": shift})
    shift["top"] += 2e-3
    assert "tt: top-code peaking" not in names_missed(predictions, {"tt": shift})


def test_offsets_are_taken_at_the_ends_on_each_step_and_at_the_tails():
    modelled = {"codes_peaking_db": list(np.arange(16) * 0.5), "tail_margin_v": 0.2, "current_a": 2e-3,
                "noise_uvrms": 200.0, "top": {"offset_mv": 3.5}}
    simulated = {"codes_peaking_db": list(modelled["codes_peaking_db"]), "tail_margin_v": 0.18, "current_a": 2.1e-3,
                 "noise_uvrms": 220.0, "offset_top_upper_mv": 4.2}
    simulated["codes_peaking_db"][0] += 0.1
    simulated["codes_peaking_db"][15] -= 0.2
    simulated["codes_peaking_db"][7] += 0.05
    found = size.offsets(simulated, modelled)
    assert found["top"] == pytest.approx(-0.2) and found["bottom"] == pytest.approx(0.1)
    assert found["steps"][0] == pytest.approx(-0.1) and found["steps"][14] == pytest.approx(-0.2)
    assert found["steps"][6] == pytest.approx(0.05) and found["steps"][7] == pytest.approx(-0.05)
    assert found["tail_margin"] == pytest.approx(-0.02) and found["current"] == pytest.approx(0.1e-3)
    assert found["noise"] == pytest.approx(1.1) and found["offset_top"] == pytest.approx(1.2)
    # a corner without mismatch samples leaves the offset model as it is
    del simulated["offset_top_upper_mv"]
    assert size.offsets(simulated, modelled)["offset_top"] == 1.0


def test_the_cautious_correction_keeps_the_worse_offset_either_way():
    first = {"top": -0.3, "bottom": 0.1, "steps": [0.02] * 14 + [-0.01], "tail_margin": -0.02, "current": 1e-4,
             "noise": 1.08, "offset_top": 0.9}
    second = {"top": 0.2, "bottom": -0.1, "steps": [-0.03] * 14 + [0.01], "tail_margin": 0.01, "current": -1e-4,
              "noise": 0.95, "offset_top": 1.25}
    for old, new in ((first, second), (second, first)):
        merged = size.cautious(old, new)
        assert merged["top"] == -0.3 and merged["bottom"] == 0.1
        assert merged["steps"] == [-0.03] * 14 + [-0.01]
        assert merged["tail_margin"] == -0.02 and merged["current"] == 1e-4
        assert merged["noise"] == 1.08 and merged["offset_top"] == 1.25


def held_figures():
    return {"codes_peaking_db": list(np.arange(16) * 0.5), "tail_margin_v": 0.2, "current_a": 2e-3,
            "noise_uvrms": 200.0, "offset_top_upper_mv": 3.0}


def test_a_held_check_leaves_the_correction_as_it_is():
    correction = dict(size.NO_CORRECTION, tail_margin=-0.019, noise=1.02)
    assert size.overshoot(correction, held_figures(), TARGET, "ss_hot") == correction


def test_a_missed_budget_moves_its_correction_on_by_the_shortfall():
    correction = dict(size.NO_CORRECTION, tail_margin=-0.021, top=-0.1, noise=1.02, offset_top=1.2)
    simulated = held_figures()
    simulated["tail_margin_v"] = 0.148
    simulated["codes_peaking_db"][15] = 6.99
    simulated["codes_peaking_db"][9] = 4.11
    simulated["noise_uvrms"] = 240.0
    simulated["offset_top_upper_mv"] = 3.6
    found = size.overshoot(correction, simulated, TARGET, "tt")
    assert found["tail_margin"] == pytest.approx(-0.023)
    # tt's top floor is 6 + 1 dB
    assert found["top"] == pytest.approx(-0.11)
    # step 8 to 9 is 0.11 dB and step 9 to 10 0.89 dB, both held; step 14 to 15 is -0.01 dB, 0.11 dB short
    assert found["steps"][8] == 0.0 and found["steps"][9] == 0.0
    assert found["steps"][14] == pytest.approx(-0.11)
    assert found["noise"] == pytest.approx(1.02 * 240 / 235)
    assert found["offset_top"] == pytest.approx(1.2 * 3.6 / 3.5)
    assert found["bottom"] == 0.0 and found["current"] == 0.0
    # the input is left as it was
    assert correction["tail_margin"] == -0.021


def test_a_tail_margin_correction_moves_the_budget(predictions):
    margin = predictions["ss_hot"]["tail_margin_v"]
    shift = dict(size.NO_CORRECTION, tail_margin=0.15 - margin - 1e-4)
    assert "ss_hot: tail margin" in names_missed(predictions, {"ss_hot": shift})
    shift["tail_margin"] += 2e-4
    assert "ss_hot: tail margin" not in names_missed(predictions, {"ss_hot": shift})


def test_a_noise_correction_scales_the_noise_model(predictions):
    noise = predictions["ss_hot"]["noise_uvrms"]
    shift = dict(size.NO_CORRECTION, noise=235.0 / noise * 1.001)
    assert "ss_hot: noise" in names_missed(predictions, {"ss_hot": shift})
    shift["noise"] = 235.0 / noise * 0.999
    assert "ss_hot: noise" not in names_missed(predictions, {"ss_hot": shift})


def test_an_offset_correction_scales_the_top_code_alone(predictions):
    top = predictions["tt"]["top"]["offset_mv"]
    shift = dict(size.NO_CORRECTION, offset_top=3.5 / top * 1.001)
    missed = names_missed(predictions, {"tt": shift})
    assert "tt: offset at the top code" in missed and "tt: offset at the bottom code" not in missed
    shift["offset_top"] = 3.5 / top * 0.999
    assert "tt: offset at the top code" not in names_missed(predictions, {"tt": shift})


def test_the_check_holds_the_sampled_offset_at_the_upper_end_of_its_interval(predictions):
    simulated = {name: {"codes_peaking_db": entry["codes_peaking_db"], "tail_margin_v": entry["tail_margin_v"],
                        "current_a": entry["current_a"], "noise_uvrms": entry["noise_uvrms"]}
                 for name, entry in predictions.items()}
    simulated["tt"].update(offset_top_mv=3.0, offset_top_upper_mv=3.501)
    missed = {entry.name for entry in size.constraints(size.merge_simulated(predictions, simulated), TARGET)
              if entry.slack < 0}
    assert "tt: offset at the top code" in missed
    simulated["tt"]["offset_top_upper_mv"] = 3.499
    missed = {entry.name for entry in size.constraints(size.merge_simulated(predictions, simulated), TARGET)
              if entry.slack < 0}
    assert "tt: offset at the top code" not in missed


def test_the_upper_end_of_a_sigma_follows_the_chi_square_law():
    # 40 samples of sigma 1: chi-square 2.5 % point of 39 degrees of freedom is 23.654, sqrt(39 / 23.654) = 1.2840
    values = np.tile([-1.0, 1.0], 20) * np.sqrt(39 / 40)
    sigma, upper = size.sigma_upper(values)
    assert sigma == pytest.approx(1.0) and upper == pytest.approx(1.2840, abs=2e-4)
    # 200 samples: sqrt(199 / 161.826) = 1.1089
    sigma, upper = size.sigma_upper(np.tile([-1.0, 1.0], 100) * np.sqrt(199 / 200))
    assert upper == pytest.approx(1.1089, abs=2e-4)


@pytest.mark.parametrize("values", [[], [1e-3], [1e-3, float("nan"), 2e-3], [[1e-3, 2e-3], [3e-3, 4e-3]]])
def test_a_sigma_of_too_few_or_garbled_samples_fails(values):
    with pytest.raises(size.SizingError):
        size.sigma_upper(values)


def test_the_layout_is_rated_for_the_measured_current_where_it_exceeds_the_model():
    model = {"tt": {"current_a": 1.70e-3}, "ss_hot": {"current_a": 1.704e-3}}
    measured = {"tt": {"current_a": 1.819e-3}, "ff_cold": {"current_a": 1.835e-3}}
    currents = layout.branch_currents({"predictions": model, "verification": measured})
    assert currents["side_a"] == pytest.approx((1.835e-3 - 20e-6) / 2)
    assert currents["from"] == "the ngspice check at ff_cold"
    # and the model where it is the larger
    currents = layout.branch_currents({"predictions": measured, "verification": model})
    assert currents["side_a"] == pytest.approx((1.835e-3 - 20e-6) / 2)
    assert currents["from"] == "the model at ff_cold"
    point = json.loads((ROOT / "tests" / "cases" / "minimised_point.json").read_text())
    plain = core.draw(point, layout.branch_currents({"predictions": model}))
    rated = core.draw(point, layout.branch_currents({"predictions": model, "verification": measured}))
    widest = {}
    for name, script in (("plain", plain), ("rated", rated)):
        vdd = [entry for entry in script.rated if entry["path"] == "vdd" and entry["layer"] == "metal3"]
        widest[name] = max(min(entry["box"][2] - entry["box"][0], entry["box"][3] - entry["box"][1]) for entry in vdd)
        assert max(entry["current_a"] for entry in vdd) == pytest.approx(
            2 * layout.branch_currents({"predictions": model} if name == "plain" else
                                       {"predictions": model, "verification": measured})["side_a"])
    assert widest["rated"] > widest["plain"]


def test_the_sizing_draws_its_point_at_the_corrected_current(predictions):
    shift = dict(size.NO_CORRECTION, current=0.2e-3)
    expected = (predictions["ss_hot"]["current_a"] + 0.2e-3 - 20e-6) / 2
    assert size.currents(predictions, {"ss_hot": shift})["side_a"] == pytest.approx(expected)
    assert size.currents(predictions)["side_a"] < expected - 0.05e-3


def test_the_binding_budgets_come_in_order_of_slack_either_way():
    first, second = size.Constraint("a", 0.3, "a"), size.Constraint("b", -0.2, "b")
    assert [entry.name for entry in size.binding([first, second])] == ["b", "a"]
    assert [entry.name for entry in size.binding([second, first])] == ["b", "a"]


# the range of targets

RANGE_CASES = [(key, low, high) for key, low, high, *_ in size.RANGE]


@pytest.mark.parametrize("key, low, high", RANGE_CASES, ids=[case[0] for case in RANGE_CASES])
def test_a_target_just_outside_the_range_is_refused(key, low, high):
    for value in (low, high):
        size.check_range(dataclasses.replace(TARGET, **{key: value}))
    for value in (low * 0.99, high * 1.01):
        with pytest.raises(size.SizingError, match=f"{key} = .* lies outside the sized range"):
            size.check_range(dataclasses.replace(TARGET, **{key: value}))


def test_a_top_peaking_of_20_db_is_refused_by_name():
    with pytest.raises(size.SizingError, match="peaking_top_min_db = 20 dB"):
        size.size(dataclasses.replace(TARGET, peaking_top_min_db=20.0), "unused")


def test_the_string_levels_follow_the_tap_shares():
    item = kit.corner("tt")
    assert item.vdd == 1.8
    shares = [0.5] + [0.45 - 0.01 * tap for tap in range(13)]
    levels = size.string_levels(shares, 0.7, item)
    # 0.7 V + 0.5 x (1.8 V - 0.7 V)
    assert levels[0] == pytest.approx(1.25)
    assert len(levels) == 15 and levels[-1] == 0.0
    with pytest.raises(size.SizingError, match="14 tap shares"):
        size.string_levels(shares[:-1], 0.7, item)
    for share in (1.0, 0.0):
        with pytest.raises(size.SizingError, match="between 0 and 1"):
            size.string_levels([share] + shares[1:], 0.7, item)


# the optimiser

def test_a_target_the_optimiser_cannot_meet_names_its_binding_budget(tmp_path, monkeypatch):
    monkeypatch.setattr(size, "GENERATIONS", 5)
    monkeypatch.setattr(size, "REFINE_PASSES", 1)
    # 9 dB at 1.5 GHz into 60 fF from 1.5 mA needs a load too small for the peaking
    target = dataclasses.replace(TARGET, nyquist_hz=1.5e9, load_f=60e-15, peaking_top_min_db=9.0,
                                 peaking_bottom_max_db=0.5, current_budget_a=1.5e-3)
    with pytest.raises(size.SizingError, match="the binding one is ss_hot: output pole"):
        size.size(target, tmp_path)


def grid_budgets(monkeypatch):
    # the grid sizing held no step, noise or bottom-code zero budget
    monkeypatch.setitem(size.BUDGET, "noise_v", 1.0)
    monkeypatch.setitem(size.BUDGET, "bottom_zero_ratio", 1e3)
    monkeypatch.setattr(size, "STEP_BUDGET_DB", -10.0)


@pytest.mark.xfail(strict=True, reason="busora:miss:signed_off_point_under_kit_behaviour: under device tables run "
                   "with the kit's ngspice behaviour the point's tt offset is 3.51 mV, over the 3.5 mV budget")
def test_the_signed_off_point_lies_under_the_grid_budgets(device_tables, monkeypatch):
    grid_budgets(monkeypatch)
    problem = size.Problem(TARGET, device_tables, DAC)
    named = size.encode(json.loads((ROOT / "tests" / "cases" / "signed_off_point.json").read_text()), TARGET)
    assert problem.cost(named) < 1e6


@pytest.fixture
def grid_problem(device_tables, monkeypatch):
    grid_budgets(monkeypatch)
    problem = size.Problem(TARGET, device_tables, DAC)
    start = size.encode(size.GRID_POINT, TARGET)
    # a point the optimiser must beat: the first point sized at the nine conditions (commit 33fcca2), smaller than
    # the grid point
    named = size.encode(json.loads((ROOT / "tests" / "cases" / "nine_conditions_point.json").read_text()), TARGET)
    return monkeypatch, problem, start, named


def beats(problem, found, named):
    return problem.cost(found) < problem.cost(named)


def test_the_named_point_lies_under_the_grid_budgets_and_below_the_start(grid_problem):
    _, problem, start, named = grid_problem
    assert problem.cost(named) < problem.cost(start) < 1e6


def test_the_optimiser_from_the_grid_point_beats_the_named_point(grid_problem):
    patch, problem, start, named = grid_problem
    patch.setattr(size, "GENERATIONS", 10)
    assert beats(problem, size.refine(problem, size.minimise(problem, start)), named)


def test_an_optimiser_that_never_leaves_its_start_fails(grid_problem):
    _, problem, start, named = grid_problem
    assert not beats(problem, start, named)


def test_an_optimiser_that_stops_at_the_named_point_fails(grid_problem):
    _, problem, _, named = grid_problem
    assert not beats(problem, named, named)


@pytest.fixture(scope="module")
def second(tmp_path_factory):
    # 40 mismatch samples and 30 generations a round keep the suite's time; the signed-off target's build runs
    # the full 200 samples and 60 generations
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(size, "OFFSET_SAMPLES", 40)
        patch.setattr(size, "GENERATIONS", 30)
        return size.size(SECOND, tmp_path_factory.mktemp("second"))


def test_the_second_target_is_sized_within_300_ngspice_runs_and_its_mismatch_samples(second):
    assert second["cost"]["ngspice_runs"] - second["cost"]["mismatch_runs"] <= 300
    # only a round whose point held every other budget samples the offset, and the kept point always does
    sampled = [entry["offset_top_mv"] is not None for entry in second["history"]]
    assert sampled[-1]
    assert second["cost"]["mismatch_runs"] == sum(sampled) * 40
    assert second["cost"]["evaluations"] > 0
    # the DAC's gradings are counted apart: the maps, the string's sweeps and its current at nine conditions
    assert 0 < second["cost"]["dac_ngspice_runs"] <= (second["rounds"] + 1) * 120


def test_the_second_target_holds_its_peaking_in_ngspice(second, tmp_path):
    for item in size.corners(SECOND):
        for vctl, check in ((item.vdd, lambda value: value <= SECOND.peaking_bottom_max_db),
                            (size.TOP_VCTL, lambda value: value >= SECOND.peaking_top_min_db)):
            frequency, response = devices.response(second["devices"], item, vctl, tmp_path / f"{item.name}_{vctl:g}")
            peaking = (measure.gain_db_at(frequency, response, SECOND.nyquist_hz)
                       - measure.gain_db_at(frequency, response, measure.LOW_HZ))
            assert check(peaking), (item.name, vctl, peaking)


def test_the_second_target_draws(second, tmp_path):
    # a missing magic must fail this test, never skip it
    assert shutil.which("magic") is not None, "magic is not installed"
    currents = layout.branch_currents(second)
    path = layout.build(second["devices"], currents, second["dac"], tmp_path)
    _, top = gds.read_cell(gds.klayout_db(), path, "ctle")
    box = top.dbbox()
    drawn = box.width() * box.height()
    assert layout.area_um2(second["devices"], currents, second["dac"]) == pytest.approx(drawn, rel=1e-3)
    assert second["area_um2"] == pytest.approx(drawn, rel=1e-3)
