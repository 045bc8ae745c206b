import math
import os
import sys
from pathlib import Path

import numpy as np

CODES = 16
LOW_HZ = 1e6
HIGH_HZ = 1e9


class MeasureError(Exception):
    pass


def read_response(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 3:
            raise MeasureError(f"{path}:{number}: expected frequency, real and imaginary part, got {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    data = np.array(rows)
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequencies are not positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


def gain_db_at(frequency, response, at_hz):
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasureError(f"{at_hz:g} Hz lies outside the sweep {frequency[0]:g} to {frequency[-1]:g} Hz")
    magnitude_db = 20 * np.log10(np.abs(response))
    return float(np.interp(math.log10(at_hz), np.log10(frequency), magnitude_db))


def upper_bandwidth_hz(frequency, response):
    magnitude_db = 20 * np.log10(np.abs(response))
    peak = int(np.argmax(magnitude_db))
    threshold = magnitude_db[peak] - 3
    below = np.nonzero(magnitude_db[peak:] < threshold)[0]
    if below.size == 0:
        raise MeasureError("the response does not fall 3 dB below its peak within the sweep")
    upper = peak + int(below[0])
    lower = upper - 1
    # interpolate on log frequency between the two points that straddle the threshold
    fraction = (magnitude_db[lower] - threshold) / (magnitude_db[lower] - magnitude_db[upper])
    log_f = math.log10(frequency[lower]) + fraction * (math.log10(frequency[upper]) - math.log10(frequency[lower]))
    return 10 ** log_f


def ac_figures(responses):
    if len(responses) != CODES:
        raise MeasureError(f"expected {CODES} codes, got {len(responses)}")
    peaking = []
    bandwidth = []
    for code, (frequency, response) in enumerate(responses):
        low = np.interp(math.log10(LOW_HZ), np.log10(frequency), response.real)
        if low <= 0:
            raise MeasureError(f"code {code}: the 1 MHz differential gain has a real part of {low:.4g}, so the output is inverted or dead")
        peaking.append(gain_db_at(frequency, response, HIGH_HZ) - gain_db_at(frequency, response, LOW_HZ))
        bandwidth.append(upper_bandwidth_hz(frequency, response))
    steps = np.diff(peaking)
    top_frequency, top_response = responses[-1]
    return {
        "peak_top_db": peaking[-1],
        "peak_bottom_db": peaking[0],
        "peak_step_min_db": float(np.min(steps)),
        "bw_min_ghz": min(bandwidth) / 1e9,
        "gain_1g_top_db": gain_db_at(top_frequency, top_response, HIGH_HZ),
    }


def read_ac(folder):
    return [read_response(Path(folder) / f"ac_code{code}.txt") for code in range(CODES)]


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python -m busora.measure {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        figures = BENCHES[argv[0]](folder)
    except MeasureError as error:
        print(f"busora.measure {argv[0]}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


BENCHES = {"ac": lambda folder: ac_figures(read_ac(folder))}

if __name__ == "__main__":
    sys.exit(main())
