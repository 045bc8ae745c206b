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
START_HZ = 100.0
SWEEP = f"dec 20 {START_HZ:g} 10e9"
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


def admittances(left, right, series_current, node, shunt_current):
    """The break's two-port admittances y11, y12, y21 and y22 (feedback node first, gate second) from its two
    injections. The first run drives the series source alone and gives the feedback node (left), the gate (right)
    and the current through the source; the second drives the shunt source alone."""
    left, right, series_current, node, shunt_current = (np.asarray(value, complex) for value in
                                                        (left, right, series_current, node, shunt_current))
    det = left * node - right * node
    if np.any(np.abs(det) == 0):
        raise LoopError("the two injections do not determine the break's admittances")
    return ((series_current * node - right * shunt_current) / det, (left * shunt_current - node * series_current) / det,
            (-series_current * node - right * (1 - shunt_current)) / det,
            (left * (1 - shunt_current) + node * series_current) / det)


def loop_gain(*runs):
    """Loop gain at a break from its two injections (Tian's method), T = (y12 + y21) / (y11 + y22), so that 1 + T
    vanishes exactly at the closed loop's natural frequencies."""
    y11, y12, y21, y22 = admittances(*runs)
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


def read_loop(folder, name, parts=False):
    """The loop gain from the two injection files of one loop, name_voltage.txt and name_current.txt; with parts, the
    gate's share of the feedback node's load as well, c = y22 / (y11 + y22)."""
    folder = Path(folder)
    frequency, (left, right, series_current) = read_run(folder / f"{name}_voltage.txt")
    _, (node, _, shunt_current) = read_run(folder / f"{name}_current.txt", frequency)
    # the series source sets the gate exactly one volt above the feedback node, which a garbled file breaks
    if not np.allclose(right - left, 1, atol=1e-6):
        raise LoopError(f"{folder / name}_voltage.txt: the gate does not sit one volt above the feedback node")
    runs = (left, right, series_current, node, shunt_current)
    if not parts:
        return frequency, loop_gain(*runs)
    y11, _, _, y22 = admittances(*runs)
    return frequency, loop_gain(*runs), y22 / (y11 + y22)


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


# closed-loop step, a second simulation of the loop gain

STEP_V = 1e-3
STEP_EDGE_S = 20e-9
STEP_STOP_S = 320e-9
# the prediction integrates sin(wt) over a linear sweep, which must stay well under a radian a step at the stop time
STEP_SWEEP = "lin 10000 0.1e6 1e9"


