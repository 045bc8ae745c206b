from busora import crossings


def test_a_step_just_under_the_dac_plan_budget_is_a_miss():
    assert crossings.budget_misses({"peak_step_min_db": 0.0999})
    assert crossings.budget_misses({"peak_step_min_db": 0.1}) == []


def test_a_bench_without_the_step_has_no_budget_miss():
    assert crossings.budget_misses({"idd_max_ma": 1.6}) == []


def test_the_study_holds_the_same_step_budget():
    from busora import dac

    assert dac.BUDGET["step_db"] == crossings.STEP_BUDGET_DB == 0.1
