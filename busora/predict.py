import argparse
import dataclasses
import json
import math
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import jinja2
import numpy as np

from busora import ROOT, decks, devices, fit, kit, measure, model, netlist, size, wiring

KINDS = ("ideal", "real")
ERRORS = ("peak_error_db", "zero_error_pct", "gain_error_db", "pole_error_pct")
TWIN_TEMPLATE = "ctle_ideal.spice.j2"
TWIN_CELL = "ctle_ideal"
TWIN_CORE = "ctle_ideal_core"
# the fits take 40 points a decade from 100 kHz, denser than the ac bench's own sweep: on the extracted cell of commit
# d85a39e, every other point of this sweep moved the fitted zero of the real netlist by up to 11 % at ss_hot
FIT_SWEEP = "dec 40 1e5 50e9"


class PredictError(RuntimeError):
    pass


def dac_levels(netlist_path, folder, item=None, header=None):
    """MD's gate at every code, from the dac bench on a ctle netlist with its DAC."""
    try:
        deck = decks.bench_deck("dac", netlist_path, "busora predict bench, the DAC's levels", item, header)
        run_folder = devices.run_deck(deck, folder, "dac.sp", decks.FILES["dac"])
        return [float(level) for level in measure.read_dac(run_folder)]
    except (decks.DeckError, measure.MeasureError, devices.SimulationError) as error:
        raise PredictError(f"the DAC's levels: {error}") from None


def nominal(point):
    """RL, RD and CD at their drawn nominal values: the kit's nominal sheet and area figures, no heads."""
    sheet = kit.param("parameters_res_nom.spice", "sw_sky130_fd_pr__res_high_po_rs")
    area = kit.param("parameters_cap_nom.spice", "sw_cap_mim_ca")
    load, rdeg, cdeg = point["load"], point["rdeg"], point["cdeg"]
    unit = sheet * load["l"] / load["w"]
    half = sheet * rdeg["l"] / rdeg["w"]
    cap_half = area * cdeg["w"] * cdeg["l"]
    return {"load_unit_ohm": unit, "rl_ohm": unit / load["units_per_side"], "rdeg_half_ohm": half,
            "rdeg_ohm": 2 * half, "cdeg_half_f": cap_half, "cdeg_f": 2 * cap_half}


def twin_netlist(point, dac_point=None, source="sizing.json"):
    """The ideal-R-and-C twin: with the DAC on code pins as ctle_ideal, or alone with MD's gate on vctl as ctle_ideal_core."""
    from busora import dac_string

    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(ROOT / "benches"),
                                     undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    values = {name: f"{value:.6g}" for name, value in nominal(point).items()}
    text = environment.get_template(TWIN_TEMPLATE).render(dict(netlist.context(point, source), ideal=values,
                                                               dac=dac_point is not None))
    return text if dac_point is None else dac_string.netlist(dac_point, source) + "\n" + text


def ideal_half(point, bias, item):
    """The twin's half circuit: RL, RD and CD at their nominal values, and the kit transistors' own capacitances,
    which the twin keeps, at the output and the source."""
    values = nominal(point)
    return model.HalfCircuit(gm=bias.gm, gmb=bias.gmb, gds=bias.gds, rl=values["rl_ohm"],
                             rdeg=model.parallel(values["rdeg_ohm"], bias.md_ohm), cdeg=values["cdeg_f"],
                             cout=item.params["cload"] + bias.pair_drain_cap, g_tail=bias.tail_gds,
                             c_source=bias.tail_drain_cap + bias.pair_source_cap + bias.md_junction_cap)


def real_half(point, bias, item, extracted):
    return size.half_circuit(point, bias, item, extracted)


def figures(half):
    pole, output_pole = half.poles_hz
    return {"dc_gain_db": 20 * math.log10(half.dc_gain), "zero_hz": half.zero_hz, "pole_hz": pole,
            "output_pole_hz": output_pole, "peaking_db": half.peaking_db(measure.LOW_HZ, measure.HIGH_HZ)}


def predict_corner(point, item, folder, steps, extracted=wiring.Wiring()):
    """Both predictions of every code at one corner, at MD's gate levels steps, from two ngspice operating-point runs;
    the real one has the wiring."""
    folder = Path(folder)
    jobs = {"real": (None, "ctle_core"), "ideal": (twin_netlist(point), TWIN_CORE)}
    with ThreadPoolExecutor(max_workers=len(jobs)) as pool:
        found = {kind: pool.submit(devices.biases, point, item, steps, folder / f"op_{kind}", text, cell)
                 for kind, (text, cell) in jobs.items()}
        biases = {kind: future.result() for kind, future in found.items()}
    codes = []
    for code, level in enumerate(steps):
        ideal = figures(ideal_half(point, biases["ideal"][code], item))
        real = figures(real_half(point, biases["real"][code], item, extracted))
        codes.append({"code": code, "vctl": level, "md_ohm": biases["real"][code].md_ohm, "ideal": ideal,
                      "real": real, "zero_shift_pct": 100 * (real["zero_hz"] / ideal["zero_hz"] - 1)})
    return {"corner": item.name, "wiring": dataclasses.asdict(extracted), "codes": codes}