def step_deck(item, core_path, cell_path, cell, loop, code):
    """A 1 mV step of the series source of one loop's break, in time and in two dense ac runs for the prediction."""
    node, gate = loop
    lines = [f"* busora {cell} closed-loop step, {item.name}, code {code}"] + dac.header(item)
    lines += [f".include {Path(core_path).resolve()}", f".include {Path(cell_path).resolve()}"]
    lines += [line.replace(" ac 0.5", "").replace(" ac -0.5", "") for line in dac.CORE_LINES]
    lines += [f"vcode{bit} c{bit} 0 dc {item.vdd if code >> bit & 1 else 0:g}" for bit in range(4)]
    lines += [dac.instance(cell), ".control", "set num_threads=1", "set wr_singlescale"]
    series, shunt = f"@v.xdac.vprobe_{gate}[acmag]", f"@i.xdac.iprobe_{gate}[acmag]"
    for injection, (series_value, shunt_value) in zip(INJECTIONS, ((1, 0), (0, 1))):
        lines += [f"alter {series} = {series_value}", f"alter {shunt} = {shunt_value}", f"ac {STEP_SWEEP}",
                  f"wrdata step_{injection}.txt v(xdac.{node}) v(xdac.{gate}) i(v.xdac.vprobe_{gate})"]
    lines += [f"alter {series} = 0", f"alter {shunt} = 0",
              f"alter @v.xdac.vprobe_{gate}[pulse] = [ 0 {STEP_V:g} {STEP_EDGE_S:g} 1e-11 1e-11 1 2 ]",
              f"tran 0.05n {STEP_STOP_S:g} 0 0.05n", f"wrdata step.txt v(xdac.{node})", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def step_response(frequency, response, time):
    """Step response of a causal system from its frequency response, s(t) = (2/pi) integral of Re H(jw) sin(wt)/w dw,
    with Re H held at its first value below the sweep."""
    from scipy.special import sici

    omega = 2 * math.pi * np.asarray(frequency, float)
    real = np.real(np.asarray(response, complex))
    found = []
    for moment in np.atleast_1d(time):
        head = real[0] * sici(omega[0] * moment)[0]
        found.append(head + np.trapezoid(real * np.sin(omega * moment) / omega, omega))
    return 2 / math.pi * np.array(found)


def step_figures(time, value):
    """Final value, overshoot past it as a share of the step, and the time after which the response stays within
    10 % of the step of its final value; the final value is the mean of the last tenth."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if len(time) < 2 or not np.all(np.isfinite(value)):
        raise LoopError("the step response is not a waveform of finite values")
    final = float(np.mean(value[time >= time[0] + 0.9 * (time[-1] - time[0])]))
    if final == 0:
        raise LoopError("the step response has no final value")
    share = value / final
    outside = np.nonzero(np.abs(share - 1) > 0.1)[0]
    if outside.size and outside[-1] == len(time) - 1:
        raise LoopError("the step response does not settle within 10 % by its end")
    return {"final": final, "overshoot": float(max(0.0, np.max(share) - 1)),
            "settle_s": float(time[outside[-1] + 1]) if outside.size else 0.0}


def step_check(item, core_path, cell_path, cell, loop, code, folder):
    """The measured closed-loop step of the feedback node beside the step that the loop gain predicts. The gate's
    capacitance passes a share c of the step straight to the feedback node, so H = -(T + c) / (1 + T)."""
    text = step_deck(item, core_path, cell_path, cell, loop, code)
    run_folder = devices.run_deck(text, folder, "step.sp", ["step.txt", "step_voltage.txt", "step_current.txt"])
    frequency, gain, share = read_loop(run_folder, "step", parts=True)
    data = measure.read_columns(run_folder / "step.txt", 2)
    after = data[:, 0] >= STEP_EDGE_S
    time = data[after, 0] - STEP_EDGE_S
    measured = step_figures(time, (data[after, 1] - data[~after, 1][-1]) / STEP_V)
    predicted = step_figures(time, step_response(frequency, -(gain + share) / (1 + gain), time))
    return {"measured": measured, "predicted": predicted, "margin": margin(frequency, gain)}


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
    parser.add_argument("--step", nargs=3, metavar=("LOOP", "CONDITION", "CODE"),
                        help="one loop's closed-loop step against the step its loop gain predicts")
    arguments = parser.parse_args(argv)
    try:
        entry = json.loads(Path(arguments.study).read_text())["versions"]["r2r"]
        if not entry.get("sized"):
            raise LoopError(f"{arguments.study}: the R-2R ladder was not sized")
        if arguments.step:
            name, condition, code = arguments.step
            items = {item.name: item for item in dac.conditions()}
            if name not in dac_r2r.LOOPS or condition not in items:
                raise LoopError(f"no loop {name} at a condition {condition}")
            folder = Path(arguments.out) / f"step_{name}_{condition}_{code}"
            folder.mkdir(parents=True, exist_ok=True)
            cell_path = folder / f"{dac_r2r.CELL}_loop.spice"
            cell_path.write_text(dac_r2r.loop_netlist(entry["point"]))
            found = step_check(items[condition], arguments.core, cell_path, dac_r2r.CELL, dac_r2r.LOOPS[name],
                               int(code), folder)
            print(f"{name} at {condition}, code {code}: {found['margin']['margin_deg']:.1f} degrees at "
                  f"{found['margin']['unity_hz'] / 1e6:.2f} MHz")
            for kind in ("measured", "predicted"):
                print(f"{kind:<9} final {found[kind]['final']:+.4f}, overshoot {found[kind]['overshoot'] * 100:.1f} %, "
                      f"within 10 % after {found[kind]['settle_s'] * 1e9:.2f} ns")
            return 0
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
