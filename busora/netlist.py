import json
import math
from pathlib import Path

import jinja2

from busora import ROOT

# the study's DAC versions that their benches feed from a copy of the core's bias diode
DAC_BENCH_CELLS = ("dac_r2r", "dac_current")
DAC_BENCH_TEMPLATE = "dac_alone.sp.j2"
BENCH_FOLDER = "benches"


def _pair_units(pair):
    # ABBA: the a units sit outside, the b units inside
    units = []
    for index, letter in enumerate("ab"):
        units.append(dict(side="1", index=letter, drain="outn", gate="inp", source="sp"))
        units.append(dict(side="2", index=letter, drain="outp", gate="inn", source="sn"))
    return units


def _side_units(count, first, second, prefix_one, prefix_two):
    units = []
    for index in range(count):
        letter = "abcdefgh"[index]
        units.append(dict(side=prefix_one, index=letter, node=first))
        units.append(dict(side=prefix_two, index=letter, node=second))
    return units


def context(point, source="sizing.json"):
    pair = dict(point["pair"], units=_pair_units(point["pair"]))
    load = dict(point["load"], units=_side_units(point["load"]["units_per_side"], "outn", "outp", "1", "2"))
    tail = dict(point["tail"], units=_side_units(point["tail"]["units_per_side"], "sp", "sn", "3", "4"))
    return dict(point, pair=pair, load=load, tail=tail, bias=drawn_bias(point), source=source)


def drawn_bias(point):
    """The bias diode with the finger count that the layout draws it with."""
    from busora.layout.core import bias_fingers

    try:
        return dict(point["bias"], nf=bias_fingers(point))
    except (KeyError, TypeError, ValueError, ZeroDivisionError):
        # a garbled diode goes on as it stands, for the bench's own check to refuse
        return point.get("bias")


def _environment(folder):
    return jinja2.Environment(
        loader=jinja2.FileSystemLoader(ROOT / folder),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )


def _template(point, source, dac):
    return _environment("templates").get_template("ctle.spice.j2").render(context(point, source), dac=dac)


def render_core(point, source="sizing.json"):
    """The core alone as ctle_core, MD's gate on its vctl port, for the operating points and the peaking maps."""
    return _template(point, source, False)


def render(point, dac_point, source="sizing.json"):
    """The ctle cell: the string DAC's subcircuit, then the core with the DAC on MD's gate."""
    from busora import dac_string

    return dac_string.netlist(dac_point, source) + "\n" + _template(point, source, True)


def render_dac_bench(cell, bias, source="sizing.json"):
    """The bench of one study DAC alone, its reference diode at the size of the core's bias diode."""
    if cell not in DAC_BENCH_CELLS:
        raise ValueError(f"no bench for a DAC cell named {cell}")
    if not isinstance(bias, dict):
        raise ValueError("the sizing holds no bias diode")
    sizes = {key: bias.get(key) for key in ("w", "l", "nf")}
    for key, value in sizes.items():
        number = isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
        if not number or value <= 0 or (key == "nf" and value != int(value)):
            raise ValueError(f"the bias diode's {key} is {value!r}")
    return _environment("benches").get_template(DAC_BENCH_TEMPLATE).render(cell=cell, bias=sizes, source=source)


def read_sizing(sizing_path):
    sizing = json.loads(Path(sizing_path).read_text())
    if "dac" not in sizing or "point" not in sizing["dac"]:
        raise ValueError(f"{sizing_path} holds no boost DAC")
    return sizing


def write(sizing_path, out_dir):
    """ctle.spice and dac_string.spice from sizing.json, and the benches of the study's other DACs."""
    from busora import dac_string

    sizing_path, out_dir = Path(sizing_path), Path(out_dir)
    sizing = read_sizing(sizing_path)
    point, dac_point, source = sizing["devices"], sizing["dac"]["point"], sizing_path.name
    # the benches are rendered first, since they check the bias diode and the core's template takes it as it stands
    files = {f"{BENCH_FOLDER}/{cell}.sp": render_dac_bench(cell, drawn_bias(point) if "bias" in point else None, source) for cell in DAC_BENCH_CELLS}
    text = files["ctle.spice"] = render(point, dac_point, source)
    files[f"{dac_string.CELL}.spice"] = dac_string.netlist(dac_point, source)
    for name, content in files.items():
        (out_dir / name).parent.mkdir(parents=True, exist_ok=True)
        (out_dir / name).write_text(content)
    return text