def prediction_table(prediction):
    lines = [f"{prediction['corner']}: predicted, ideal R and C | real devices",
             "code  vctl    gain dB  zero MHz  pole MHz  out GHz  peak dB | gain dB  zero MHz  pole MHz  "
             "out GHz  peak dB | zero shift %"]
    for entry in prediction["codes"]:
        row = f"{entry['code']:>4}  {entry['vctl']:5.3f}"
        for kind in KINDS:
            value = entry[kind]
            row += (f"  {value['dc_gain_db']:7.2f}  {value['zero_hz'] / 1e6:8.1f}  {value['pole_hz'] / 1e6:8.1f}  "
                    f"{value['output_pole_hz'] / 1e9:7.2f}  {value['peaking_db']:7.2f}" + (" |" if kind == "ideal" else ""))
        lines.append(row + f" | {entry['zero_shift_pct']:8.1f}")
    return "\n".join(lines)


def simulated(responses):
    """The fitted gain, zero and poles and the measured peaking of every code's simulated response.

    The top code, whose zero and first pole lie a decade under the output pole, is fitted alone up to
    2 GHz. Every other code is fitted against it, since at the low codes the zero and the first pole
    sit among the output's poles.
    """
    frequency, top = responses[-1]
    try:
        reference = fit.fit(frequency, top)
    except fit.FitError as error:
        raise PredictError(f"code {len(responses) - 1}: {error}") from None
    found = []
    for code, (frequency_here, response) in enumerate(responses):
        try:
            if not np.array_equal(frequency_here, frequency):
                raise fit.FitError("the sweep differs from the top code's")
            result = reference if code == len(responses) - 1 else fit.fit_relative(frequency, response, top, reference)
            peaking = (measure.gain_db_at(frequency, response, measure.HIGH_HZ)
                       - measure.gain_db_at(frequency, response, measure.LOW_HZ))
        except (fit.FitError, measure.MeasureError) as error:
            raise PredictError(f"code {code}: {error}") from None
        found.append({"dc_gain_db": result.gain_db, "zero_hz": result.zero_hz, "pole_hz": result.pole_hz,
                      "output_pole_hz": result.output_pole_hz, "peaking_db": peaking, "misfit_db": result.misfit_db,
                      "misfit_degrees": result.misfit_degrees})
    return found


def errors(predicted, fitted):
    """How far one code's prediction lies from ngspice, with the zero and pole as shares of the fitted ones."""
    return {"peak_error_db": abs(predicted["peaking_db"] - fitted["peaking_db"]),
            "zero_error_pct": 100 * abs(predicted["zero_hz"] - fitted["zero_hz"]) / fitted["zero_hz"],
            "gain_error_db": abs(predicted["dc_gain_db"] - fitted["dc_gain_db"]),
            "pole_error_pct": 100 * abs(predicted["pole_hz"] - fitted["pole_hz"]) / fitted["pole_hz"]}


def worst(per_code):
    """The largest of each error over the codes, with the code that gives it."""
    if not per_code:
        raise PredictError("no codes to compare")
    found = {}
    for name in ERRORS:
        values = [entry[name] for entry in per_code]
        if not all(math.isfinite(value) for value in values):
            raise PredictError(f"{name} is not finite at some code")
        code = int(np.argmax(values))
        found[name] = (values[code], code)
    return found


def bench_corner(environ):
    """The corner of the run, with its supply, temperature and parameters as signoff sets them."""
    try:
        name = environ["SIGNOFF_CORNER"]
    except KeyError:
        raise PredictError("SIGNOFF_CORNER is not set") from None
    item = kit.corner(name)
    params = {}
    for key, value in item.params.items():
        text = environ.get(f"SIGNOFF_{key.upper()}")
        params[key] = float(text) if text else value
    vdd = float(environ.get("SIGNOFF_VDD") or item.vdd)
    temp = float(environ.get("SIGNOFF_TEMP") or item.temp)
    return kit.Corner(item.name, item.process, vdd, temp, item.res, item.cap, params)


