import math
from dataclasses import dataclass

import numpy as np

BOLTZMANN = 1.380649e-23
POINTS_PER_DECADE = 200
FLICKER_EXPONENT = 0.84



@dataclass(frozen=True)
class Factors:
    """Channel-noise factors of the pair and the tails, as S = 4kT gamma gm + flicker Id / f^0.84 per device.

    nfet_01v8 runs BSIM4 with tnoimod=1 and fnoimod=1 in every bin, so gamma is well above 2/3. The factors are
    fitted to one-device .noise runs at the corner (busora.tables), at fit_kelvin.
    """

    pair_gamma: float
    tail_gamma: float
    pair_flicker: float
    tail_flicker: float
    fit_kelvin: float


class NoiseError(ValueError):
    pass


def _number(name, value, positive=True):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise NoiseError(f"{name} is {value!r}, not a number") from None
    if not math.isfinite(number):
        raise NoiseError(f"{name} is {number}")
    if positive and number <= 0:
        raise NoiseError(f"{name} is {number:g}, not positive")
    return number


def _checked(half, tail_gm, temp_c, current_a, low_hz, high_hz, factors):
    if half is None:
        raise NoiseError("no half circuit")
    if not isinstance(factors, Factors):
        raise NoiseError(f"noise factors are {factors!r}")
    for field in ("pair_gamma", "tail_gamma", "pair_flicker", "tail_flicker", "fit_kelvin"):
        _number(f"factors.{field}", getattr(factors, field))
    for field in ("gm", "rl", "rdeg", "cdeg", "cout"):
        _number(f"half.{field}", getattr(half, field, None))
    for field in ("gmb", "gds", "g_tail", "c_source"):
        if _number(f"half.{field}", getattr(half, field, None), positive=False) < 0:
            raise NoiseError(f"half.{field} is negative")
    _number("tail_gm", tail_gm)
    _number("current_a", current_a)
    kelvin = _number("temp_c", temp_c, positive=False) + 273.15
    if kelvin <= 0:
        raise NoiseError(f"temp_c is {temp_c:g}, below absolute zero")
    if not 0 < _number("low_hz", low_hz) < _number("high_hz", high_hz):
        raise NoiseError(f"the band {low_hz:g} to {high_hz:g} Hz is empty")
    return kelvin


def frequency_grid(low_hz, high_hz):
    count = max(2, math.ceil(math.log10(high_hz / low_hz) * POINTS_PER_DECADE) + 1)
    return np.logspace(math.log10(low_hz), math.log10(high_hz), count)


def _solve(half, frequency_hz):
    """v(outp) - v(outn) for unit current injections, grouped by source; nodes sp, sn, outn, outp.

    The two halves are alike, so the differences v(sn) - v(sp) and v(outp) - v(outn) obey two equations of their own:
    (source + degeneration) dvs - gds dvo = dbs and -through dvs + output dvo = dbo, where dbs and dbo are the same
    differences of the injected currents.
    """
    s = 2j * math.pi * np.asarray(frequency_hz, dtype=float)
    through = half.gm + half.gmb + half.gds
    degeneration = 1 / half.rdeg + s * half.cdeg
    source = half.g_tail + s * half.c_source + degeneration + through
    output = 1 / half.rl + s * half.cout + half.gds
    across = source + degeneration
    determinant = across * output - half.gds * through

    # unit injections into (sp, sn, outn, outp): each pair's drain-source current, each tail at its source, each
    # load, RD between the sources
    columns = {
        "pair": [(1, 0, -1, 0), (0, 1, 0, -1)],
        "tails": [(1, 0, 0, 0), (0, 1, 0, 0)],
        "loads": [(0, 0, 1, 0), (0, 0, 0, 1)],
        "rd": [(1, -1, 0, 0)],
        # v(inp) - v(inn) = 1 moves gm/2 from outn into sp and the opposite on the inn side
        "input": [(half.gm / 2, -half.gm / 2, -half.gm / 2, half.gm / 2)],
    }
    transfers = {}
    for name, vectors in columns.items():
        for sp, sn, outn, outp in vectors:
            transfers.setdefault(name, []).append((across * (outp - outn) + through * (sn - sp)) / determinant)
    return transfers


def spectra(half, tail_gm, temp_c, frequency_hz, current_a, factors):
    """Input-referred noise density of each group, V^2/Hz, at each frequency."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    kelvin = _checked(half, tail_gm, temp_c, current_a, frequency_hz[0], frequency_hz[-1], factors)
    thermal = 4 * BOLTZMANN * kelvin
    # flicker follows the kT factor in front of the unified model; its mobility change is left out
    flicker_scale = kelvin / factors.fit_kelvin / frequency_hz ** FLICKER_EXPONENT
    densities = {
        "pair": thermal * factors.pair_gamma * half.gm,
        "pair_flicker": factors.pair_flicker * current_a * flicker_scale,
        "loads": thermal / half.rl,
        "tails": thermal * factors.tail_gamma * tail_gm,
        "tails_flicker": factors.tail_flicker * current_a * flicker_scale,
        "rd": thermal / half.rdeg,
    }
    transfers = _solve(half, frequency_hz)
    gain = np.abs(transfers["input"][0]) ** 2
    if not np.all(gain > 0):
        raise NoiseError("the differential gain vanishes in the band")
    found = {}
    for group, density in densities.items():
        path = group.removesuffix("_flicker")
        output = sum(np.abs(transfer) ** 2 for transfer in transfers[path])
        found[group] = density * output / gain
    return found


def contributions(half, tail_gm, temp_c, low_hz=1e6, high_hz=1e9, *, current_a, factors):
    """Input-referred noise power of each group from low_hz to high_hz, V^2."""
    _checked(half, tail_gm, temp_c, current_a, low_hz, high_hz, factors)
    frequency = frequency_grid(low_hz, high_hz)
    found = spectra(half, tail_gm, temp_c, frequency, current_a, factors)
    return {group: float(np.trapezoid(density, frequency)) for group, density in found.items()}


def input_noise_vrms(half, tail_gm, temp_c, low_hz=1e6, high_hz=1e9, *, current_a, factors):
    """Input-referred rms noise of the CTLE, V; current_a is one side's drain current."""
    total = math.sqrt(sum(contributions(half, tail_gm, temp_c, low_hz, high_hz, current_a=current_a,
                                        factors=factors).values()))
    if not math.isfinite(total):
        raise NoiseError(f"the integrated noise is {total}")
    return total
