import dataclasses
import math
import re

import pytest

from busora import ROOT
from busora.spec import SpecError, Target, load

DEFAULT = ROOT / "specs" / "ctle_2g.toml"

KEYS = [field.name for field in dataclasses.fields(Target)]


def below(value):
    return repr(math.nextafter(value, -math.inf))


def above(value):
    return repr(math.nextafter(value, math.inf))


def write_case(tmp_path, text):
    path = tmp_path / "case.toml"
    path.write_text(text)
    return path


def edited(tmp_path, drop=(), **values):
    text = DEFAULT.read_text()
    for key, literal in values.items():
        text, count = re.subn(rf"^{key} = .*$", f"{key} = {literal}", text, flags=re.M)
        assert count == 1, key
    for key in drop:
        text, count = re.subn(rf"^{key} = .*\n", "", text, flags=re.M)
        assert count == 1, key
    return write_case(tmp_path, text)


def fails(path, *words):
    with pytest.raises(SpecError) as caught:
        load(path)
    message = str(caught.value)
    assert str(path) in message
    for word in words:
        assert word in message
    return message


# default target

def test_default_values():
    target = load(DEFAULT)
    assert target == Target(
        kit="sky130",
        nyquist_hz=1e9,
        peaking_bottom_max_db=2.0,
        peaking_top_min_db=6.0,
        current_budget_a=3e-3,
        load_f=30e-15,
        input_common_mode_v=1.3,
        source_ohm=50.0,
        ibias_a=20e-6,
        vdd_v=1.8,
        vdd_min_v=1.62,
        vdd_max_v=1.98,
    )
    for key in KEYS[1:]:
        assert type(getattr(target, key)) is float, key


def test_target_is_frozen():
    target = load(DEFAULT)
    with pytest.raises(dataclasses.FrozenInstanceError):
        target.nyquist_hz = 2e9


def test_spec_error_is_value_error():
    assert issubclass(SpecError, ValueError)


def test_integer_values_are_taken_as_float(tmp_path):
    target = load(edited(tmp_path, nyquist_hz="1_000_000_000", source_ohm="50"))
    assert target.nyquist_hz == 1e9 and type(target.nyquist_hz) is float
    assert target.source_ohm == 50.0 and type(target.source_ohm) is float


# file and syntax

def test_missing_file(tmp_path):
    fails(tmp_path / "absent.toml")


def test_garbled_toml(tmp_path):
    text = DEFAULT.read_text().replace("load_f = 30e-15", "load_f = = 30e-15")
    line = text.splitlines().index("load_f = = 30e-15") + 1
    fails(write_case(tmp_path, text), f"line {line}")


def test_unterminated_string(tmp_path):
    path = write_case(tmp_path, DEFAULT.read_text().replace('kit = "sky130"', 'kit = "sky130'))
    fails(path, "line 1")


# keys

@pytest.mark.parametrize("key", KEYS)
def test_missing_key(tmp_path, key):
    fails(edited(tmp_path, drop=[key]), "missing", key)


def test_missing_table(tmp_path):
    text = DEFAULT.read_text().replace("[load]\n# per output side\nload_f = 30e-15\n", "")
    assert "load_f" not in text
    fails(write_case(tmp_path, text), "missing table", "load")


@pytest.mark.parametrize(
    "table, line, name",
    [
        ("target", "nyquist_ghz = 1.0", "target.nyquist_ghz"),
        ("supply", "vdd_typ_v = 1.8", "supply.vdd_typ_v"),
    ],
)
def test_unknown_key(tmp_path, table, line, name):
    text = DEFAULT.read_text().replace(f"[{table}]\n", f"[{table}]\n{line}\n")
    fails(write_case(tmp_path, text), "unknown key", name)


def test_unknown_table(tmp_path):
    fails(write_case(tmp_path, DEFAULT.read_text() + "\n[extra]\nnote = 1\n"), "unknown key", "extra")


def test_unknown_top_level_key(tmp_path):
    fails(write_case(tmp_path, "corner = \"tt\"\n" + DEFAULT.read_text()), "unknown key", "corner")


