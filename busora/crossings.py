import argparse
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from busora import decks, devices, kit, measure, size

CROSSINGS = (
    kit.Corner("slow_cold", "ss", 1.62, -40),
    kit.Corner("fast_hot_low", "ff", 1.62, 125),
    kit.Corner("slow_low_passives", "ss", 1.62, 125, "low", "low"),
    kit.Corner("fast_high_passives", "ff", 1.98, -40, "high", "high"),
    kit.Corner("skewed_sf", "sf", 1.8, 27),
    kit.Corner("skewed_fs", "fs", 1.8, 27),
)
BENCHES = ("ac", "dc", "dac")
# the DAC plan's budget for every peaking step, above the specification's row
STEP_BUDGET_DB = 0.1


def with_params(item, params):
    return kit.Corner(item.name, item.process, item.vdd, item.temp, item.res, item.cap, dict(params))


def run(bench, item, netlist, folder):
    deck = decks.bench_deck(bench, netlist, f"busora {bench} bench at the crossing {item.name}", item)
    # KLU, as signoff runs the extracted cell
    deck = deck.replace("\n", "\n.option klu\n", 1)
    folder = devices.run_deck(deck, folder, f"{bench}.sp", decks.FILES[bench])
    return measure.BENCHES[bench](folder)


def misses(figures, rows):
    found = []
    for row in rows:
        name = row["figure"].partition(".")[2]
        if name not in figures:
            continue
        value = figures[name]
        if "min" in row and value < row["min"]:
            found.append(f"{row['name']} {value:.4g} under {row['min']:g}")
        if "max" in row and value > row["max"]:
            found.append(f"{row['name']} {value:.4g} over {row['max']:g}")
    return found


def budget_misses(figures):
    """The DAC plan's step budget, where the figures hold the smallest peaking step."""
    step = figures.get("peak_step_min_db")
    if step is not None and step < STEP_BUDGET_DB:
        return [f"smallest peaking step {step:.4g} dB under the DAC plan's {STEP_BUDGET_DB:g} dB"]
    return []


def binding_rows(limits=kit.LIMITS):
    return [row for row in tomllib.loads(Path(limits).read_text())["spec"] if not row.get("stretch")]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m busora.crossings")
    parser.add_argument("--netlist", default="build/signoff/ctle/netlists/ctle.spice")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--benches", default="ac,dc,dac")
    parser.add_argument("--corners", action="store_true", help="run the specification's three corners as well")
    arguments = parser.parse_args(argv)
    if not Path(arguments.netlist).is_file():
        print(f"busora.crossings: no netlist at {arguments.netlist}", file=sys.stderr)
        return 1
    params = kit.corner("tt").params
    items = [with_params(item, params) for item in CROSSINGS] + (list(kit.corners()) if arguments.corners else [])
    jobs = [(bench, item) for item in items for bench in arguments.benches.split(",")]
    for bench, _ in jobs:
        if bench not in BENCHES:
            print(f"busora.crossings: no bench named {bench}", file=sys.stderr)
            return 1

    def job(entry):
        bench, item = entry
        return run(bench, item, arguments.netlist, Path(arguments.out) / item.name / bench)

    try:
        with ThreadPoolExecutor(max_workers=min(len(jobs), size.workers())) as pool:
            results = list(pool.map(job, jobs))
    except (devices.SimulationError, measure.MeasureError) as error:
        print(f"busora.crossings: {error}", file=sys.stderr)
        return 1
    rows = binding_rows()
    failed = False
    for (bench, item), figures in zip(jobs, results):
        found = misses(figures, rows) + budget_misses(figures)
        failed = failed or bool(found)
        values = ", ".join(f"{name} = {value:.4g}" for name, value in figures.items())
        print(f"{item.name} {bench}: {values}" + (f"; missed: {'; '.join(found)}" if found else ""))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
