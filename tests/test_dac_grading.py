import pytest

from busora import dac, dac_string, size

AIM = dac.STEP_AIM_DB


def candidate(current_a, area, reached):
    return (area, reached, {"current_a": current_a})


def test_a_string_just_under_the_aim_is_refused():
    with pytest.raises(dac_string.ShortGrading,
                       match=r"no graded string reaches the 0.125 dB step aim \(0.1249 dB at 18 uA\)") as refusal:
        dac_string.least_graded([candidate(18e-6, 600.0, AIM - 1e-4)])
    assert refusal.value.point["current_a"] == 18e-6


@pytest.mark.parametrize("order", [1, -1])
def test_a_refusal_carries_the_nearest_string_in_either_order(order):
    found = [candidate(18e-6, 500.0, 0.11), candidate(12e-6, 700.0, 0.12)]
    with pytest.raises(dac_string.ShortGrading) as refusal:
        dac_string.least_graded(found[::order])
    assert refusal.value.point["current_a"] == 12e-6
    assert refusal.value.tried[0]["map_step_db"] == 0.12 and len(refusal.value.tried) == 2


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


def test_no_grading_at_all_is_refused_without_a_string():
    with pytest.raises(dac.DacError, match="no grading") as refusal:
        dac_string.least_graded([])
    assert not isinstance(refusal.value, dac_string.ShortGrading)


def grading(reached):
    """A stand-in for dac_string.size at one current: a step on the maps for each current, a short grading that
    dac_string refuses, or no grading at all."""
    def grade(current):
        value = reached[current]
        if value is None:
            raise dac.DacError("no string resistance gives a graded string")
        if value < AIM:
            short = dac_string.ShortGrading("short", {"current_a": current}, [])
            short.info = {"map_step_db": value, "fractions": []}
            raise short
        return {"current_a": current}, {"map_step_db": value, "fractions": []}
    return grade


def test_the_sizing_grades_the_highest_current_first():
    point, info = size.graded_string(grading({18e-6: 0.13, 15e-6: 0.2, 12e-6: 0.2}))
    assert point["current_a"] == 18e-6 and info["refused"] == [] and not info["short"]


@pytest.mark.parametrize("miss", [AIM - 1e-4, None])
def test_a_grading_under_the_aim_or_refused_is_graded_again_at_the_next_current(miss):
    point, info = size.graded_string(grading({18e-6: miss, 15e-6: AIM, 12e-6: 0.2}))
    assert point["current_a"] == 15e-6 and not info["short"]
    assert len(info["refused"]) == 1 and info["refused"][0].startswith("18 uA")


def test_a_grading_stand_in_that_returns_under_the_aim_is_refused_too():
    def grade(current):
        return {"current_a": current}, {"map_step_db": AIM - 1e-4 if current == 18e-6 else 0.2, "fractions": []}

    point, info = size.graded_string(grade)
    assert point["current_a"] == 15e-6 and info["refused"] == ["18 uA: 0.1249 dB under the 0.125 dB step aim"]


@pytest.mark.parametrize("reached", [(0.11, 0.12), (0.12, 0.11)])
def test_where_no_current_reaches_the_aim_the_nearest_comes_back_short(reached):
    point, info = size.graded_string(grading({18e-6: reached[0], 15e-6: None, 12e-6: reached[1]}))
    assert info["short"] and info["map_step_db"] == 0.12
    assert point["current_a"] == (18e-6 if reached[0] == 0.12 else 12e-6)
    assert len(info["refused"]) == 3


def test_the_sizing_stops_when_no_current_grades_at_all():
    with pytest.raises(size.SizingError, match="18 uA: no string resistance gives a graded string; 15 uA"):
        size.graded_string(grading({18e-6: None, 15e-6: None, 12e-6: None}))


class Map:
    def __init__(self, vdd, bottom, top):
        self.vdd, self.bottom, self.top = vdd, bottom, top

    def __call__(self, level):
        return self.top if level == 0.0 else self.bottom


@pytest.mark.parametrize("order", [1, -1])
def test_the_corner_of_least_span_is_found_in_either_order(order):
    spans = [("tt", Map(1.8, 0.3, 7.7)), ("ss_hot", Map(1.62, 1.4, 8.4)), ("ff_cold", Map(1.98, 0.06, 6.59)),
             ("slow_low_passives", Map(1.62, 0.9, 6.0))]
    assert size.least_span(dict(spans[::order])) == "ff_cold"


def test_maps_without_a_corner_fail():
    with pytest.raises(size.SizingError, match="none of the specification's corners"):
        size.least_span({"slow_cold": Map(1.62, 0.3, 8.0)})


def test_a_short_grading_raises_the_top_floor_by_every_steps_shortfall():
    correction = dict(size.NO_CORRECTION, top=-0.1)
    moved = size.short_grading_correction(correction, {"map_step_db": AIM - 0.014}, AIM)
    assert moved["top"] == pytest.approx(-0.1 - 15 * 0.014)
    assert correction["top"] == -0.1
    assert size.short_grading_correction(correction, {"map_step_db": AIM}, AIM)["top"] == -0.1


def test_the_study_checks_a_short_string_in_full_and_lists_its_refusal(tmp_path, monkeypatch):
    from busora import study

    class Version:
        def size(self, *arguments):
            short = dac_string.ShortGrading("no graded string reaches the 0.125 dB step aim (0.1108 dB at 18 uA)",
                                            {"current_a": 18e-6}, [])
            short.info = {"map_step_db": 0.1108}
            raise short

        def netlist(self, point, source):
            return "* string\n"

        def area_um2(self, point):
            return 655.0

    sizing = tmp_path / "sizing.json"
    sizing.write_text('{"devices": {}}')
    monkeypatch.setattr(study.netlist, "render_core", lambda core, source: "* core\n")
    monkeypatch.setattr(dac, "peaking_maps", lambda *arguments: {})
    monkeypatch.setattr(study, "module", lambda version: Version())
    monkeypatch.setattr(dac, "evaluate", lambda *arguments: {"misses": ["top code 6.03 dB at slow_low_passives"]})
    result = study.run(sizing, tmp_path / "out", versions=("string",))
    entry = result["versions"]["string"]
    assert entry["sized"] and entry["sizing"]["map_step_db"] == 0.1108
    assert entry["misses"] == ["no graded string reaches the 0.125 dB step aim (0.1108 dB at 18 uA)",
                               "top code 6.03 dB at slow_low_passives"]
    assert result["choice"] is None
