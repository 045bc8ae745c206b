import math
import os
import sys
from pathlib import Path

import numpy as np

from busora import thd

CODES = 16
LOW_HZ = 1e6
HIGH_HZ = 1e9


class MeasureError(Exception):
    pass


def read_columns(path, count, header=None):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    lines = path.read_text().splitlines()
    first = 1
    if header is not None:
        if not lines or lines[0].split() != header:
            raise MeasureError(f"{path}:1: expected the header {' '.join(header)!r}")
        first = 2
    rows = []
    for number, line in enumerate(lines[first - 1:], first):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise MeasureError(f"{path}:{number}: expected {count} columns, got {line!r}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line!r}") from None
    if not rows:
        raise MeasureError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds a value that is not finite")
    return data


def read_response(path):
    data = read_columns(path, 3)
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    frequency = data[:, 0]
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasureError(f"{path}: frequencies are not positive and rising")
    return frequency, data[:, 1] + 1j * data[:, 2]


# ac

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


# dc

DC_COLUMNS = ["code", "vctl", "idd", "voutp", "voutn", "vsp", "vsn"]


def read_dc(folder):
    path = Path(folder) / "dc_op.txt"
    data = read_columns(path, len(DC_COLUMNS), header=DC_COLUMNS)
    if len(data) != CODES or not np.array_equal(data[:, 0], np.arange(CODES)):
        raise MeasureError(f"{path}: expected one row for each code 0 to {CODES - 1} in order")
    return {name: data[:, index] for index, name in enumerate(DC_COLUMNS)}


def dc_figures(table):
    output_common_mode = (table["voutp"] + table["voutn"]) / 2
    return {
        "idd_max_ma": float(np.max(table["idd"])) * 1e3,
        "vocm_min_v": float(np.min(output_common_mode)),
        "vocm_max_v": float(np.max(output_common_mode)),
        "vsource_min_v": float(min(np.min(table["vsp"]), np.min(table["vsn"]))),
    }


# offset

def read_sweep(path):
    data = read_columns(path, 2)
    if len(data) < 2:
        raise MeasureError(f"{path}: fewer than two points")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: the input sweep is not rising")
    return data[:, 0], data[:, 1]


def null_input(sweep, output):
    # a falling crossing means an inverted or folded transfer, whose null is not the offset
    falling = np.nonzero((output[:-1] > 0) & (output[1:] <= 0))[0]
    if falling.size:
        raise MeasureError(f"the output falls through zero near {sweep[falling[0]] * 1e3:.4g} mV")
    rising = np.nonzero((output[:-1] < 0) & (output[1:] >= 0))[0]
    if rising.size == 0:
        raise MeasureError(f"the output never crosses zero between {sweep[0] * 1e3:.4g} mV and {sweep[-1] * 1e3:.4g} mV")
    if rising.size > 1:
        raise MeasureError(f"the output crosses zero {rising.size} times")
    index = int(rising[0])
    fraction = -output[index] / (output[index + 1] - output[index])
    return float(sweep[index] + fraction * (sweep[index + 1] - sweep[index]))


def offset_figures(folder):
    figures = {}
    for name, code in (("vos_bottom_mv", 0), ("vos_top_mv", CODES - 1)):
        path = Path(folder) / f"offset_code{code}.txt"
        sweep, output = read_sweep(path)
        try:
            figures[name] = null_input(sweep, output) * 1e3
        except MeasureError as error:
            raise MeasureError(f"{path}: {error}") from None
    return figures


# dac

DAC_COLUMNS = ["code", "vout"]
# MD conducts less as its gate falls, so the boost rises as the DAC output falls
BOOST_DIRECTION = -1


def read_dac(folder):
    """The DAC output at each code, in code order, from a sweep in either direction."""
    path = Path(folder) / "dac_sweep.txt"
    data = read_columns(path, len(DAC_COLUMNS), header=DAC_COLUMNS)
    order = np.argsort(data[:, 0], kind="stable")
    if len(data) != CODES or not np.array_equal(data[order, 0], np.arange(CODES)):
        raise MeasureError(f"{path}: expected one row for each code 0 to {CODES - 1}")
    return data[order, 1]


def step_min_lsb(levels, direction=BOOST_DIRECTION):
    """Smallest step in the boost direction in units of the mean step; a step the wrong way is negative."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (CODES,) or not np.all(np.isfinite(levels)):
        raise MeasureError(f"expected {CODES} finite levels, got {levels.tolist()!r}")
    mean = abs(levels[-1] - levels[0]) / (CODES - 1)
    if mean < 1e-6:
        raise MeasureError(f"the sweep is flat: codes 0 and {CODES - 1} both give {levels[0]:.6g} V")
    return float(np.min(direction * np.diff(levels)) / mean)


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


def read_waveform(path):
    data = read_columns(path, 2)
    try:
        return thd.whole_periods(data[:, 0], data[:, 1])
    except thd.ThdError as error:
        raise MeasureError(f"{path}: {error}") from None


def thd_figures(folder):
    figures = {}
    for code in thd.CODES:
        path = Path(folder) / f"thd_code{code}.txt"
        value, periods = read_waveform(path)
        try:
            figures[f"thd_code{code}_db"] = thd.thd_db(thd.harmonic_amplitudes(value, periods))
        except thd.ThdError as error:
            raise MeasureError(f"{path}: {error}") from None
    figures["thd_max_db"] = max(figures.values())
    return figures


BENCHES = {
    "ac": lambda folder: ac_figures(read_ac(folder)),
    "dc": lambda folder: dc_figures(read_dc(folder)),
    "offset": offset_figures,
    "thd": thd_figures,
    "dac": lambda folder: {"step_min_lsb": step_min_lsb(read_dac(folder))},
}

if __name__ == "__main__":
    sys.exit(main())
