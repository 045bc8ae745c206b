import math
from dataclasses import dataclass

import numpy as np
from scipy import optimize

LOW_HZ = 1e6
HIGH_HZ = 2e9
WIDE_HZ = 20e9
LEAST_POINTS = 20
# a response that a zero and two real poles cannot follow within this is not a CTLE response
MISFIT_DB = 0.5
MISFIT_DEGREES = 5.0


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class PoleZero:
    """gain (1 + s/wz) / ((1 + s/wp) (1 + s/wo)), with the poles in rising order."""

    gain: float
    zero_hz: float
    pole_hz: float
    output_pole_hz: float
    misfit_db: float = 0.0
    misfit_degrees: float = 0.0

    def response(self, frequency_hz):
        f = np.asarray(frequency_hz, dtype=float)
        return (self.gain * (1 + 1j * f / self.zero_hz)
                / ((1 + 1j * f / self.pole_hz) * (1 + 1j * f / self.output_pole_hz)))

    @property
    def gain_db(self):
        return 20 * math.log10(self.gain)


def _model(x, f):
    gain, zero, pole, output = np.exp(x)
    return gain * (1 + 1j * f / zero) / ((1 + 1j * f / pole) * (1 + 1j * f / output))


def _residual(x, f, h):
    # complex log of the ratio: log magnitude and phase in radians, weighted alike
    ratio = np.log(_model(x, f) / h)
    return np.concatenate([ratio.real, ratio.imag])


def _linear_start(f, h):
    """Levy's linearised fit of (b0 + b1 x) / (1 + a1 x + a2 x^2) in x = jf/fmax, or None without two real poles."""
    x = 1j * f / f[-1]
    rows = np.column_stack([np.ones_like(x), x, -h * x, -h * x * x])
    matrix = np.vstack([rows.real, rows.imag])
    target = np.concatenate([h.real, h.imag])
    (b0, b1, a1, a2), *_ = np.linalg.lstsq(matrix, target, rcond=None)
    if b0 <= 0 or b1 <= 0 or a2 <= 0:
        return None
    roots = np.roots([a2, a1, 1.0])
    if np.any(np.abs(roots.imag) > 1e-9 * np.abs(roots)) or np.any(roots.real >= 0):
        return None
    poles = np.sort(-roots.real) * f[-1]
    return np.log([b0, b0 / b1 * f[-1], poles[0], poles[1]])


def _starts(f, h):
    gain = abs(h[0])
    found = []
    linear = _linear_start(f, h)
    if linear is not None:
        found.append(linear)
    for zero in (1e7, 1e8, 1e9):
        for ratio in (1.5, 4.0):
            for output in (3e9, 1e10):
                found.append(np.log([gain, zero, zero * ratio, max(output, 2 * zero * ratio)]))
    return found


def _band(frequency_hz, response, low_hz, high_hz):
    f = np.asarray(frequency_hz, dtype=float)
    h = np.asarray(response, dtype=complex)
    if f.ndim != 1 or f.shape != h.shape:
        raise FitError("frequency and response differ in shape")
    if not (np.all(np.isfinite(f)) and np.all(np.isfinite(h))):
        raise FitError("the response holds a value that is not finite")
    if np.any(np.diff(f) <= 0) or f[0] <= 0:
        raise FitError("frequencies are not positive and rising")
    band = (f >= low_hz * (1 - 1e-9)) & (f <= high_hz * (1 + 1e-9))
    if np.count_nonzero(band) < LEAST_POINTS:
        raise FitError(f"{np.count_nonzero(band)} points between {low_hz:g} and {high_hz:g} Hz, "
                       f"fewer than {LEAST_POINTS}")
    if f[band][0] > low_hz * 1.5 or f[band][-1] < high_hz / 1.5:
        raise FitError(f"the sweep {f[0]:g} to {f[-1]:g} Hz does not cover {low_hz:g} to {high_hz:g} Hz")
    f, h = f[band], h[band]
    if np.any(np.abs(h) == 0):
        raise FitError("the response is zero at some frequency")
    if h[0].real <= 0:
        raise FitError(f"the low-frequency response has a real part of {h[0].real:.4g}, so it is inverted or dead")
    return f, h