# types

@pytest.mark.parametrize(
    "key, literal",
    [
        ("nyquist_hz", '"1e9"'),
        ("nyquist_hz", "true"),
        ("load_f", "[30e-15]"),
        ("vdd_v", "{ value = 1.8 }"),
        ("peaking_top_min_db", "1979-05-27"),
    ],
)
def test_wrong_type(tmp_path, key, literal):
    fails(edited(tmp_path, **{key: literal}), key, "must be a number")


def test_kit_not_a_string(tmp_path):
    fails(edited(tmp_path, kit="130"), "kit", "must be a string")


def test_table_not_a_table(tmp_path):
    text = DEFAULT.read_text().replace("[load]\n# per output side\nload_f = 30e-15\n", "")
    text = "load = 30e-15\n" + text
    fails(write_case(tmp_path, text), "load", "must be a table")


@pytest.mark.parametrize("literal", ["inf", "-inf", "nan", "1" + "0" * 400])
def test_not_finite(tmp_path, literal):
    fails(edited(tmp_path, nyquist_hz=literal), "target.nyquist_hz", "finite")


# kit

def test_unknown_kit(tmp_path):
    fails(edited(tmp_path, kit='"nokit"'), "nokit", "sky130", "not known")


# limits, each checked just past the edge and just inside it

def test_negative_frequency(tmp_path):
    fails(edited(tmp_path, nyquist_hz="-1e9"), "target.nyquist_hz", "above zero")


@pytest.mark.parametrize(
    "bad, good, name",
    [
        (dict(nyquist_hz="0"), dict(nyquist_hz="1e-300"), "target.nyquist_hz"),
        (dict(load_f="0"), dict(load_f="1e-300"), "load.load_f"),
        (dict(load_f="-30e-15"), dict(load_f="5e-324"), "load.load_f"),
        (dict(ibias_a="0"), dict(ibias_a="1e-300"), "bias.ibias_a"),
        (
            dict(current_budget_a="0", ibias_a="1e-300"),
            dict(current_budget_a="2e-300", ibias_a="1e-300"),
            "target.current_budget_a",
        ),
        (
            dict(vdd_min_v="0", input_common_mode_v="1e-301"),
            dict(vdd_min_v="1e-300", input_common_mode_v="1e-301"),
            "supply.vdd_min_v",
        ),
        (dict(vdd_v="0"), dict(vdd_v="1.62"), "supply.vdd_v"),
        (dict(vdd_max_v="0"), dict(vdd_max_v="1.8"), "supply.vdd_max_v"),
        (dict(source_ohm="-1e-300"), dict(source_ohm="0"), "input.source_ohm"),
        (dict(peaking_bottom_max_db="6.0"), dict(peaking_bottom_max_db=below(6.0)), "target.peaking_bottom_max_db"),
        (dict(peaking_top_min_db="2.0"), dict(peaking_top_min_db=above(2.0)), "target.peaking_top_min_db"),
        (dict(ibias_a="3e-3"), dict(ibias_a=below(3e-3)), "bias.ibias_a"),
        (dict(vdd_min_v=above(1.8)), dict(vdd_min_v="1.8", input_common_mode_v="1.3"), "supply.vdd_min_v"),
        (dict(vdd_max_v=below(1.8)), dict(vdd_max_v="1.8"), "supply.vdd_max_v"),
        (dict(input_common_mode_v="0"), dict(input_common_mode_v="1e-300"), "input.input_common_mode_v"),
        (dict(input_common_mode_v="1.62"), dict(input_common_mode_v=below(1.62)), "input.input_common_mode_v"),
    ],
)
def test_limit_edges(tmp_path, bad, good, name):
    bad_folder = tmp_path / "bad"
    good_folder = tmp_path / "good"
    bad_folder.mkdir()
    good_folder.mkdir()

    fails(edited(bad_folder, **bad), name)

    target = load(edited(good_folder, **good))
    for key, literal in good.items():
        assert getattr(target, key) == float(literal)
