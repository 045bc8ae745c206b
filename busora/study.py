import argparse
import csv
import importlib
import json
import re
import sys
import time
import tomllib
from pathlib import Path

from busora import ROOT, dac, dac_loop, dac_string, netlist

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
    core_path = work / "ctle_core.spice"
    core_path.parent.mkdir(parents=True, exist_ok=True)
    core_path.write_text(netlist.render_core(core, Path(sizing_path).name))
    counter = {}
    dac.progress("mapping the peaking against MD's gate level")
    maps = dac.peaking_maps(core_path, work / "maps", counter)
    found = {}
    for version in versions:
        cell = dac.CELLS[version]
        started, before = time.monotonic(), counter.get("ngspice_runs", 0)
        dac.progress(f"sizing the {NAMES[version]}")
        refusal = None
        try:
            point, info = module(version).size(maps, core, core_path, work / version, counter)
        except dac_string.ShortGrading as short:
            # checked in full all the same, so the report gives the figures of the string that came nearest
            point, info, refusal = short.point, short.info, str(short)
        except dac.DacError as error:
            found[version] = {"cell": cell, "sized": False, "misses": [f"not sized: {error}"]}
            dac.progress(f"{NAMES[version]}: {error}")
            continue
        sized_runs = counter.get("ngspice_runs", 0) - before
        text = module(version).netlist(point, "dac.json")
        dac.progress(f"checking the {NAMES[version]} in circuit, alone, in mismatch and in settling")
        result = dac.evaluate(cell, text, core_path, work / f"{version}_check", counter)
        loops = checked_loops(version, point, core_path, work / f"{version}_loop", counter)
        if loops is not None:
            result["figures"]["loops"] = loops[0]
            result["misses"] += loops[1]
        if refusal:
            result["misses"] = [refusal] + result["misses"]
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


def checked_loops(version, point, core_path, folder, counter):
    """A version's loop-gain figures and misses, or None for a version without a loop bench."""
    check = getattr(module(version), "loop_check", None)
    if check is None:
        return None
    dac.progress(f"breaking the {NAMES[version]}'s loops at every condition")
    return check(point, core_path, folder, counter)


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


DESCRIPTIONS = {
    "string": "A res_high_po string of graded lengths hangs from vdd down to an nfet diode at the bias diode's length "
              "and current density, so its taps move with vdd and with the threshold the way MD's gate levels need. "
              "The segments between taps are 0.69 um wide to match well, and the two long end segments 0.35 um. A "
              "binary tree of transmission gates, code0 at the leaves, selects vdd for code 0, taps 1 to 14 and vss "
              "for code 15.",
    "r2r": "Four R-2R sections of equal res_high_po units take the inverted code bits between two levels vh and vl. "
           "Each level is the ibias node times a res_high_po divider's gain, held by an OTA that drives an nfet sink "
           "against a mirrored pfet source, so the ladder's code-dependent current cannot move it. Each loop is "
           "compensated by a cap_mim_m3_1 Miller capacitor in series with a res_high_po nulling resistor from the "
           "level to the sink's gate. An end-code decoder switches vdd onto the output at code 0 and vss at code 15.",
    "current": "An nfet copy of the bias diode takes the 20 uA reference from the ibias node into a pfet diode. Units of "
               "pfet_01v8 at the diode's own finger size, in binary groups of 1, 2, 4 and 8 beside always-on units, are "
               "switched by the code bits into a res_high_po over an nfet diode, which sets MD's gate. An end-code "
               "decoder switches vdd onto the output at code 0 and vss at code 15.",
}


def device_counts(text):
    """nfets, pfets, res_high_po pieces and their total length in a rendered cell."""
    counts = {"nfet": 0, "pfet": 0, "res": 0, "res_um": 0.0}
    for line in text.splitlines():
        fields = line.split()
        if not fields or not fields[0].startswith("x"):
            continue
        values = dict(field.split("=", 1) for field in fields if "=" in field)
        if any("nfet_01v8" in field for field in fields):
            counts["nfet"] += 1
        elif any("pfet_01v8" in field for field in fields):
            counts["pfet"] += 1
        elif any("res_high_po" in field for field in fields):
            counts["res"] += 1
            counts["res_um"] += float(values["l"])
    return counts


DRAWN_ROWS = (("dac_monotonic", "step_min_lsb of the DAC in ctle", "LSB"),
               ("dac_string_monotonic", "step_min_lsb of dac_string alone", "LSB"),
               ("peaking_step_corners", "smallest in-circuit peaking step", "dB"),
               ("peaking_bottom_corners", "bottom-code peaking", "dB"),
               ("peaking_top_corners", "top-code peaking", "dB"))
