import dataclasses
import json
import math
from pathlib import Path

import numpy as np
import pytest

from busora import ROOT, devices, kit, model, netlist, noise, size, tables

CASES = Path(__file__).parent / "cases"
DAC = json.loads((CASES / "dac_record.json").read_text())
KELVIN = 300.15
BOLTZMANN = 1.380649e-23
CURRENT_A = 1e-3
# factors of the order the tables fit at tt for a 0.18 um pair and 1 um tails
FACTORS = noise.Factors(pair_gamma=1.587, tail_gamma=2.138, pair_flicker=1.92e-12, tail_flicker=1.02e-13,
                        fit_kelvin=KELVIN)


def sample_half(**changes):
    values = dict(gm=10e-3, gmb=1.5e-3, gds=0.3e-3, rl=600.0, rdeg=630.0, cdeg=400e-15, cout=50e-15,
                  g_tail=0.12e-3, c_source=90e-15)
    values.update(changes)
    return model.HalfCircuit(**values)


def total_v2(half=None, tail_gm=12e-3, temp_c=27, **keywords):
    keywords.setdefault("current_a", CURRENT_A)
    keywords.setdefault("factors", FACTORS)
    parts = noise.contributions(half or sample_half(), tail_gm, temp_c, **keywords)
    return sum(parts.values()), parts


# against ngspice

def test_hand_calculation_tracks_ngspice_at_tt(tmp_path):
    point = json.loads((CASES / "sized_point.json").read_text())
    item = kit.corner("tt")
    bias = devices.bias(point, item, size.TOP_VCTL, tmp_path / "op")
    half = size.half_circuit(point, bias, item)
    factors = tables.Tables(tables.measure(item, tmp_path / "tables")).noise_factors(point["pair"]["l"], point["tail"]["l"])
    hand = noise.input_noise_vrms(half, bias.tail_gm, item.temp, current_a=bias.current_a, factors=factors)
    schematic = tmp_path / "ctle.spice"
    schematic.write_text(netlist.render(point, DAC["point"]))
    simulated = size.simulated_noise_vrms(schematic, item, tmp_path / "noise")
    # a factor of 2 in power is 41 % in rms
    assert hand == pytest.approx(simulated, rel=0.08, abs=0)


# pieces

def test_pair_noise_refers_to_the_input_as_its_own_gate_noise():
    half = sample_half(gmb=0.0, gds=0.0)
    frequency = np.logspace(6, 9, 31)
    found = noise.spectra(half, 12e-3, 27, frequency, CURRENT_A, FACTORS)
    expected = 2 * 4 * BOLTZMANN * KELVIN * FACTORS.pair_gamma / half.gm
    assert found["pair"] == pytest.approx(np.full(31, expected), rel=1e-9, abs=0)


def test_load_noise_at_low_frequency_follows_the_dc_gain():
    half = sample_half(gds=0.0, cout=1e-18)
    found = noise.spectra(half, 12e-3, 27, np.array([1.0, 2.0]), CURRENT_A, FACTORS)
    expected = 2 * 4 * BOLTZMANN * KELVIN * half.rl / half.dc_gain ** 2
    assert found["loads"][0] == pytest.approx(expected, rel=1e-6, abs=0)


def test_rd_and_tail_noise_at_low_frequency_without_tail_conductance():
    # with an ideal tail, RD's noise voltage sits in series with the input, and each tail sees half of RD
    half = sample_half(gmb=0.0, gds=0.0, g_tail=0.0, cdeg=1e-21, c_source=1e-21, cout=1e-21)
    found = noise.spectra(half, 12e-3, 27, np.array([1.0, 2.0]), CURRENT_A, FACTORS)
    thermal = 4 * BOLTZMANN * KELVIN
    assert found["rd"][0] == pytest.approx(thermal * half.rdeg, rel=1e-6, abs=0)
    assert found["tails"][0] == pytest.approx(2 * thermal * FACTORS.tail_gamma * 12e-3 * (half.rdeg / 2) ** 2, rel=1e-6, abs=0)


@pytest.mark.parametrize("name, group", [("tail_gamma", "tails"), ("pair_gamma", "pair")])
def test_doubling_one_source_adds_its_own_share(name, group):
    before, parts = total_v2()
    after, _ = total_v2(factors=dataclasses.replace(FACTORS, **{name: 2 * getattr(FACTORS, name)}))
    assert after == pytest.approx(before + parts[group], rel=1e-9, abs=0)


def test_doubling_the_current_doubles_the_flicker_only():
    before, parts = total_v2()
    after, doubled = total_v2(current_a=2 * CURRENT_A)
    assert doubled["pair_flicker"] == pytest.approx(2 * parts["pair_flicker"], rel=1e-12, abs=0)
    assert doubled["tails"] == parts["tails"]
    assert after == pytest.approx(before + parts["pair_flicker"] + parts["tails_flicker"], rel=1e-9, abs=0)


def test_noise_power_follows_absolute_temperature():
    cold, _ = total_v2(temp_c=-40)
    hot, _ = total_v2(temp_c=125)
    assert hot / cold == pytest.approx(398.15 / 233.15, rel=1e-9, abs=0)


def test_a_wider_band_holds_more_noise():
    narrow = noise.input_noise_vrms(sample_half(), 12e-3, 27, 1e6, 1e8, current_a=CURRENT_A, factors=FACTORS)
    wide = noise.input_noise_vrms(sample_half(), 12e-3, 27, 1e6, 1e9, current_a=CURRENT_A, factors=FACTORS)
    assert wide > narrow > 0


@pytest.mark.parametrize("field", ["gm", "rl", "rdeg", "cdeg", "cout", "gds", "g_tail"])
@pytest.mark.parametrize("value", [math.nan, math.inf, None])
def test_a_bad_half_circuit_field_fails(field, value):
    half = dataclasses.replace(sample_half(), **{field: value})
    with pytest.raises(noise.NoiseError, match=field):
        noise.input_noise_vrms(half, 12e-3, 27, current_a=CURRENT_A, factors=FACTORS)


@pytest.mark.parametrize("arguments", [
    dict(half=None),
    dict(tail_gm=None),
    dict(tail_gm=math.nan),
    dict(tail_gm=0.0),
    dict(temp_c=math.inf),
    dict(temp_c=None),
    dict(temp_c=-300),
    dict(current_a=math.nan),
    dict(current_a=None),
    dict(low_hz=1e9, high_hz=1e6),
    dict(low_hz=0.0),
    dict(factors=None),
    dict(factors=dataclasses.replace(FACTORS, tail_gamma=math.nan)),
    dict(factors=dataclasses.replace(FACTORS, pair_flicker=-1.0)),
])
def test_a_missing_or_bad_input_fails(arguments):
    values = dict(half=sample_half(), tail_gm=12e-3, temp_c=27, current_a=CURRENT_A, factors=FACTORS)
    values.update(arguments)
    with pytest.raises(noise.NoiseError):
        noise.input_noise_vrms(**values)


def test_the_current_and_factors_must_be_given():
    with pytest.raises(TypeError, match="current_a"):
        noise.input_noise_vrms(sample_half(), 12e-3, 27, factors=FACTORS)
    with pytest.raises(TypeError, match="factors"):
        noise.input_noise_vrms(sample_half(), 12e-3, 27, current_a=CURRENT_A)