def _misfit(ratio, low_hz, high_hz):
    misfit_db = float(np.max(np.abs(20 * np.log10(np.abs(ratio)))))
    misfit_degrees = float(np.max(np.abs(np.degrees(np.angle(ratio)))))
    if misfit_db > MISFIT_DB or misfit_degrees > MISFIT_DEGREES:
        raise FitError(f"one zero and two poles miss the response by up to {misfit_db:.2f} dB and "
                       f"{misfit_degrees:.1f} degrees between {low_hz:g} and {high_hz:g} Hz")
    return misfit_db, misfit_degrees


def _worst(x, f, h):
    """The larger of the worst magnitude and the worst phase error, each as a share of its limit."""
    ratio = _model(x, f) / h
    return max(float(np.max(np.abs(20 * np.log10(np.abs(ratio))))) / MISFIT_DB,
               float(np.max(np.abs(np.degrees(np.angle(ratio))))) / MISFIT_DEGREES)


def fit(frequency_hz, response, low_hz=LOW_HZ, high_hz=HIGH_HZ):
    """Fits a DC gain, one zero and two real poles to a sampled complex response between low_hz and high_hz."""
    f, h = _band(frequency_hz, response, low_hz, high_hz)
    best = None
    for start in _starts(f, h):
        result = optimize.least_squares(_residual, start, args=(f, h), method="lm", xtol=1e-12, ftol=1e-12,
                                        max_nfev=2000)
        if best is None or result.cost < best.cost:
            best = result
    x = best.x
    # The misfit limit judges the worst point, where least squares lets the many flat low-frequency points
    # outvote the few near the top of the band, so the fit goes on to the parameters whose worst point is least.
    closest = optimize.minimize(_worst, x, args=(f, h), method="Nelder-Mead",
                                options={"xatol": 1e-9, "fatol": 1e-9, "maxiter": 20000, "maxfev": 20000})
    if closest.fun < _worst(x, f, h):
        x = closest.x
    gain, zero, first, second = np.exp(x)
    first, second = sorted((first, second))
    misfit_db, misfit_degrees = _misfit(_model(x, f) / h, low_hz, high_hz)
    return PoleZero(float(gain), float(zero), float(first), float(second), misfit_db, misfit_degrees)


def fit_relative(frequency_hz, response, reference_response, reference, low_hz=LOW_HZ, high_hz=WIDE_HZ):
    """Fits a DC gain, a zero and a first pole to a response divided by a reference response of known fit.

    Whatever the two responses share above the zero and the first pole, the output pole and the poles
    of the input and the wiring among them, cancels in the ratio, so the band can reach far beyond the
    output pole. The second pole is taken as the reference's.
    """
    f, h = _band(frequency_hz, response, low_hz, high_hz)
    _, reference_h = _band(frequency_hz, reference_response, low_hz, high_hz)
    ratio = h / reference_h
    known = (1 + 1j * f / reference.pole_hz) / (reference.gain * (1 + 1j * f / reference.zero_hz))

    def model(x):
        gain, zero, pole = np.exp(x)
        return gain * (1 + 1j * f / zero) / (1 + 1j * f / pole) * known

    def residual(x):
        error = np.log(model(x) / ratio)
        return np.concatenate([error.real, error.imag])

    best = None
    for zero in (1e7, 1e8, 1e9, 1e10):
        for factor in (1.2, 2.0, 4.0):
            start = np.log([abs(h[0]), zero, zero * factor])
            result = optimize.least_squares(residual, start, method="lm", xtol=1e-12, ftol=1e-12, max_nfev=2000)
            if best is None or result.cost < best.cost:
                best = result
    gain, zero, pole = np.exp(best.x)
    misfit_db, misfit_degrees = _misfit(model(best.x) / ratio, low_hz, high_hz)
    return PoleZero(float(gain), float(zero), float(pole), reference.output_pole_hz, misfit_db, misfit_degrees)
