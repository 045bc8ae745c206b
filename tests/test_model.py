import math

import pytest

from busora import model

# hand calculation: gm 10 mS, RL 600 ohm, Rdeg 800 ohm, Cdeg 1 pF, Cout 50 fF
# boost 1 + gm Rdeg / 2 = 5, DC gain 6 / 5 = 1.2
# zero 1 / (2 pi 800 1p) = 198.94 MHz, first pole 5 x zero = 994.7 MHz, output pole 5.305 GHz
HAND = dict(gm=10e-3, rl=600.0, rdeg=800.0, cdeg=1e-12, cout=50e-15)


def hand_gain(frequency):
    zero = 198.94367886e6
    pole = 994.71839432e6
    output = 5.30516477e9
    ratio = abs(1 + 1j * frequency / zero) / abs(1 + 1j * frequency / pole) / abs(1 + 1j * frequency / output)
    return 1.2 * ratio


def test_corners_of_the_half_circuit_match_the_hand_calculation():
    half = model.HalfCircuit(**HAND)
    assert half.dc_gain == pytest.approx(1.2, rel=1e-9)
    assert half.boost == pytest.approx(5.0, rel=1e-9)
    assert half.zero_hz == pytest.approx(198.94367886e6, rel=1e-6)
    assert half.pole_hz == pytest.approx(994.71839432e6, rel=1e-6)
    assert half.output_pole_hz == pytest.approx(5.30516477e9, rel=1e-6)


def test_peaking_matches_the_hand_calculation():
    half = model.HalfCircuit(**HAND)
    expected = 20 * math.log10(hand_gain(1e9) / hand_gain(1e6))
    assert half.peaking_db() == pytest.approx(expected, abs=1e-6)
    assert abs(half.response(1e9)) == pytest.approx(hand_gain(1e9), rel=1e-6)


def test_a_full_rdeg_in_the_half_circuit_would_be_caught():
    # with gm Rdeg in place of gm Rdeg / 2 the DC gain is 6 / 9, 4.1 dB below the hand figure
    half = model.HalfCircuit(**dict(HAND, rdeg=2 * HAND["rdeg"], cdeg=HAND["cdeg"] / 2))
    assert 20 * math.log10(1.2 / half.dc_gain) == pytest.approx(20 * math.log10(1.2 / (6 / 9)), abs=1e-6)
    assert abs(20 * math.log10(1.2 / half.dc_gain)) > 1.5


def test_tail_conductance_and_source_capacitance_enter_the_degeneration():
    plain = model.HalfCircuit(**HAND)
    loaded = model.HalfCircuit(**HAND, g_tail=0.5e-3, c_source=0.2e-12)
    # 2/Rdeg = 2.5 mS, so the tail lifts the source conductance by a fifth
    assert loaded.source_conductance == pytest.approx(3.0e-3)
    assert loaded.zero_hz == pytest.approx(3.0e-3 / (2 * math.pi * 2.2e-12))
    assert loaded.dc_gain > plain.dc_gain


def test_pair_output_conductance_lowers_the_gain():
    half = model.HalfCircuit(**HAND, gds=0.2e-3)
    # DC gain gm RL / (1 + (gm + gds) Rdeg/2 + gds RL)
    assert half.dc_gain == pytest.approx(6 / (1 + 10.2e-3 * 400 + 0.2e-3 * 600))
    assert abs(half.response(1.0)) == pytest.approx(half.dc_gain, rel=1e-6)


def test_vth_sigma_follows_the_kit_scaling():
    # 3.356 mV um over sqrt(40 x 1), with the delvto factors at l = 1 and w = 40
    scale = (0.008 * 8 + 0.992) * (0.035 * 7 / 40 + 0.965) * (0.001 * 56 / 40 + 0.999)
    assert model.vth_sigma(40, 1.0) == pytest.approx(3.356e-3 * scale / math.sqrt(40))
    # two units of half the width each take the width factor at their own, narrower width
    assert model.vth_sigma(40, 1.0, units=2) > model.vth_sigma(40, 1.0)


def test_resistor_sigma_counts_the_head_and_parallel_units():
    body_only = model.poly_resistor_sigma(2.0, 8.0, 1000.0, 0.0)
    assert body_only == pytest.approx(0.0206 / 4)
    with_head = model.poly_resistor_sigma(2.0, 8.0, 1000.0, 200.0)
    assert with_head == pytest.approx(math.hypot(0.0206 / 4 * 1000, 0.063 / math.sqrt(2) * 200) / 1200)
    assert model.poly_resistor_sigma(2.0, 8.0, 1000.0, 200.0, units=4) == pytest.approx(with_head / 2)


def test_offset_sums_the_three_sources():
    half = model.HalfCircuit(**HAND)
    offset = model.offset_sigma(half, 1e-3, 1e-3, 0.002, 0.2e-3, 8.0)
    assert offset.pair_v == pytest.approx(math.sqrt(2) * 1e-3)
    # 0.2 % of 1 mA x 600 ohm, sqrt 2 for the pair, over the DC gain of 1.2
    assert offset.load_v == pytest.approx(math.sqrt(2) * 0.002 * 0.6 / 1.2)
    # a tail difference of sqrt 2 x 8/V x 0.2 mV x 1 mA through Rdeg/2 = 400 ohm
    assert offset.tail_v == pytest.approx(math.sqrt(2) * 8 * 0.2e-3 * 1e-3 * 400)
    assert offset.total_v == pytest.approx(math.sqrt(offset.pair_v ** 2 + offset.load_v ** 2 + offset.tail_v ** 2))
