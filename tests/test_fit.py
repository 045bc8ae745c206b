import math
import tomllib

import numpy as np
import pytest
from scipy import optimize

from busora import ROOT, fit, predict

SWEEP_HZ = 1e5 * 10 ** (np.arange(348) / 40)
LIMITS = {row["name"]: row for row in tomllib.loads((ROOT / "signoff" / "ctle.limits.toml").read_text())["spec"]}


def response(gain, zero_hz, pole_hz, output_pole_hz, frequency=SWEEP_HZ):
    return fit.PoleZero(gain, zero_hz, pole_hz, output_pole_hz).response(frequency)


def shared(frequency=SWEEP_HZ):
    # what every code shares above its doublet: one more pole and some delay
    return np.exp(-2j * math.pi * frequency * 3e-12) / (1 + 1j * frequency / 15e9)


def as_figures(found):
    return {"dc_gain_db": found.gain_db, "zero_hz": found.zero_hz, "pole_hz": found.pole_hz, "peaking_db": 0.0}


def test_a_known_response_is_recovered_within_one_percent():
    found = fit.fit(SWEEP_HZ, response(1.8, 250e6, 700e6, 6e9))
    assert found.gain == pytest.approx(1.8, rel=0.01)
    assert found.zero_hz == pytest.approx(250e6, rel=0.01)
    assert found.pole_hz == pytest.approx(700e6, rel=0.01)
    assert found.output_pole_hz == pytest.approx(6e9, rel=0.01)


def test_a_response_against_its_top_code_is_recovered_within_one_percent():
    top = response(0.8, 220e6, 650e6, 5e9) * shared()
    low = response(1.9, 2.4e9, 2.9e9, 5e9) * shared()
    found = fit.fit_relative(SWEEP_HZ, low, top, fit.PoleZero(0.8, 220e6, 650e6, 5e9))
    assert found.gain == pytest.approx(1.9, rel=0.01)
    assert found.zero_hz == pytest.approx(2.4e9, rel=0.01)
    assert found.pole_hz == pytest.approx(2.9e9, rel=0.01)


def test_a_response_with_zero_and_pole_swapped_does_not_fit_as_the_original():
    original = {"dc_gain_db": 20 * math.log10(1.8), "zero_hz": 250e6, "pole_hz": 700e6, "peaking_db": 0.0}
    found = fit.fit(SWEEP_HZ, response(1.8, 700e6, 250e6, 6e9))
    assert found.zero_hz == pytest.approx(700e6, rel=0.01)
    assert found.pole_hz == pytest.approx(250e6, rel=0.01)
    error = predict.errors(original, as_figures(found))
    assert error["zero_error_pct"] > LIMITS["prediction_zero_real"]["max"]
    assert error["pole_error_pct"] > LIMITS["prediction_pole_real"]["max"]


def test_a_response_with_a_factor_of_two_pi_fails_the_comparison():
    # the zero and both poles in rad/s where the prediction has hertz
    predicted = {"dc_gain_db": 20 * math.log10(1.8), "zero_hz": 250e6, "pole_hz": 700e6, "peaking_db": 0.0}
    scale = 2 * math.pi
    found = fit.fit(SWEEP_HZ, response(1.8, 250e6 * scale, 700e6 * scale, 6e9 * scale), high_hz=fit.WIDE_HZ)
    error = predict.errors(predicted, as_figures(found))
    assert error["zero_error_pct"] > LIMITS["prediction_zero_real"]["max"]
    assert error["pole_error_pct"] > LIMITS["prediction_pole_real"]["max"]
    assert error["gain_error_db"] < LIMITS["prediction_gain_real"]["max"]


def test_a_response_that_one_zero_and_two_poles_cannot_follow_fails():
    # a third pole inside the band
    with pytest.raises(fit.FitError, match="miss the response"):
        fit.fit(SWEEP_HZ, response(1.8, 250e6, 700e6, 6e9) / (1 + 1j * SWEEP_HZ / 900e6))


def rippled(depth_db):
    # a ripple of depth_db that alternates from one point to the next, which no zero and two poles can follow
    sign = np.where(np.arange(SWEEP_HZ.size) % 2 == 0, 1.0, -1.0)
    return response(1.8, 250e6, 700e6, 6e9) * 10 ** (sign * depth_db / 20)


def test_a_ripple_just_under_the_misfit_limit_fits_at_its_worst_point():
    found = fit.fit(SWEEP_HZ, rippled(0.98 * fit.MISFIT_DB))
    assert found.misfit_db == pytest.approx(0.98 * fit.MISFIT_DB, abs=0.005)
    assert found.zero_hz == pytest.approx(250e6, rel=0.01) and found.pole_hz == pytest.approx(700e6, rel=0.01)


def test_a_ripple_just_over_the_misfit_limit_fails():
    with pytest.raises(fit.FitError, match="miss the response"):
        fit.fit(SWEEP_HZ, rippled(1.02 * fit.MISFIT_DB))


def test_the_fit_takes_the_least_worst_point_where_least_squares_leaves_the_top_of_the_band_behind():
    # a third pole at 8 GHz bends the top of the band, which the many flat points below 100 MHz outvote
    values = response(1.2, 180e6, 600e6, 2.5e9) / (1 + 1j * SWEEP_HZ / 8e9)
    f, h = fit._band(SWEEP_HZ, values, fit.LOW_HZ, fit.HIGH_HZ)
    squares = min((optimize.least_squares(fit._residual, start, args=(f, h), method="lm") for start in fit._starts(f, h)),
                  key=lambda result: result.cost)
    found = fit.fit(SWEEP_HZ, values)
    assert max(found.misfit_db / fit.MISFIT_DB, found.misfit_degrees / fit.MISFIT_DEGREES) < fit._worst(squares.x, f, h)


@pytest.mark.parametrize("garble, message", [
    (lambda f, h: (f, np.where(np.arange(f.size) == 50, np.nan, h)), "not finite"),
    (lambda f, h: (f[::-1], h), "positive and rising"),
    (lambda f, h: (f[:40], h[:40]), "does not cover|fewer than"),
    (lambda f, h: (f, -h), "inverted or dead"),
    (lambda f, h: (f, h[:-1]), "differ in shape"),
    (lambda f, h: (f, np.zeros_like(h)), "inverted or dead|zero"),
])
def test_a_garbled_response_fails(garble, message):
    frequency, values = garble(SWEEP_HZ, response(1.8, 250e6, 700e6, 6e9))
    with pytest.raises(fit.FitError, match=message):
        fit.fit(frequency, values)


def test_a_missing_reference_response_fails():
    with pytest.raises(fit.FitError):
        top = response(0.8, 220e6, 650e6, 5e9)
        fit.fit_relative(SWEEP_HZ, top, np.array([]), fit.fit(SWEEP_HZ, top))
