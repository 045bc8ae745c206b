from busora import crossings


def test_a_step_just_under_the_dac_plan_budget_is_a_miss():
    assert crossings.budget_misses({"peak_step_min_db": 0.0999})
    assert crossings.budget_misses({"peak_step_min_db": 0.1}) == []


def test_a_bench_without_the_step_has_no_budget_miss():
    assert crossings.budget_misses({"idd_max_ma": 1.6}) == []


def study_figures(step_db):
    return {"step_min_db": step_db, "step_min_at": "ff_cold, code 14 to 15", "bottom_max_db": 1.0,
            "bottom_max_at": "ss_hot", "top_min_db": 7.0, "top_min_at": "tt", "alone_share_min": 0.8,
            "current_max_a": 30e-6, "settle_s": {}}


def test_the_study_misses_a_step_just_under_0_1_db_as_the_crossings_do():
    from busora import dac

    assert dac.budget_misses(study_figures(0.0999)) == [
        "in-circuit step 0.0999 dB at ff_cold, code 14 to 15, under 0.1 dB"]
    assert dac.budget_misses(study_figures(0.1)) == []
    assert crossings.budget_misses({"peak_step_min_db": 0.0999})
