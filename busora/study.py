import argparse
import importlib
import json
import sys
import time
from pathlib import Path

from busora import dac, netlist

VERSIONS = {"string": "busora.dac_string", "r2r": "busora.dac_r2r", "current": "busora.dac_current"}
NAMES = {"string": "resistor string", "r2r": "R-2R ladder", "current": "current steering"}


def module(version):
    return importlib.import_module(VERSIONS[version])


def run(sizing_path, out, versions=tuple(VERSIONS)):
    """Sizes every version against the study's budgets on the sized core, checks each one in full and picks the
    smallest that meets them all."""
    out = Path(out)
    work = out / "work"
    sizing = json.loads(Path(sizing_path).read_text())
    core = sizing["devices"]
    core_path = work / "ctle.spice"
    core_path.parent.mkdir(parents=True, exist_ok=True)
    core_path.write_text(netlist.render(core, Path(sizing_path).name))
    counter = {}
    dac.progress("mapping the peaking against MD's gate level")
    maps = dac.peaking_maps(core_path, work / "maps", counter)
    found = {}
    for version in versions:
        cell = dac.CELLS[version]
        started, before = time.monotonic(), counter.get("ngspice_runs", 0)
        dac.progress(f"sizing the {NAMES[version]}")
        try:
            point, info = module(version).size(maps, core, core_path, work / version, counter)
        except dac.DacError as error:
            found[version] = {"cell": cell, "sized": False, "misses": [f"not sized: {error}"]}
            dac.progress(f"{NAMES[version]}: {error}")
            continue
        sized_runs = counter.get("ngspice_runs", 0) - before
        text = module(version).netlist(point, "dac.json")
        dac.progress(f"checking the {NAMES[version]} in circuit, alone, in mismatch and in settling")
        result = dac.evaluate(cell, text, core_path, work / f"{version}_check", counter)
        (out / f"{cell}.spice").write_text(text)
        found[version] = {"cell": cell, "sized": True, "point": point, "sizing": info,
                          "area_um2": module(version).area_um2(point),
                          "ngspice_runs": {"sizing": sized_runs,
                                           "check": counter.get("ngspice_runs", 0) - before - sized_runs},
                          "seconds": round(time.monotonic() - started, 1), **result}
        dac.progress(f"{NAMES[version]}: {found[version]['area_um2']:.0f} um2, "
                     + ("meets every budget" if not result["misses"] else "; ".join(result["misses"])))
    chosen = choose(found)
    result = {"core": str(sizing_path), "versions": found, "choice": chosen, "ngspice_runs": counter.get("ngspice_runs", 0),
              "budget": dac.BUDGET, "samples": dac.SAMPLES, "first_seed": dac.FIRST_SEED,
              "conditions": [item.name for item in dac.conditions()]}
    (out / "dac.json").write_text(json.dumps(result, indent=1, sort_keys=True) + "\n")
    return result


def choose(found):
    """The smallest version that meets every budget; None when none does."""
    passing = [(entry["area_um2"], version) for version, entry in found.items() if entry.get("sized") and not entry["misses"]]
    return min(passing)[1] if passing else None


def redraw(study_path, out):
    """The cells' netlists again from the study's points, as the planted faults need."""
    study = json.loads(Path(study_path).read_text())
    for version, entry in study["versions"].items():
        if entry.get("sized"):
            Path(out, f"{entry['cell']}.spice").write_text(module(version).netlist(entry["point"], "dac.json"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m busora.study")
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("size", help="size, check and compare the boost DAC versions")
    sizing.add_argument("sizing")
    sizing.add_argument("--out", default="build/dac")
    sizing.add_argument("--versions", default=",".join(VERSIONS))
    drawing = commands.add_parser("netlists", help="render the cells from dac.json")
    drawing.add_argument("study")
    drawing.add_argument("--out", default="build/dac")
    arguments = parser.parse_args(argv)
    try:
        if arguments.command == "size":
            versions = arguments.versions.split(",")
            for version in versions:
                if version not in VERSIONS:
                    raise dac.DacError(f"no DAC version named {version}")
            Path(arguments.out).mkdir(parents=True, exist_ok=True)
            result = run(arguments.sizing, arguments.out, versions)
            for version, entry in result["versions"].items():
                figures = entry.get("figures")
                line = (f"{version}: {entry['area_um2']:.0f} um2, smallest in-circuit step {figures['step_min_db']:.3f} dB "
                        f"({figures['step_min_at']}), {figures['current_max_a'] * 1e6:.1f} uA" if figures else version)
                print(line + ("" if not entry["misses"] else f"; missed: {'; '.join(entry['misses'])}"))
            print(f"chosen: {result['choice'] or 'none meets every budget'} after {result['ngspice_runs']} ngspice runs")
        else:
            redraw(arguments.study, arguments.out)
    except (dac.DacError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"busora.study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
