import math
import tomllib
from dataclasses import dataclass
from pathlib import Path

KITS = ("sky130",)

TABLES = {
    "target": ("nyquist_hz", "peaking_bottom_max_db", "peaking_top_min_db", "current_budget_a"),
    "load": ("load_f",),
    "input": ("input_common_mode_v", "source_ohm"),
    "bias": ("ibias_a",),
    "supply": ("vdd_v", "vdd_min_v", "vdd_max_v"),
}

POSITIVE = ("nyquist_hz", "load_f", "current_budget_a", "ibias_a", "vdd_v", "vdd_min_v", "vdd_max_v")

TABLE_OF = {key: table for table, keys in TABLES.items() for key in keys}


class SpecError(ValueError):
    pass


@dataclass(frozen=True)
class Target:
    kit: str
    nyquist_hz: float
    peaking_bottom_max_db: float
    peaking_top_min_db: float
    current_budget_a: float
    load_f: float
    input_common_mode_v: float
    source_ohm: float
    ibias_a: float
    vdd_v: float
    vdd_min_v: float
    vdd_max_v: float


def _dotted(key):
    return f"{TABLE_OF[key]}.{key}"


def _read(path):
    try:
        with open(path, "rb") as stream:
            return tomllib.load(stream)
    except OSError as error:
        raise SpecError(f"{path}: cannot read ({error.strerror})") from None
    except UnicodeDecodeError:
        raise SpecError(f"{path}: not UTF-8 text") from None
    except tomllib.TOMLDecodeError as error:
        raise SpecError(f"{path}: invalid TOML: {error}") from None


def _check_keys(path, found, expected, prefix):
    for key in found:
        if key not in expected:
            raise SpecError(f"{path}: unknown key {prefix}{key}")
    for key in expected:
        if key not in found:
            kind = "table" if not prefix and key in TABLES else "key"
            raise SpecError(f"{path}: missing {kind} {prefix}{key}")


def _number(path, name, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise SpecError(f"{path}: {name} must be a number, got {value!r}")
    # a huge TOML integer overflows the float conversion rather than giving inf
    try:
        number = float(value)
    except OverflowError:
        number = math.inf
    if not math.isfinite(number):
        raise SpecError(f"{path}: {name} must be finite, got {value!r}")
    return number


def _check_limits(path, target):
    for key in POSITIVE:
        value = getattr(target, key)
        if value <= 0:
            raise SpecError(f"{path}: {_dotted(key)} must be above zero, got {value:g}")

    if target.source_ohm < 0:
        raise SpecError(f"{path}: input.source_ohm must not be negative, got {target.source_ohm:g}")

    if target.peaking_bottom_max_db >= target.peaking_top_min_db:
        raise SpecError(
            f"{path}: target.peaking_bottom_max_db ({target.peaking_bottom_max_db:g} dB) "
            f"must be below target.peaking_top_min_db ({target.peaking_top_min_db:g} dB)"
        )

    if target.ibias_a >= target.current_budget_a:
        raise SpecError(
            f"{path}: bias.ibias_a ({target.ibias_a:g} A) must be below "
            f"target.current_budget_a ({target.current_budget_a:g} A), which includes it"
        )

    if target.vdd_min_v > target.vdd_v:
        raise SpecError(
            f"{path}: supply.vdd_min_v ({target.vdd_min_v:g} V) is above supply.vdd_v ({target.vdd_v:g} V)"
        )
    if target.vdd_max_v < target.vdd_v:
        raise SpecError(
            f"{path}: supply.vdd_max_v ({target.vdd_max_v:g} V) is below supply.vdd_v ({target.vdd_v:g} V)"
        )

    if not 0 < target.input_common_mode_v < target.vdd_min_v:
        raise SpecError(
            f"{path}: input.input_common_mode_v ({target.input_common_mode_v:g} V) must lie above zero "
            f"and below supply.vdd_min_v ({target.vdd_min_v:g} V)"
        )


def load(path):
    path = Path(path)
    data = _read(path)

    _check_keys(path, data, ("kit", *TABLES), "")
    kit = data["kit"]
    if not isinstance(kit, str):
        raise SpecError(f"{path}: kit must be a string, got {kit!r}")
    if kit not in KITS:
        raise SpecError(f"{path}: kit {kit!r} is not known (known kits: {', '.join(KITS)})")

    values = {}
    for table, keys in TABLES.items():
        section = data[table]
        if not isinstance(section, dict):
            raise SpecError(f"{path}: {table} must be a table, got {section!r}")
        _check_keys(path, section, keys, f"{table}.")
        for key in keys:
            values[key] = _number(path, f"{table}.{key}", section[key])

    target = Target(kit=kit, **values)
    _check_limits(path, target)
    return target
