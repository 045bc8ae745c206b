import math

import numpy as np
import pytest

from busora import dac, dac_loop, devices, measure

FREQUENCY = np.logspace(2, 10, 8 * 200 + 1)


def two_poles(dc, first, second, frequency=FREQUENCY):
    return dc / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def expected_margin(dc, first, second):
    """Unity crossing of the two-pole loop by bisection on its magnitude, and its margin."""
    low, high = math.log10(first), 12.0
    for _ in range(200):
        middle = (low + high) / 2
        if abs(two_poles(dc, first, second, np.array([10 ** middle]))[0]) > 1:
            low = middle
        else:
            high = middle
    unity = 10 ** low
    return unity, 180 - math.degrees(math.atan(unity / first)) - math.degrees(math.atan(unity / second))


def second_pole_for(margin_deg, dc=1000.0, first=1e4):
    """The second pole that gives a two-pole loop this margin, by bisection."""
    low, high = 4.0, 11.0
    for _ in range(200):
        middle = (low + high) / 2
        if expected_margin(dc, first, 10 ** middle)[1] < margin_deg:
            low = middle
        else:
            high = middle
    return 10 ** high


@pytest.mark.parametrize("target", [59.7, 60.3])
def test_margin_near_sixty_degrees(target):
    second = second_pole_for(target)
    unity, margin = expected_margin(1000.0, 1e4, second)
    found = dac_loop.margin(FREQUENCY, two_poles(1000.0, 1e4, second))
    assert found["margin_deg"] == pytest.approx(margin, abs=0.05)
    assert found["unity_hz"] == pytest.approx(unity, rel=2e-3)
    assert found["gain_db"] == pytest.approx(60.0, abs=0.01)
    table = {"tt": {"vh": {**found, "code": 7}}}
    assert bool(dac_loop.misses(table)) == (target < 60)


def test_a_right_angle_loop_reads_ninety_degrees():
    found = dac_loop.margin(FREQUENCY, 1e7 / (1j * FREQUENCY))
    assert found["margin_deg"] == pytest.approx(90.0, abs=1e-6)
    assert found["unity_hz"] == pytest.approx(1e7, rel=1e-6)


def test_a_loop_under_unity_throughout_fails():
    with pytest.raises(dac_loop.LoopError, match="never crosses unity"):
        dac_loop.margin(FREQUENCY, two_poles(0.5, 1e4, 1e8))


def test_a_loop_above_unity_throughout_fails():
    with pytest.raises(dac_loop.LoopError, match="stays above unity"):
        dac_loop.margin(FREQUENCY, two_poles(1e6, 1e12, 1e13))


def test_positive_feedback_fails():
    with pytest.raises(dac_loop.LoopError, match="not negative"):
        dac_loop.margin(FREQUENCY, -two_poles(1000.0, 1e4, 1e8))


def test_the_least_of_two_crossings_is_taken():
    # a narrow resonance near 20 MHz lifts the gain over unity a second time, where the phase is far lower
    bandpass = 1j * FREQUENCY / (20 * 2e7)
    gain = two_poles(1000.0, 1e3, 1e9) * (1 + 100 * bandpass / (1 - (FREQUENCY / 2e7) ** 2 + bandpass))
    found = dac_loop.margin(FREQUENCY, gain)
    assert found["crossings"] == 2
    assert found["unity_hz"] > 2e7
    assert found["margin_deg"] < 20
    first = dac_loop.margin(FREQUENCY[FREQUENCY < 1e7], gain[FREQUENCY < 1e7])
    assert first["margin_deg"] > 90


@pytest.mark.parametrize("frequency, gain", [
    ([1e3], [10.0]),
    ([1e3, 1e3], [10.0, 0.1]),
    ([1e3, 1e4], [10.0, math.nan]),
    ([0.0, 1e4], [10.0, 0.1]),
])
def test_a_garbled_loop_gain_fails(frequency, gain):
    with pytest.raises(dac_loop.LoopError):
        dac_loop.margin(np.array(frequency), np.array(gain, complex))


def responses(y11, y12, y21, y22):
    """The two injection runs of a break with these admittances, solved from the probe's own equations."""
    y11, y12, y21, y22 = (np.asarray(value, complex) for value in (y11, y12, y21, y22))
    left = -(y12 + y22) / (y11 + y12 + y21 + y22)
    series = y11 * left + y12 * (left + 1)
    node = 1 / (y11 + y12 + y21 + y22)
    shunt = (y11 + y12) * node
    return left, left + 1, series, node, shunt


@pytest.mark.parametrize("y21", [0.0, 2e-6 + 1e-6j])
def test_loop_gain_from_the_admittances(y21):
    y11, y12, y22 = 1 / 24e3 + 0j, 30e-3 * np.exp(-1j), 1e-5j
    gain = dac_loop.loop_gain(*responses(y11, y12, y21, y22))
    assert gain == pytest.approx((y12 + y21) / (y11 + y22))
    if y21 == 0:
        # a divider of output resistance 24 kohm with the gate's load on it
        assert gain == pytest.approx(y12 * 24e3 / (1 + 24e3 * y22))


