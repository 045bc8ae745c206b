import json
import math

import numpy as np
import pytest

from busora import ROOT, devices, kit, noise, size, tables

POINT = json.loads((ROOT / "tests" / "cases" / "sized_point.json").read_text())
FRACTIONS = json.loads((ROOT / "tests" / "cases" / "dac_record.json").read_text())["fractions"]


@pytest.fixture(scope="module")
def device_tables(tmp_path_factory):
    built, runs = tables.build(tmp_path_factory.mktemp("tables"))
    assert runs == len(kit.corners())
    return built


@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    return size.operating_points(POINT, tmp_path_factory.mktemp("op"))


# against the whole core in ngspice

GDS_MISS = pytest.mark.xfail(strict=True, reason=(
    "busora:miss:table_gds_under_kit_behaviour: under the kit's ngspice behaviour the tables' pair gds at ss_hot "
    "lies 5.2 % over the 7-finger pair of the sized point, past the 5 % of this comparison"))


@pytest.mark.parametrize("name", ["tt", pytest.param("ss_hot", marks=GDS_MISS), "ff_cold"])
@pytest.mark.parametrize("code_name", ["bottom", "top"])
def test_table_operating_points_agree_with_the_core_in_ngspice(device_tables, simulated, name, code_name):
    table = size.table_biases(POINT, device_tables, FRACTIONS)[(name, code_name)]
    core = simulated[(name, code_name)]
    for field, tolerance in (("current_a", 0.03), ("gm", 0.03), ("gmb", 0.03), ("gds", 0.05), ("tail_gm", 0.03),
                             ("tail_gds", 0.05), ("rl", 0.005), ("rdeg", 0.005), ("pair_drain_cap", 0.03),
                             ("tail_drain_cap", 0.03), ("tail_vdsat", 0.03)):
        assert getattr(table, field) == pytest.approx(getattr(core, field), rel=tolerance), field
    assert table.source_v == pytest.approx(core.source_v, abs=0.01)
    if code_name == "bottom":
        assert table.md_gds == pytest.approx(core.md_gds, rel=0.1)


def test_table_predictions_agree_with_the_core_in_ngspice(device_tables, simulated):
    from_tables = size.predict(POINT, size.table_biases(POINT, device_tables, FRACTIONS))
    from_core = size.predict(POINT, simulated)
    for name in from_core:
        for code_name in ("bottom", "top"):
            assert from_tables[name][code_name]["peaking_db"] == pytest.approx(
                from_core[name][code_name]["peaking_db"], abs=0.1), (name, code_name)
        assert from_tables[name]["tail_margin_v"] == pytest.approx(from_core[name]["tail_margin_v"], abs=0.01)


def test_noise_factors_are_fitted_for_every_length(device_tables):
    for length in tables.PAIR_LENGTHS:
        for tail_length in tables.TAIL_LENGTHS:
            factors = device_tables["tt"].noise_factors(length, tail_length)
            # tnoimod=1 puts gamma well above the long-channel 2/3
            assert 1.0 < factors.pair_gamma < 3.0 and 1.0 < factors.tail_gamma < 3.0
            assert factors.pair_flicker > 0 and factors.tail_flicker > 0


# fits and lookups

def test_resistor_lines_are_recovered():
    measured = [((w, length), 100 + 50 * w + 300 * length / w) for w in (1.41, 2.85) for length in (1.0, 5.0, 10.0)]
    lines = tables.fit_resistor(measured)
    assert lines[2.85][0] == pytest.approx(300 / 2.85, rel=1e-9)
    assert lines[1.41][1] == pytest.approx(100 + 50 * 1.41, rel=1e-9)


def test_a_resistor_that_bends_fails_the_fit():
    measured = [((2.85, length), 100 + 30 * length ** 1.5) for length in (1.0, 5.0, 10.0)]
    with pytest.raises(tables.TableError, match="not linear"):
        tables.fit_resistor(measured)


def test_a_resistor_with_two_lengths_fails_the_fit():
    with pytest.raises(tables.TableError, match="three lengths"):
        tables.fit_resistor([((2.85, 1.0), 200.0), ((2.85, 10.0), 1300.0)])


