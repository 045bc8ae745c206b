import argparse
import json
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from busora import dac, devices, measure
from busora.size import workers

MARGIN_DEG = 60.0
SWEEP = "dec 20 100 10e9"
# a loop whose phase starts further than this from zero feeds back positively, or has poles below the sweep
START_PHASE_DEG = 120.0
INJECTIONS = ("voltage", "current")
COLUMNS = 7


class LoopError(dac.DacError):
    pass


def probe_lines(node, gate):
    """The break of one loop, for the loop bench's copy of a cell only: a series voltage source from the feedback node
    to the gate it drives, and a shunt current source into the gate."""
    return [f"vprobe_{gate} {gate} {node} dc 0 ac 0", f"iprobe_{gate} 0 {gate} dc 0 ac 0"]


def loop_gain(left, right, series_current, node, shunt_current):
    """Loop gain at a break from its two injections (Tian's method). The first run drives the series source alone
    and gives the feedback node (left), the gate (right) and the current through the source; the second drives the
    shunt source alone. The break's admittances y follow, and T = (y12 + y21) / (y11 + y22), so that 1 + T vanishes
    exactly at the closed loop's natural frequencies."""
    left, right, series_current, node, shunt_current = (np.asarray(value, complex) for value in
                                                        (left, right, series_current, node, shunt_current))
    det = left * node - right * node
    if np.any(np.abs(det) == 0):
        raise LoopError("the two injections do not determine the break's admittances")
    y11 = (series_current * node - right * shunt_current) / det
    y12 = (left * shunt_current - node * series_current) / det
    y21 = (-series_current * node - right * (1 - shunt_current)) / det
    y22 = (left * (1 - shunt_current) + node * series_current) / det
    return (y12 + y21) / (y11 + y22)