def flat(*admittances, count=61):
    return responses(*(np.full(count, value, complex) for value in admittances))


def write_runs(folder, frequency, left, right, series, node, shunt, name="vh_code7"):
    def columns(values):
        return np.column_stack([frequency] + [part for value in values for part in (np.real(value), np.imag(value))])

    np.savetxt(folder / f"{name}_voltage.txt", columns([left, right, series]))
    np.savetxt(folder / f"{name}_current.txt", columns([node, node, shunt]))


def test_read_loop_round_trip(tmp_path):
    frequency = np.logspace(3, 9, 61)
    y12 = 10 / (1 + 1j * frequency / 1e5)
    runs = responses(np.full(61, 1e-4 + 0j), y12, np.zeros(61, complex), 1j * frequency * 1e-12)
    write_runs(tmp_path, frequency, *runs)
    read_frequency, gain = dac_loop.read_loop(tmp_path, "vh_code7")
    assert read_frequency == pytest.approx(frequency)
    assert gain == pytest.approx(dac_loop.loop_gain(*runs))


def test_a_missing_run_fails(tmp_path):
    frequency = np.logspace(3, 9, 61)
    write_runs(tmp_path, frequency, *flat(1e-4, 1e-2, 0.0, 1e-6j))
    (tmp_path / "vh_code7_current.txt").unlink()
    with pytest.raises(measure.MeasureError, match="no such file"):
        dac_loop.read_loop(tmp_path, "vh_code7")


def test_a_garbled_run_fails(tmp_path):
    frequency = np.logspace(3, 9, 61)
    write_runs(tmp_path, frequency, *flat(1e-4, 1e-2, 0.0, 1e-6j))
    path = tmp_path / "vh_code7_voltage.txt"
    path.write_text(path.read_text().replace("e+03", "e+03 x", 1))
    with pytest.raises(measure.MeasureError):
        dac_loop.read_loop(tmp_path, "vh_code7")


def test_a_run_without_the_one_volt_injection_fails(tmp_path):
    frequency = np.logspace(3, 9, 61)
    left, right, series, node, shunt = flat(1e-4, 1e-2, 0.0, 1e-6j)
    write_runs(tmp_path, frequency, left, right * 2, series, node, shunt)
    with pytest.raises(dac_loop.LoopError, match="one volt"):
        dac_loop.read_loop(tmp_path, "vh_code7")


def test_runs_at_different_frequencies_fail(tmp_path):
    frequency = np.logspace(3, 9, 61)
    write_runs(tmp_path, frequency, *flat(1e-4, 1e-2, 0.0, 1e-6j))
    write_runs(tmp_path, frequency * 1.01, *flat(1e-4, 1e-2, 0.0, 1e-6j), name="other")
    (tmp_path / "other_voltage.txt").replace(tmp_path / "vh_code7_voltage.txt")
    with pytest.raises(dac_loop.LoopError, match="frequencies differ"):
        dac_loop.read_loop(tmp_path, "vh_code7")


@pytest.mark.parametrize("order", [("vh", "vl"), ("vl", "vh")])
def test_the_least_margin_over_conditions_is_named(order):
    entry = {"unity_hz": 1e7, "gain_db": 50.0, "crossings": 1, "code": 7}
    table = {"tt": {order[0]: {**entry, "margin_deg": 61.0}, order[1]: {**entry, "margin_deg": 75.0}},
             "ss_hot": {order[0]: {**entry, "margin_deg": 64.0}, order[1]: {**entry, "margin_deg": 59.9}}}
    worst = dac_loop.worst(table)
    assert worst[order[0]]["condition"] == "tt" and worst[order[0]]["margin_deg"] == 61.0
    assert worst[order[1]]["condition"] == "ss_hot"
    found = dac_loop.misses(table)
    assert len(found) == 1 and found[0].startswith(f"loop {order[1]} has 59.9 degrees")


# two ideal gain stages and a divider loaded by the gate's capacitance, broken at the gate
TOY = dict(gm1=0.1e-3, r1=100e3, c1=200e-12, gm2=1e-3, r2=100e3, c2=0.2e-12, ra=100e3, rb=100e3, cg=0.5e-12)


def toy_gain(frequency, **changes):
    """The toy loop's gain by nodal analysis with the gate driven and the divider still loaded by its capacitance."""
    s = 2j * math.pi * np.asarray(frequency)
    v = {**TOY, **changes}
    node_a = -v["gm1"] / (1 / v["r1"] + s * v["c1"])
    feedback_share = (1 / v["ra"]) / (1 / v["ra"] + 1 / v["rb"] + s * v["cg"])
    out = v["gm2"] * node_a / (1 / v["r2"] + s * v["c2"] + 1 / v["ra"] - feedback_share / v["ra"])
    return -feedback_share * out


