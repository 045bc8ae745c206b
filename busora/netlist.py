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


def render(point, source="sizing.json"):
    environment = jinja2.Environment(
        loader=jinja2.FileSystemLoader(ROOT / "templates"),
        undefined=jinja2.StrictUndefined,
        keep_trailing_newline=True,
    )
    return environment.get_template("ctle.spice.j2").render(context(point, source))


def write(sizing_path, netlist_path):
    sizing_path = Path(sizing_path)
    point = json.loads(sizing_path.read_text())["devices"]
    text = render(point, sizing_path.name)
    Path(netlist_path).parent.mkdir(parents=True, exist_ok=True)
    Path(netlist_path).write_text(text)
    return text
