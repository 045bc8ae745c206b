import functools
import os
import re
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from busora import ROOT

LIMITS = ROOT / "signoff" / "ctle.limits.toml"
RESCAP = {None: "nom", "high": "high", "low": "low"}
RESCAP_FILE = {"nom": "typical", "high": "high", "low": "low"}


class KitError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str = "nom"
    cap: str = "nom"
    params: dict = field(default_factory=dict)


def corners(limits=LIMITS):
    return list(_corners(Path(limits)))


# the sizing grid asks for corners and kit parameters on every candidate, so each file is read once
@functools.cache
def _corners(limits):
    data = tomllib.loads(limits.read_text())
    found = []
    for entry in data.get("corner", []):
        found.append(Corner(entry["name"], entry["process"], float(entry["vdd"]), float(entry["temp"]),
                            RESCAP[entry.get("res")], RESCAP[entry.get("cap")], dict(entry.get("params", {}))))
    if not found:
        raise KitError(f"{limits}: no [[corner]] entries")
    return tuple(found)


def corner(name, limits=LIMITS):
    for item in corners(limits):
        if item.name == name:
            return item
    raise KitError(f"no corner named {name!r} in {limits}")


def kit_path(*parts):
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    path = Path(root, "sky130A", *parts)
    if not path.exists():
        raise KitError(f"the sky130A kit has no {path}")
    return path


def models_dir():
    return kit_path("libs.tech", "combined", "continuous")


def model_header(item, mismatch=False):
    folder = models_dir()
    lines = [
        f".param mc_mm_switch={1 if mismatch else 0} mc_pr_switch=0",
        ".param corner_factor=1 process_mc_factor=1 mismatch_factor=1",
        f".include {folder}/parameters_fet_{item.process}.spice",
        f".include {folder}/parameters_res_{item.res}.spice",
        f".include {folder}/parameters_cap_{item.cap}.spice",
    ]
    for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {folder}/models_{name}.spice")
    # the discrete files define the width-named resistors that Magic's extraction writes
    combined = folder.parent
    rescap = f"res_{RESCAP_FILE[item.res]}__cap_{RESCAP_FILE[item.cap]}"
    lines += [
        f".include {combined}/corners/{item.process}.spice",
        f".include {combined}/corners/{item.process}/specialized_cells.spice",
        f".include {combined}/rescap/{rescap}.spice",
        f".include {combined}/rescap/{rescap}__lin.spice",
    ]
    lines.append(f".temp {item.temp:g}")
    return "\n".join(lines) + "\n"


def param(file_name, name):
    return _param_in(os.environ.get("PDK_ROOT"), file_name, name)


# the sizing asks for the same few parameters on every candidate
@functools.cache
def _param_in(root, file_name, name):
    return _param(models_dir() / file_name, name)


@functools.cache
def _param(path, name):
    file_name = path.name
    text = path.read_text()
    match = re.search(rf"\.param\s+{name}\s*=\s*\{{([-+0-9.eE]+)\+corner_factor\*([-+0-9.eE]+)\}}", text)
    if not match:
        raise KitError(f"{file_name}: cannot read {name}")
    return float(match.group(1)) + float(match.group(2))


def mim_capacitance(w_um, l_um, item):
    area_f = param(f"parameters_cap_{item.cap}.spice", "sw_cap_mim_ca")
    delta_um = param(f"parameters_cap_{item.cap}.spice", "sw_cap_mim_dw") * 1e6
    return area_f * (w_um + delta_um) * (l_um + delta_um)