def test_drain_noise_factors_are_recovered():
    frequency = np.logspace(3, 9, 61)
    gm, current, kelvin = 2e-3, 0.2e-3, 300.15
    thermal = 4 * noise.BOLTZMANN * kelvin * 1.6 * gm
    density = thermal + 1.9e-12 * current * frequency ** -tables.FLICKER_EXPONENT
    gamma, flicker = tables.fit_noise(frequency, density, gm, current, kelvin, "case")
    assert gamma == pytest.approx(1.6, rel=1e-6)
    assert flicker == pytest.approx(1.9e-12, rel=1e-6)


@pytest.mark.parametrize("change", ["short", "negative", "nan", "steeper"])
def test_a_garbled_drain_noise_spectrum_fails(change):
    frequency = np.logspace(3, 9, 61)
    density = 1e-22 + 1e-16 * frequency ** -tables.FLICKER_EXPONENT
    if change == "short":
        frequency, density = frequency[:5], density[:5]
    elif change == "negative":
        density[10] = -density[10]
    elif change == "nan":
        density[3] = math.nan
    else:
        density = 1e-22 + 1e-12 * frequency ** -2.0
    with pytest.raises(tables.TableError):
        tables.fit_noise(frequency, density, 2e-3, 0.2e-3, 300.15, "case")


def test_the_grid_is_exact_at_its_nodes_and_bilinear_between():
    inner, outer = [0.0, 1.0, 2.0], [0.0, -0.5, -1.0]
    values = np.array([[0.0, 1.0, 2.0], [10.0, 11.0, 12.0], [20.0, 21.0, 22.0]])
    grid = tables.Grid(inner, outer, values)
    assert grid(1.0, -0.5) == pytest.approx(11.0)
    assert grid(0.5, -0.25) == pytest.approx(5.5)
    assert grid(2.0, -1.0) == pytest.approx(22.0)


def test_an_untabled_length_is_refused(device_tables):
    with pytest.raises(tables.TableError, match="no pair table at l = 0.3"):
        device_tables["tt"].pair_value(0.3, "id", 0.9, -0.4, 0.8)
    with pytest.raises(tables.TableError, match="res_high_po"):
        device_tables["tt"].resistor_ohm(1.0, 5.0)


def test_a_table_run_that_writes_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(tables, "deck", lambda item: f"* empty table deck, {item.name}\n.end\n")
    with pytest.raises(devices.SimulationError, match="missing resistors.raw"):
        tables.measure(kit.corner("tt"), tmp_path)


def test_a_garbled_table_fails(tmp_path):
    traces = {tables._vector("pair", length, quantity): np.ones(7)
              for length in tables.PAIR_LENGTHS for quantity in tables.PAIR_QUANTITIES}
    with pytest.raises(tables.TableError, match="expected"):
        tables._grid(traces, "pair", tables.PAIR_LENGTHS, tables.PAIR_QUANTITIES, [0, 1, 2], [0, 1], tmp_path)
    traces[tables._vector("pair", 0.15, "id")] = np.array([1, 2, math.nan, 4, 5, 6])
    with pytest.raises(tables.TableError):
        tables._grid(traces, "pair", tables.PAIR_LENGTHS, tables.PAIR_QUANTITIES, [0, 1, 2], [0, 1], tmp_path)


@pytest.mark.xfail(strict=True, reason="busora:miss:table_bias_diode_bin in signoff/pending")
def test_table_current_agrees_with_ngspice_for_a_narrow_bias_diode(device_tables, tmp_path):
    # a 3.68 um diode carries 6.6 % less current per micron than the 20 um tail reference of the tables
    point = json.loads((ROOT / "tests" / "cases" / "minimised_point.json").read_text())
    table = size.table_biases(point, device_tables, FRACTIONS)[("tt", "top")]
    core = devices.bias(point, kit.corner("tt"), size.TOP_VCTL, tmp_path / "op")
    assert table.current_a == pytest.approx(core.current_a, rel=0.03)
