import math

import numpy as np

FUNDAMENTAL_HZ = 100e6
HARMONICS = 5
MIN_POINTS_PER_PERIOD = 100
CODES = (0, 15)


class ThdError(ValueError):
    pass


def whole_periods(time, value):
    """The record cut to a whole number of periods of the fundamental, and that number."""
    period = 1 / FUNDAMENTAL_HZ
    if len(time) < 2:
        raise ThdError("fewer than two points")
    steps = np.diff(time)
    step = (time[-1] - time[0]) / (len(time) - 1)
    if step <= 0 or np.any(np.abs(steps - step) > 1e-3 * step):
        raise ThdError(f"the time step is not uniform, so the record was not resampled")

    # linearize writes both ends of the span, so its last point repeats the phase of the first
    for kept in (len(time), len(time) - 1):
        periods = kept * step / period
        if abs(periods - round(periods)) * period <= 0.1 * step:
            break
    else:
        raise ThdError(f"{(time[-1] - time[0]) / period:.6g} periods of {FUNDAMENTAL_HZ:g} Hz, not a whole number")
    periods = round(periods)
    if periods < 1 or kept < MIN_POINTS_PER_PERIOD * periods:
        raise ThdError(f"{kept} points over {periods} periods, fewer than {MIN_POINTS_PER_PERIOD} a period")
    return value[:kept], periods


def harmonic_amplitudes(value, periods):
    """Peak amplitude of harmonics 1 to HARMONICS, each from the DFT at its own bin."""
    index = np.arange(len(value))
    amplitudes = []
    for harmonic in range(1, HARMONICS + 1):
        phase = 2 * np.pi * harmonic * periods * index / len(value)
        amplitudes.append(2 * abs(np.dot(value, np.exp(-1j * phase))) / len(value))
    return np.array(amplitudes)


def thd_db(amplitudes):
    fundamental = amplitudes[0]
    if not fundamental > 0:
        raise ThdError("the output holds no fundamental")
    return 20 * math.log10(math.sqrt(np.sum(amplitudes[1:] ** 2)) / fundamental)