def margin(frequency, gain):
    """Unity-gain frequency and phase margin of a loop gain T, positive at low frequency for negative feedback. Where
    T crosses unity more than once, the crossing with the least margin is taken."""
    frequency, gain = np.asarray(frequency, float), np.asarray(gain, complex)
    if frequency.ndim != 1 or len(frequency) < 2 or gain.shape != frequency.shape:
        raise LoopError("the loop gain needs two or more points, one for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise LoopError("the loop gain holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise LoopError("the loop gain's frequencies do not rise from above zero")
    magnitude = np.abs(gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if magnitude[0] <= 1:
        raise LoopError(f"the loop gain is {20 * math.log10(max(magnitude[0], 1e-30)):.1f} dB at "
                        f"{frequency[0]:.3g} Hz, so the loop never crosses unity from above")
    if abs(phase[0]) > START_PHASE_DEG:
        raise LoopError(f"the loop gain starts at {phase[0]:.0f} degrees, so the feedback is not negative")
    found = []
    for index in np.nonzero((magnitude[:-1] > 1) & (magnitude[1:] <= 1))[0]:
        low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
        share = low / (low - high)
        unity = 10 ** (np.log10(frequency[index]) + share * np.log10(frequency[index + 1] / frequency[index]))
        angle = phase[index] + share * (phase[index + 1] - phase[index])
        found.append((180.0 + float(angle), float(unity)))
    if not found:
        raise LoopError(f"the loop gain stays above unity up to {frequency[-1]:.3g} Hz")
    least = min(found)
    return {"margin_deg": least[0], "unity_hz": least[1], "gain_db": float(20 * np.log10(magnitude[0])),
            "crossings": len(found)}


def read_run(path, frequency=None):
    """One injection's ac run: the frequency and the complex feedback node, gate and series current."""
    data = measure.read_columns(path, COLUMNS)
    if frequency is not None and (len(data) != len(frequency) or not np.allclose(data[:, 0], frequency, rtol=1e-9)):
        raise LoopError(f"{path}: the frequencies differ from the other injection's")
    return data[:, 0], [data[:, 1 + 2 * index] + 1j * data[:, 2 + 2 * index] for index in range(3)]


def read_loop(folder, name):
    """The loop gain from the two injection files of one loop, name_voltage.txt and name_current.txt."""
    folder = Path(folder)
    frequency, (left, right, series_current) = read_run(folder / f"{name}_voltage.txt")
    _, (node, _, shunt_current) = read_run(folder / f"{name}_current.txt", frequency)
    # the series source sets the gate exactly one volt above the feedback node, which a garbled file breaks
    if not np.allclose(right - left, 1, atol=1e-6):
        raise LoopError(f"{folder / name}_voltage.txt: the gate does not sit one volt above the feedback node")
    return frequency, loop_gain(left, right, series_current, node, shunt_current)


def deck(item, core_path, cell_path, cell, loops, codes):
    """Every loop of the cell at every given code, in the study's circuit with its inputs quiet; loops maps a name
    to its (feedback node, gate) inside the cell."""
    lines = [f"* busora {cell} loop gain, {item.name}"] + dac.header(item)
    lines += [f".include {Path(core_path).resolve()}", f".include {Path(cell_path).resolve()}"]
    quiet = [line.replace(" ac 0.5", "").replace(" ac -0.5", "") for line in dac.CORE_LINES]
    if any(" ac " in line for line in quiet):
        raise LoopError("the core's lines keep an ac source")
    lines += quiet + [f"vcode{bit} c{bit} 0 dc 0" for bit in range(4)] + [dac.instance(cell)]
    lines += [".control", "set num_threads=1", "set wr_singlescale"]
    sources = {name: (f"@v.xdac.vprobe_{gate}[acmag]", f"@i.xdac.iprobe_{gate}[acmag]")
               for name, (_, gate) in loops.items()}
    for code in codes:
        lines += [f"alter vcode{bit} dc = {item.vdd if code >> bit & 1 else 0:g}" for bit in range(4)]
        for name, (node, gate) in loops.items():
            for injection, (series, shunt) in zip(INJECTIONS, ((1, 0), (0, 1))):
                lines += [f"alter {sources[name][0]} = {series}", f"alter {sources[name][1]} = {shunt}",
                          f"ac {SWEEP}",
                          f"wrdata {name}_code{code}_{injection}.txt v(xdac.{node}) v(xdac.{gate}) "
                          f"i(v.xdac.vprobe_{gate})"]
            lines += [f"alter {sources[name][0]} = 0", f"alter {sources[name][1]} = 0"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def files(loops, codes):
    return [f"{name}_code{code}_{injection}.txt" for code in codes for name in loops for injection in INJECTIONS]


def run_condition(item, core_path, cell_path, cell, loops, codes, folder, counter):
    """Each loop's margin at one condition, the least over the codes, with the code that gives it."""
    text = deck(item, core_path, cell_path, cell, loops, codes)
    run_folder = devices.run_deck(text, folder, "loop.sp", files(loops, codes))
    dac.count_runs(counter)
    found = {}
    for name in loops:
        worst = None
        for code in codes:
            frequency, gain = read_loop(run_folder, f"{name}_code{code}")
            try:
                entry = {**margin(frequency, gain), "code": code}
            except LoopError as error:
                raise LoopError(f"{item.name}, loop {name}, code {code}: {error}") from None
            if worst is None or entry["margin_deg"] < worst["margin_deg"]:
                worst = entry
        found[name] = worst
    return found


def run(text, cell, loops, core_path, folder, counter, codes=range(dac.CODES)):
    """Every loop's margin at every condition of the study, from the cell's netlist with its loops broken."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    cell_path = folder / f"{cell}_loop.spice"
    cell_path.write_text(text)
    items = dac.conditions()
    codes = list(codes)
    with ThreadPoolExecutor(max_workers=workers()) as pool:
        found = list(pool.map(lambda item: run_condition(item, core_path, cell_path, cell, loops, codes,
                                                         folder / item.name, counter), items))
    return {item.name: entry for item, entry in zip(items, found)}


def worst(table):
    """The least margin of each loop over the conditions, with its condition."""
    found = {}
    for condition, loops in table.items():
        for name, entry in loops.items():
            if name not in found or entry["margin_deg"] < found[name]["margin_deg"]:
                found[name] = {**entry, "condition": condition}
    return found


def misses(table, least=MARGIN_DEG):
    found = []
    for name, entry in worst(table).items():
        if entry["margin_deg"] < least:
            short = sorted(condition for condition, loops in table.items() if loops[name]["margin_deg"] < least)
            found.append(f"loop {name} has {entry['margin_deg']:.1f} degrees of phase margin at {entry['condition']} "
                         f"(code {entry['code']}), under {least:g} degrees at {', '.join(short)}")
    return found


def lines(table):
    rows = ["condition            loop  code  gain_dB  unity_MHz  margin_deg"]
    for condition, loops in table.items():
        for name, entry in loops.items():
            rows.append(f"{condition:<20} {name:<5} {entry['code']:>4}  {entry['gain_db']:7.1f}  "
                        f"{entry['unity_hz'] / 1e6:9.2f}  {entry['margin_deg']:10.1f}")
    return rows


def main(argv=None):
    from busora import dac_r2r

    parser = argparse.ArgumentParser(prog="python -m busora.dac_loop")
    parser.add_argument("study", help="dac.json of a study run")
    parser.add_argument("--core", default="build/dac/work/ctle_core.spice")
    parser.add_argument("--out", default="build/dac/work/r2r_loop")
    arguments = parser.parse_args(argv)
    try:
        entry = json.loads(Path(arguments.study).read_text())["versions"]["r2r"]
        if not entry.get("sized"):
            raise LoopError(f"{arguments.study}: the R-2R ladder was not sized")
        table = dac_r2r.loop_margins(entry["point"], arguments.core, arguments.out, {})
    except (dac.DacError, devices.SimulationError, measure.MeasureError, OSError, KeyError,
            json.JSONDecodeError) as error:
        print(f"busora.dac_loop: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines(table)))
    for name, entry in worst(table).items():
        print(f"least margin of loop {name}: {entry['margin_deg']:.1f} degrees at {entry['condition']}, "
              f"code {entry['code']}, {entry['unity_hz'] / 1e6:.2f} MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
