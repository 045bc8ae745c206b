import json

import pytest

from busora import rating
from busora.rating import Rated, RatingError


def record(current_a, layer="metal2"):
    return Rated("dac", layer, [0.0, 0.0, 1.0, 0.4], current_a)


def test_a_dac_record_just_under_the_dac_current_is_reported():
    records = [record(24e-6 * (1 - 0.011)), record(24e-6 * (1 - 0.009))]
    problems = rating._series_problems(records, 24e-6)
    assert len(problems) == 1 and "less than the 0.024 mA the DAC draws" in problems[0]


def test_each_dac_record_is_rated_for_the_larger_of_its_listing_and_the_dac_current():
    low, high = record(20e-6), record(30e-6)
    rating._series_problems([low, high], 25e-6)
    assert low.check_a == pytest.approx(25e-6) and high.check_a == pytest.approx(30e-6)
    low, high = record(20e-6), record(30e-6)
    rating._series_problems([high, low], 25e-6)
    assert low.check_a == pytest.approx(25e-6) and high.check_a == pytest.approx(30e-6)


def test_no_dac_record_is_reported():
    assert rating._series_problems([], 24e-6) == ["nothing rated on the dac path"]


def test_the_dac_current_is_read_from_the_sizing(tmp_path):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps({"dac": {"current_max_a": 2.4e-5}}))
    assert rating.dac_current(path) == pytest.approx(2.4e-5)


@pytest.mark.parametrize("content", [{}, {"dac": {}}, {"dac": {"current_max_a": -1.0}}, {"dac": {"current_max_a": "x"}}])
def test_a_missing_or_garbled_dac_current_fails(tmp_path, content):
    path = tmp_path / "sizing.json"
    path.write_text(json.dumps(content))
    with pytest.raises(RatingError):
        rating.dac_current(path)
