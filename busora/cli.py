import argparse
import json
import sys
from pathlib import Path

from busora import ROOT


def command_size(arguments):
    from busora import netlist, size, spec

    target = spec.load(arguments.target)
    out = Path(arguments.out)
    result = size.size(target, out / "work")
    result["target"] = str(arguments.target)
    size.write(result, out / "sizing.json")
    netlist.write(out / "sizing.json", out)
    for name, entry in result["predictions"].items():
        top, bottom = entry["top"], entry["bottom"]
        simulated = result["verification"][name]
        print(f"{name}: peaking top {top['peaking_db']:.2f} dB (ngspice {simulated['top']['peaking_db']:.2f}), "
              f"bottom {bottom['peaking_db']:.2f} dB (ngspice {simulated['bottom']['peaking_db']:.2f}), "
              f"tail margin {entry['tail_margin_v'] * 1e3:.0f} mV, noise {entry.get('noise_uvrms', float('nan')):.0f} uVrms "
              f"(ngspice {simulated['noise_uvrms']:.0f}), offset sigma {top['offset_mv']:.2f} mV at code 15")
    cost = result["cost"]
    print(f"area {result['area_um2']:.0f} um2 after {cost['evaluations']} evaluations and {cost['ngspice_runs']} ngspice runs "
          f"({cost['mismatch_runs']} of them mismatch samples), {result['rounds']} rounds, and "
          f"{cost['dac_ngspice_runs']} ngspice runs grading the DAC")
    offset = result["verification"]["tt"]
    print(f"tt: offset sigma {offset['offset_top_mv']:.2f} mV at code 15 over {offset['offset_samples']} samples, "
          f"{offset['offset_top_upper_mv']:.2f} mV at the upper end of its {100 * size.OFFSET_CONFIDENCE:.0f} % interval")
    for entry in result["binding"]:
        print(f"binding: {entry['name']}, {entry['figure']}")
    return 0


def command_netlist(arguments):
    from busora import netlist

    netlist.write(arguments.sizing, arguments.out)
    return 0


def command_layout(arguments):
    from busora import layout

    from busora import netlist

    sizing = netlist.read_sizing(arguments.sizing)
    layout.build(sizing["devices"], layout.branch_currents(sizing), sizing["dac"], arguments.out)
    return 0


def command_predict(arguments):
    from busora import kit, netlist, predict, wiring

    sizing = netlist.read_sizing(arguments.sizing)
    point = sizing["devices"]
    extracted = wiring.read(arguments.netlist) if arguments.netlist else wiring.Wiring()
    items = [kit.corner(name) for name in arguments.corner] if arguments.corner else kit.corners()
    out = Path(arguments.out)
    schematic = out / "work" / "ctle.spice"
    schematic.parent.mkdir(parents=True, exist_ok=True)
    schematic.write_text(netlist.render(point, sizing["dac"]["point"], Path(arguments.sizing).name))
    found = {}
    for item in items:
        folder = out / "work" / item.name
        steps = predict.dac_levels(arguments.netlist or schematic, folder / "dac", item)
        found[item.name] = predict.predict_corner(point, item, folder, steps, extracted)
        print(predict.prediction_table(found[item.name]))
        print()
    out.mkdir(parents=True, exist_ok=True)
    (out / "predictions.json").write_text(json.dumps(found, indent=1) + "\n")
    print(f"wrote {out / 'predictions.json'}")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="busora")
    commands = parser.add_subparsers(dest="command", required=True)
    sizing = commands.add_parser("size", help="size the core for a target and write sizing.json and the netlist")
    sizing.add_argument("target")
    sizing.add_argument("--out", default=str(ROOT / "build" / "ctle"))
    rendering = commands.add_parser("netlist", help="render ctle.spice, dac_string.spice and the benches of the other "
                                                    "DACs from sizing.json")
    rendering.add_argument("sizing")
    rendering.add_argument("out", help="the folder to write them in")
    drawing = commands.add_parser("layout", help="write and run the Magic script for the core")
    drawing.add_argument("sizing")
    drawing.add_argument("--out", default=str(ROOT / "build" / "ctle"))
    predicting = commands.add_parser("predict", help="predict the gain, zero, poles and peaking of every code")
    predicting.add_argument("sizing")
    predicting.add_argument("--corner", action="append", help="a corner of the specification; every corner if left out")
    predicting.add_argument("--netlist", help="an extracted netlist whose wiring enters the real prediction")
    predicting.add_argument("--out", default=str(ROOT / "build" / "ctle" / "predict"))
    arguments = parser.parse_args(argv)
    handlers = {"size": command_size, "netlist": command_netlist, "layout": command_layout,
                "predict": command_predict}
    try:
        return handlers[arguments.command](arguments)
    except Exception as error:
        print(f"busora {arguments.command}: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
