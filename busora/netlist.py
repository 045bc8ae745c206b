import json
from pathlib import Path

import jinja2

from busora import ROOT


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
    return dict(point, pair=pair, load=load, tail=tail, source=source)


def _template(point, source, dac):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(ROOT / "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.get_template("ctle.spice.j2").render(context(point, source), dac=dac)


def render_core(point, source="sizing.json"):
    """The core alone as ctle_core, MD's gate on its vctl port, for the operating points and the peaking maps."""
    return _template(point, source, False)


def render(point, dac_point, source="sizing.json"):
    """The ctle cell: the string DAC's subcircuit, then the core with the DAC on MD's gate."""
    from busora import dac_string

    return dac_string.netlist(dac_point, source) + "\n" + _template(point, source, True)


def read_sizing(sizing_path):
    sizing = json.loads(Path(sizing_path).read_text())
    if "dac" not in sizing or "point" not in sizing["dac"]:
        raise ValueError(f"{sizing_path} holds no boost DAC")
    return sizing


def write(sizing_path, out_dir):
    """ctle.spice and dac_string.spice from sizing.json."""
    from busora import dac_string

    sizing_path, out_dir = Path(sizing_path), Path(out_dir)
    sizing = read_sizing(sizing_path)
    out_dir.mkdir(parents=True, exist_ok=True)
    text = render(sizing["devices"], sizing["dac"]["point"], sizing_path.name)
    (out_dir / "ctle.spice").write_text(text)
    (out_dir / f"{dac_string.CELL}.spice").write_text(dac_string.netlist(sizing["dac"]["point"], sizing_path.name))
    return text