def test_the_injections_match_the_hand_analysis_in_ngspice(tmp_path):
    v = TOY
    lines = ["* busora loop bench check", ".subckt toy",
             f"g1 a 0 sense 0 {v['gm1']:g}", f"r1 a 0 {v['r1']:g}", f"c1 a 0 {v['c1']:g}",
             f"g2 0 out a 0 {v['gm2']:g}", f"r2 out 0 {v['r2']:g}", f"c2 out 0 {v['c2']:g}",
             f"ra out fb {v['ra']:g}", f"rb fb 0 {v['rb']:g}", f"cg sense 0 {v['cg']:g}",
             *dac_loop.probe_lines("fb", "sense"), ".ends", "xdac toy", ".control", "set num_threads=1",
             "set wr_singlescale"]
    for injection, (series, shunt) in zip(dac_loop.INJECTIONS, ((1, 0), (0, 1))):
        lines += [f"alter @v.xdac.vprobe_sense[acmag] = {series}", f"alter @i.xdac.iprobe_sense[acmag] = {shunt}",
                  f"ac {dac_loop.SWEEP}", f"wrdata toy_{injection}.txt v(xdac.fb) v(xdac.sense) i(v.xdac.vprobe_sense)"]
    lines += [".endc", ".end"]
    folder = devices.run_deck("\n".join(lines) + "\n", tmp_path, "toy.sp", ["toy_voltage.txt", "toy_current.txt"])
    frequency, gain = dac_loop.read_loop(folder, "toy")
    # far above the crossing the loop gain falls to the solver's precision, so only the range above -60 dB is compared
    shown = np.abs(gain) > 1e-3
    assert shown[:100].all()
    assert gain[shown] == pytest.approx(toy_gain(frequency[shown]), rel=1e-3)
    found, hand = dac_loop.margin(frequency, gain), dac_loop.margin(frequency, toy_gain(frequency))
    assert found["margin_deg"] == pytest.approx(hand["margin_deg"], abs=0.1)
    assert found["unity_hz"] == pytest.approx(hand["unity_hz"], rel=1e-3)
    # the gate's load takes phase at the crossing, so a break that dropped it would read high
    unloaded = dac_loop.margin(frequency, toy_gain(frequency, cg=0.0))
    assert 45 < found["margin_deg"] < unloaded["margin_deg"] - 15


def test_the_deck_drives_one_loop_at_a_time(tmp_path):
    from busora import kit

    loops = {"vh": ("fbh", "senseh"), "vl": ("fbl", "sensel")}
    text = dac_loop.deck(kit.corner("tt"), tmp_path / "core.spice", tmp_path / "cell.spice", "dac_r2r", loops, [7, 8])
    lines = text.splitlines()
    assert lines[0].startswith("* busora dac_r2r loop gain, tt")
    assert not [line for line in lines if line.startswith(("vinp", "vinn")) and " ac " in line]
    assert sum(line.startswith("ac ") for line in lines) == 2 * 2 * 2
    assert "set num_threads=1" in lines
    for index, line in enumerate(lines):
        if line.startswith("ac "):
            driven = [entry for entry in lines[index - 2:index] if entry.endswith("= 1")]
            assert len(driven) == 1, lines[index - 4:index + 1]
    assert set(dac_loop.files(loops, [7, 8])) == {entry.split()[1] for entry in lines if entry.startswith("wrdata")}


def test_the_step_of_a_single_pole_matches_its_exponential():
    frequency = np.linspace(0.1e6, 1e9, 10000)
    time = np.linspace(0, 300e-9, 301)
    found = dac_loop.step_response(frequency, 1 / (1 + 1j * frequency / 5e6), time)
    assert found == pytest.approx(1 - np.exp(-2 * math.pi * 5e6 * time), abs=1e-3)
    figures = dac_loop.step_figures(time, found)
    assert figures["overshoot"] < 1e-3
    # a single pole enters the 10 % band after ln(10) time constants
    assert figures["settle_s"] == pytest.approx(math.log(10) / (2 * math.pi * 5e6), abs=1.5e-9)


@pytest.mark.parametrize("damping", [0.3, 0.6])
def test_the_overshoot_of_a_second_order_step(damping):
    time = np.linspace(0, 2e-6, 20001)
    omega = 2 * math.pi * 10e6
    ringing = omega * math.sqrt(1 - damping ** 2)
    value = -(1 - np.exp(-damping * omega * time) * (np.cos(ringing * time)
                                                     + damping * omega / ringing * np.sin(ringing * time)))
    figures = dac_loop.step_figures(time, value)
    assert figures["final"] == pytest.approx(-1, abs=1e-6)
    assert figures["overshoot"] == pytest.approx(math.exp(-math.pi * damping / math.sqrt(1 - damping ** 2)), abs=1e-4)


def test_a_step_that_never_settles_fails():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(dac_loop.LoopError, match="does not settle"):
        dac_loop.step_figures(time, 1 - np.cos(2 * math.pi * 20e6 * time))


def test_a_step_without_a_final_value_fails():
    with pytest.raises(dac_loop.LoopError, match="no final value"):
        dac_loop.step_figures(np.linspace(0, 1e-6, 101), np.zeros(101))
    with pytest.raises(dac_loop.LoopError, match="finite"):
        dac_loop.step_figures(np.linspace(0, 1e-6, 3), [0.0, math.nan, 1.0])
