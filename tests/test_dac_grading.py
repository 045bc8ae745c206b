import pytest

from busora import dac, dac_string, size

AIM = dac.STEP_AIM_DB


def candidate(current_a, area, reached):
    return (area, reached, {"current_a": current_a})


def test_a_string_just_under_the_aim_is_refused():
    with pytest.raises(dac.DacError, match=r"no graded string reaches the 0.125 dB step aim \(0.1249 dB at 18 uA\)"):
        dac_string.least_graded([candidate(18e-6, 600.0, AIM - 1e-4)])


def test_a_string_at_the_aim_is_taken():
    point, tried = dac_string.least_graded([candidate(18e-6, 600.0, AIM)])
    assert point["current_a"] == 18e-6 and tried[0]["map_step_db"] == AIM


@pytest.mark.parametrize("order", [1, -1])
def test_the_least_area_that_reaches_the_aim_is_taken_in_either_order(order):
    found = [candidate(18e-6, 500.0, AIM - 0.01), candidate(15e-6, 640.0, AIM + 0.01), candidate(12e-6, 700.0, 0.2)]
    point, tried = dac_string.least_graded(found[::order])
    assert point["current_a"] == 15e-6
    assert tried[0] == {"current_a": 15e-6, "area_um2": 640.0, "map_step_db": AIM + 0.01}
    assert len(tried) == 3


def test_no_grading_at_all_is_refused():
    with pytest.raises(dac.DacError, match="no grading"):
        dac_string.least_graded([])


def grading(reached):
    """A stand-in for dac_string.size at one current: a step on the maps for each current, or a refusal."""
    def grade(current):
        value = reached[current]
        if value is None:
            raise dac.DacError("no string resistance gives a graded string")
        return {"current_a": current}, {"map_step_db": value, "fractions": []}
    return grade


def test_the_sizing_grades_the_highest_current_first():
    point, info = size.graded_string(grading({18e-6: 0.13, 15e-6: 0.2, 12e-6: 0.2}))
    assert point["current_a"] == 18e-6 and info["refused"] == []


@pytest.mark.parametrize("miss", [AIM - 1e-4, None])
def test_a_grading_under_the_aim_or_refused_is_graded_again_at_the_next_current(miss):
    point, info = size.graded_string(grading({18e-6: miss, 15e-6: AIM, 12e-6: 0.2}))
    assert point["current_a"] == 15e-6
    assert len(info["refused"]) == 1 and info["refused"][0].startswith("18 uA")


def test_the_sizing_stops_when_no_current_reaches_the_aim():
    with pytest.raises(size.SizingError, match="18 uA: 0.1249 dB under the 0.125 dB step aim; 15 uA: no string"):
        size.graded_string(grading({18e-6: AIM - 1e-4, 15e-6: None, 12e-6: 0.1}))