SAMPLED_ROWS = {"dac_monotonic": "dac_monotonic_samples", "dac_string_monotonic": "dac_string_monotonic_samples"}
SAMPLE_WHERE = re.compile(r"\S+ sample (\d+)")
LIMITS = ROOT / "signoff" / "ctle.limits.toml"


def read_values(path):
    """Signoff's values.csv as {(row, where): value}, for the extracted netlists only."""
    found = {}
    with Path(path).open(newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise dac.DacError(f"{path}: expected the columns row, where, value and netlist")
        for record in reader:
            if record["netlist"] == "layout":
                found[(record["row"], record["where"])] = float(record["value"])
    if not found:
        raise dac.DacError(f"{path}: no value on an extracted netlist")
    return found


def drawn(sizing, values, run, count=None):
    """The section on the string drawn in ctle: its box, the cell's area against the core's, and the rows after
    extraction."""
    from busora import layout
    from busora.layout import core

    count = row_samples() if count is None else count

    devices, currents = sizing["devices"], layout.branch_currents(sizing)
    placed = layout.place(devices, currents, sizing["dac"])
    x0, y0, x1, y1 = placed.cell.box
    core_box = core.place(devices, currents).script.box
    whole = placed.script.box

    def area(box):
        return (box[2] - box[0]) * (box[3] - box[1])

    lines = ["", "## The string drawn in ctle", "",
             f"The string that `ctle` holds is graded by the core's sizing on the sized core, with the maps and grading "
             f"above. It is drawn {x1 - x0:.2f} um by {y1 - y0:.2f} um ({area(placed.cell.box):.0f} um²) below the core, "
             f"which alone is {core_box[2] - core_box[0]:.2f} um by {core_box[3] - core_box[1]:.2f} um "
             f"({area(core_box):.0f} um²). The whole cell is {whole[2] - whole[0]:.2f} um by {whole[3] - whole[1]:.2f} um "
             f"({area(whole):.0f} um²). The figures below are the extracted netlists' in {run}.", "",
             f"| Figure | tt | ss_hot | ff_cold | least of {count} samples |", "|---|---|---|---|---|"]
    for row, name, unit in DRAWN_ROWS:
        corners = [values.get((row, corner)) for corner in ("tt", "ss_hot", "ff_cold")]
        if any(value is None for value in corners):
            raise dac.DacError(f"the values hold no {row} at every corner")
        least = f"{min(sampled_values(values, SAMPLED_ROWS[row], count)):.3f}" if row in SAMPLED_ROWS else ""
        lines.append(f"| {name} ({unit}) | " + " | ".join(f"{value:.3f}" for value in corners) + f" | {least} |")
    return lines


def sampled_values(values, row, count):
    """The mismatch samples of a row alone, its corner entries left out; exactly count of them, one for each sample."""
    found = {}
    for (name, where), value in values.items():
        match = SAMPLE_WHERE.fullmatch(where) if name == row else None
        if match:
            found[int(match.group(1))] = value
    if len(found) != count:
        raise dac.DacError(f"the values hold {len(found)} samples of {row}, the row asks for {count}")
    return list(found.values())


def row_samples(limits_path=LIMITS):
    """The sample count of each sampled row that the drawn section quotes, from the locked limits."""
    rows = {entry["name"]: entry for entry in tomllib.loads(Path(limits_path).read_text()).get("spec", [])}
    counts = set()
    for row in SAMPLED_ROWS.values():
        if row not in rows or "samples" not in rows[row]:
            raise dac.DacError(f"{limits_path} holds no sample count for {row}")
        counts.add(int(rows[row]["samples"]))
    if len(counts) != 1:
        raise dac.DacError(f"the sampled rows of {limits_path} ask for different sample counts {sorted(counts)}")
    return counts.pop()


def report(study, commit, sizing=None, values=None, run=None):
    """doc/reports/dac.md from dac.json."""
    versions = study["versions"]
    order = [version for version in VERSIONS if version in versions]
    lines = ["# Boost DAC study", ""]
    chosen = study["choice"]
    lines.append(
        f"Busora sizes three 4-bit boost DAC versions against the same budgets on the sized core's schematic and picks "
        f"the smallest that meets them all. The figures below come from one run of `python -m busora.study size "
        f"build/ctle/sizing.json` on the build of commit {commit} ({study['ngspice_runs']} ngspice runs in all, "
        f"one thread each). This page is written from that run's `build/dac/dac.json` by "
        f"`python -m busora.study report build/dac/dac.json`.")
    lines.append("")
    if chosen:
        lines.append(f"The {NAMES[chosen]} is chosen: it meets every budget with the least area, "
                     f"{versions[chosen]['area_um2']:.0f} um².")
    else:
        lines.append("No version meets every budget, so none is chosen.")
    for version in order:
        if versions[version]["misses"]:
            lines += ["", f"The {NAMES[version]} cannot be chosen: {'; '.join(versions[version]['misses'])}."]
    if sizing is not None:
        lines += drawn(sizing, values, run)
    lines += ["", "## Versions", ""]
    for version in order:
        lines += [f"**{NAMES[version][0].upper() + NAMES[version][1:]}** (`{dac.CELLS[version]}`). {DESCRIPTIONS[version]}", ""]
    lines += ["| Figure | " + " | ".join(NAMES[version] for version in order) + " |",
              "|---|" + "---|" * len(order)]

    def cells(function):
        found = []
        for version in order:
            entry = versions[version]
            try:
                found.append(function(entry) if entry.get("sized") else "not sized")
            except KeyError:
                found.append("not recorded")
        return " | ".join(found)

    def counts(entry):
        found = device_counts(module_netlist(entry))
        return (f"{found['nfet']} nfet, {found['pfet']} pfet, {found['res']} res_high_po pieces "
                f"({found['res_um']:.0f} um)")

    def shown(value):
        return "never" if value == float("inf") else f"{value * 1e9:.1f} ns"

    def settle(entry):
        return ", ".join(f"{key.replace('_to_', ' to ')}: {shown(value)}"
                         for key, value in entry["figures"]["settle_s"]["ss_hot"].items())

    def middle(entry):
        found = [(value, condition, key) for condition, changes in entry["figures"]["settle_s"].items()
                 for key, value in changes.items() if key in ("7_to_8", "8_to_7")]
        unsettled = sorted({condition for value, condition, _ in found if value == float("inf")})
        if unsettled:
            return "never, at " + ", ".join(unsettled)
        value, condition, key = max(found)
        return f"{shown(value)} ({condition}, {key.replace('_to_', ' to ')})"

    def margins(entry):
        loops = entry["figures"].get("loops")
        if loops is None:
            return "no loop bench"
        if loops["worst"] is None:
            return "bench failed"
        return ", ".join(f"{name} {value['margin_deg']:.1f}° ({value['condition']}, code {value['code']}, "
                         f"{value['unity_hz'] / 1e6:.1f} MHz)" for name, value in loops["worst"].items())

    rows = [
        ("devices", counts),
        ("area", lambda entry: f"{entry['area_um2']:.0f} um²"),
        ("static current, most over codes and conditions", lambda entry: f"{entry['figures']['current_max_a'] * 1e6:.1f} uA"),
        ("smallest in-circuit peaking step", lambda entry: f"{entry['figures']['step_min_db']:.3f} dB ({entry['figures']['step_min_at']})"),
        ("the same on the peaking maps, at sizing", lambda entry: f"{entry['sizing']['map_step_db']:.3f} dB"),
        ("highest bottom-code peaking", lambda entry: f"{entry['figures']['bottom_max_db']:.2f} dB ({entry['figures']['bottom_max_at']})"),
        ("lowest top-code peaking", lambda entry: f"{entry['figures']['top_min_db']:.2f} dB ({entry['figures']['top_min_at']})"),
        ("least step alone over its tt value, corners", lambda entry: ", ".join(
            f"{name} {value:.2f}" for name, value in entry["figures"]["alone_share_corners"].items())),
        ("the same, least of 40 samples", lambda entry: f"{entry['figures']['alone_share_samples_min']:.2f}"),
        ("step_min_lsb, corners", lambda entry: ", ".join(
            f"{name} {value:.3f}" for name, value in entry["figures"]["step_min_lsb_corners"].items())),
        ("step_min_lsb, least of 40 samples", lambda entry: f"{entry['figures']['step_min_lsb_samples_min']:.3f}"),
        ("settling at ss_hot", settle),
        ("slowest settling of the middle step, every condition", middle),
        ("least phase margin of each reference loop", margins),
        ("ngspice runs, sizing and check", lambda entry: f"{entry['ngspice_runs']['sizing']} and {entry['ngspice_runs']['check']}"),
        ("budgets missed", lambda entry: "; ".join(entry["misses"]) or "none"),
    ]
    for name, function in rows:
        lines.append(f"| {name} | {cells(function)} |")
    lines += ["", "## Smallest in-circuit step at each condition", "",
              "| Condition | " + " | ".join(NAMES[version] for version in order) + " |", "|---|" + "---|" * len(order)]
    for condition in study["conditions"]:
        lines.append(f"| {condition} | " + cells(lambda entry: "{:.3f} dB, code {} to {}".format(
            entry["in_circuit"][condition]["step_min_db"], entry["in_circuit"][condition]["step_min_code"],
            entry["in_circuit"][condition]["step_min_code"] + 1)) + " |")
    lines += loop_table(versions)
    budget = study["budget"]
    lines += ["", "## Budgets and runs", "",
              f"In circuit, each version drives MD's gate in the sized core's schematic at tt, ss_hot, ff_cold and the six "
              f"crossings of the crossings report, and every one of the 15 steps of the 1 GHz peaking must be at least "
              f"{budget['step_db']} dB, the bottom code at most {budget['bottom_db']} dB and the top code at least "
              f"{budget['top_db']} dB. Alone, every output step in the boost direction must keep at least "
              f"{budget['alone_share']} of its tt value at the three corners and in {study['samples']} mismatch samples "
              f"at tt (seeds {study['first_seed']} to {study['first_seed'] + study['samples'] - 1}). The static current of "
              f"the DAC and its references must stay at or under {budget['current_a'] * 1e3:g} mA at every code and "
              f"condition, and the output must settle within half a mean step in {budget['settle_s'] * 1e6:g} us at "
              f"ss_hot after a change from code 0 to 15 and back, with MD's gate as its load. The change from code 7 to 8 "
              f"and back is held to the same limit at every condition, because it exercises a version's reference "
              f"loops, and an output that ends away from its code's operating point has not settled.",
              "",
              "Each version is graded on peaking maps, the core's 1 GHz peaking against an ideal level on MD's gate at each "
              "condition, and the graded cell is then checked in full. The maps' smallest step and the in-circuit one are "
              "two simulations of the same figure. The area is the floorplan of each version's device boxes, as Magic's "
              "generators draw them, in rows at the core layout's spacing, with its references and decoder.",
              ""]
    return "\n".join(lines)


def loop_table(versions):
    """Each reference loop's least margin over the codes at each condition, for every version with a loop bench."""
    lines = []
    for version, entry in versions.items():
        loops = entry.get("figures", {}).get("loops") if entry.get("sized") else None
        if not loops or not loops["table"]:
            continue
        lines += ["", f"## Reference loops of the {NAMES[version]}", "",
                  f"Each loop is broken at its OTA's feedback gate in a copy of the cell made for the loop-gain bench "
                  f"alone, with a series voltage and a shunt current injection (Tian's method), at every code and "
                  f"condition with the DAC in circuit. The table gives the code with the least phase margin. The study "
                  f"refuses the version when a loop has less than {dac_loop.MARGIN_DEG:g} degrees anywhere.", "",
                  f"| Condition | Loop | Code | Loop gain at {dac_loop.START_HZ:g} Hz | Unity-gain frequency | "
                  f"Phase margin |",
                  "|---|---|---|---|---|---|"]
        for condition, found in loops["table"].items():
            for name, value in found.items():
                lines.append(f"| {condition} | {name} | {value['code']} | {value['gain_db']:.1f} dB | "
                             f"{value['unity_hz'] / 1e6:.2f} MHz | {value['margin_deg']:.1f}° |")
    return lines


def module_netlist(entry):
    version = next(name for name, cell in dac.CELLS.items() if cell == entry["cell"])
    return module(version).netlist(entry["point"], "dac.json")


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
    writing = commands.add_parser("report", help="write the study's report from dac.json")
    writing.add_argument("study")
    writing.add_argument("--commit", required=True)
    writing.add_argument("--out", default="doc/reports/dac.md")
    writing.add_argument("--sizing", help="sizing.json of the drawn ctle, for the section on the drawn string")
    writing.add_argument("--values", help="signoff's spec/values.csv of a run on that build")
    writing.add_argument("--run", help="the signoff run that wrote the values, as the report names it")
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
        elif arguments.command == "report":
            if (arguments.sizing is None) != (arguments.values is None) or (arguments.values and not arguments.run):
                raise dac.DacError("--sizing, --values and --run go together")
            sizing = json.loads(Path(arguments.sizing).read_text()) if arguments.sizing else None
            values = read_values(arguments.values) if arguments.values else None
            text = report(json.loads(Path(arguments.study).read_text()), arguments.commit, sizing, values, arguments.run)
            Path(arguments.out).write_text(text)
        else:
            redraw(arguments.study, arguments.out)
    except (dac.DacError, OSError, KeyError, json.JSONDecodeError) as error:
        print(f"busora.study: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