def bench(sizing_path, environ):
    """The predict bench at one corner: the prediction, ngspice on the netlist under test and on the twin, the fits."""
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not environ.get(key):
            raise PredictError(f"{key} is not set")
    item = bench_corner(environ)
    folder = Path(environ["SIGNOFF_DIR"])
    if not Path(environ["SIGNOFF_NETLIST"]).is_file():
        raise PredictError(f"cannot read the netlist under test {environ['SIGNOFF_NETLIST']}")
    sizing = netlist.read_sizing(sizing_path)
    point = sizing["devices"]
    twin_path = folder / "ctle_ideal.spice"
    twin_path.write_text(twin_netlist(point, sizing["dac"]["point"], Path(sizing_path).name))
    header = environ["SIGNOFF_HEADER"]
    steps = dac_levels(environ["SIGNOFF_NETLIST"], folder / "dac", header=header)
    try:
        ac_decks = {"real": decks.bench_deck("ac", environ["SIGNOFF_NETLIST"], f"busora predict bench, ctle at {item.name}",
                                             header=header, sweep=FIT_SWEEP),
                    "ideal": decks.bench_deck("ac", twin_path, f"busora predict bench, {TWIN_CELL} at {item.name}",
                                              header=header, cell=TWIN_CELL, sweep=FIT_SWEEP)}
    except decks.DeckError as error:
        raise PredictError(str(error)) from None

    def run(kind):
        return measure.read_ac(devices.run_deck(ac_decks[kind], folder / f"ac_{kind}", "ac.sp", decks.FILES["ac"]))

    try:
        extracted = wiring.read(environ["SIGNOFF_NETLIST"])
    except wiring.WiringError as error:
        raise PredictError(str(error)) from None
    with ThreadPoolExecutor(max_workers=3) as pool:
        prediction = pool.submit(predict_corner, point, item, folder / "prediction", steps, extracted)
        responses = {kind: pool.submit(run, kind) for kind in KINDS}
        prediction = prediction.result()
        responses = {kind: future.result() for kind, future in responses.items()}
    comparison = {kind: [] for kind in KINDS}
    for kind in KINDS:
        try:
            fitted = simulated(responses[kind])
        except PredictError as error:
            raise PredictError(f"{kind}: {error}") from None
        for entry, found in zip(prediction["codes"], fitted):
            entry[f"{kind}_simulated"] = found
            entry[f"{kind}_errors"] = errors(entry[kind], found)
            comparison[kind].append(entry[f"{kind}_errors"])
    result = {"corner": item.name, "prediction": prediction,
              "worst": {kind: worst(comparison[kind]) for kind in KINDS}}
    (folder / "predict.json").write_text(json.dumps(result, indent=1) + "\n")
    return result


def report_tables(result):
    """Markdown tables of one bench run, predicted beside fitted for every code, and the zero shift."""
    lines = []
    for kind in KINDS:
        against = "the ideal-R-and-C twin" if kind == "ideal" else "the netlist under test"
        lines += [f"### {kind.capitalize()} R and C, against {against}" if kind == "ideal" else
                  f"### Real devices, against {against}", "",
                  "| code | vctl (V) | DC gain (dB) | zero (MHz) | first pole (MHz) | 1 GHz peaking (dB) |",
                  "|---|---|---|---|---|---|"]
        for entry in result["prediction"]["codes"]:
            predicted, found = entry[kind], entry[f"{kind}_simulated"]
            lines.append(f"| {entry['code']} | {entry['vctl']:.3f} "
                         f"| {predicted['dc_gain_db']:.2f} / {found['dc_gain_db']:.2f} "
                         f"| {predicted['zero_hz'] / 1e6:.0f} / {found['zero_hz'] / 1e6:.0f} "
                         f"| {predicted['pole_hz'] / 1e6:.0f} / {found['pole_hz'] / 1e6:.0f} "
                         f"| {predicted['peaking_db']:.2f} / {found['peaking_db']:.2f} |")
        worst = result["worst"][kind]
        lines += ["", "| largest error | value | code |", "|---|---|---|"]
        for name, (value, code) in worst.items():
            lines.append(f"| {name.replace('_', ' ').replace(' db', ' (dB)').replace(' pct', ' (%)')} "
                         f"| {value:.2f} | {code} |")
        lines.append("")
    lines += ["### Zero shift, real against ideal", "", "| code | ideal zero (MHz) | real zero (MHz) | shift (%) |",
              "|---|---|---|---|"]
    for entry in result["prediction"]["codes"]:
        lines.append(f"| {entry['code']} | {entry['ideal']['zero_hz'] / 1e6:.0f} | {entry['real']['zero_hz'] / 1e6:.0f} "
                     f"| {entry['zero_shift_pct']:.1f} |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m busora.predict")
    parser.add_argument("sizing", nargs="?", default=str(ROOT / "build" / "ctle" / "sizing.json"))
    parser.add_argument("--report", metavar="PREDICT_JSON", help="print the markdown tables of one bench run and stop")
    arguments = parser.parse_args(argv)
    if arguments.report:
        try:
            print(report_tables(json.loads(Path(arguments.report).read_text())), end="")
        except (OSError, ValueError, KeyError) as error:
            print(f"busora.predict: cannot read {arguments.report}: {error}", file=sys.stderr)
            return 1
        return 0
    try:
        result = bench(arguments.sizing, os.environ)
    except (PredictError, devices.SimulationError, measure.MeasureError, kit.KitError, size.SizingError,
            OSError, ValueError) as error:
        print(f"busora.predict: {error}", file=sys.stderr)
        return 1
    # the tables go to stderr, since signoff reads every name and number on stdout as a figure
    print(report_tables(result), file=sys.stderr)
    for kind in KINDS:
        for name, (value, _) in result["worst"][kind].items():
            print(f"{kind}_{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
