import math

import numpy as np
import pytest

from busora import measure

SWEEP_HZ = 1e5 * 10 ** (np.arange(228) / 40)
THREE_DB = 10 ** -0.3


def pole_zero(frequency, gain, zero_hz, pole1_hz, pole2_hz):
    s = 1j * frequency
    return gain * (1 + s / zero_hz) / ((1 + s / pole1_hz) * (1 + s / pole2_hz))


# hand calculation on |H|^2 as a function of x = f^2

def squared_shape(x, zero_hz, pole1_hz, pole2_hz):
    return (1 + x / zero_hz**2) / ((1 + x / pole1_hz**2) * (1 + x / pole2_hz**2))


def hand_peaking_db(zero_hz, pole1_hz, pole2_hz):
    return 10 * math.log10(squared_shape(1e18, zero_hz, pole1_hz, pole2_hz) / squared_shape(1e12, zero_hz, pole1_hz, pole2_hz))


def hand_edges_hz(gain, zero_hz, pole1_hz, pole2_hz):
    # d|H|^2/dx = 0 reduces to x^2 + 2zx - ab(1 - z(1/a + 1/b)) = 0
    z, a, b = zero_hz**2, pole1_hz**2, pole2_hz**2
    peak_x = -z + math.sqrt(z * z + a * b * (1 - z * (1 / a + 1 / b)))
    level = gain**2 * squared_shape(peak_x, zero_hz, pole1_hz, pole2_hz) * THREE_DB
    roots = np.roots([level / (a * b), level * (1 / a + 1 / b) - gain**2 / z, level - gain**2])
    return [math.sqrt(root) for root in sorted(roots.real) if root > 0]


def write_response(path, response, frequency=SWEEP_HZ):
    with open(path, "w") as handle:
        for point, value in zip(frequency, response):
            handle.write(f" {point:.10e} {value.real:.10e} {value.imag:.10e}\n")


def write_codes(folder, parameters):
    for code, (gain, zero_hz, pole1_hz, pole2_hz) in enumerate(parameters):
        write_response(folder / f"ac_code{code}.txt", pole_zero(SWEEP_HZ, gain, zero_hz, pole1_hz, pole2_hz))


def graded_codes(slow_step=None, narrow_code=None):
    zeros = [1.5e9]
    for step in range(15):
        zeros.append(zeros[-1] * (0.98 if step == slow_step else 0.85))
    return [(0.5, zero, 2e9, 4e9 if code == narrow_code else 10e9) for code, zero in enumerate(zeros)]


def run_main(monkeypatch, folder, bench):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    return measure.main([bench])


# ac

def test_peaking_and_upper_edge_match_hand_calculation():
    response = pole_zero(SWEEP_HZ, 0.5, 200e6, 2e9, 8e9)
    peaking = measure.gain_db_at(SWEEP_HZ, response, 1e9) - measure.gain_db_at(SWEEP_HZ, response, 1e6)
    assert peaking == pytest.approx(hand_peaking_db(200e6, 2e9, 8e9), abs=0.01)

    lower, upper = hand_edges_hz(0.5, 200e6, 2e9, 8e9)
    assert upper / lower > 3
    assert measure.upper_bandwidth_hz(SWEEP_HZ, response) == pytest.approx(upper, rel=0.005)


def test_ac_figures_from_files(tmp_path, monkeypatch, capsys):
    parameters = graded_codes()
    write_codes(tmp_path, parameters)
    assert run_main(monkeypatch, tmp_path, "ac") == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())

    peaking = [hand_peaking_db(*code[1:]) for code in parameters]
    gain, zero_hz, pole1_hz, pole2_hz = parameters[-1]
    assert float(printed["peak_bottom_db"]) == pytest.approx(peaking[0], abs=0.01)
    assert float(printed["peak_top_db"]) == pytest.approx(peaking[-1], abs=0.01)
    assert peaking[-1] - peaking[0] > 5
    top_gain_db = 20 * math.log10(gain) + 10 * math.log10(squared_shape(1e18, zero_hz, pole1_hz, pole2_hz))
    assert float(printed["gain_1g_top_db"]) == pytest.approx(top_gain_db, abs=0.01)


@pytest.mark.parametrize("slow_step", [2, 12])
def test_smallest_peaking_step_wherever_it_falls(slow_step):
    parameters = graded_codes(slow_step=slow_step)
    responses = [(SWEEP_HZ, pole_zero(SWEEP_HZ, *code)) for code in parameters]
    steps = np.diff([hand_peaking_db(*code[1:]) for code in parameters])
    assert int(np.argmin(steps)) == slow_step
    assert steps[slow_step] < 0.5 * np.partition(steps, 1)[1]
    assert measure.ac_figures(responses)["peak_step_min_db"] == pytest.approx(steps[slow_step], abs=0.003)


@pytest.mark.parametrize("narrow_code", [1, 14])
def test_lowest_bandwidth_wherever_it_falls(narrow_code):
    parameters = graded_codes(narrow_code=narrow_code)
    responses = [(SWEEP_HZ, pole_zero(SWEEP_HZ, *code)) for code in parameters]
    bandwidth = [hand_edges_hz(*code)[-1] for code in parameters]
    assert int(np.argmin(bandwidth)) == narrow_code
    figure = measure.ac_figures(responses)["bw_min_ghz"]
    assert figure == pytest.approx(bandwidth[narrow_code] / 1e9, rel=0.005)


@pytest.mark.parametrize("margin, passes", [(1e-3, True), (-1e-3, False)])
def test_inverted_output_at_1mhz(margin, passes):
    # turn code 6 so that its 1 MHz phase sits just short of or just past a quarter turn
    parameters = graded_codes()
    responses = [(SWEEP_HZ, pole_zero(SWEEP_HZ, *code)) for code in parameters]
    phase_1mhz = np.angle(pole_zero(1e6, *parameters[6]))
    frequency, response = responses[6]
    responses[6] = (frequency, response * np.exp(1j * (math.pi / 2 - margin - phase_1mhz)))
    if passes:
        measure.ac_figures(responses)
    else:
        with pytest.raises(measure.MeasureError, match="code 6"):
            measure.ac_figures(responses)


@pytest.mark.parametrize("overshoot, passes", [(1.01, True), (0.99, False)])
def test_bandwidth_edge_at_the_end_of_the_sweep(overshoot, passes):
    # one pole placed so that the last point sits just past or just short of -3 dB
    pole_hz = SWEEP_HZ[-1] / math.sqrt(1 / THREE_DB - 1) / overshoot
    response = 1 / (1 + 1j * SWEEP_HZ / pole_hz)
    if passes:
        expected = pole_hz * math.sqrt(1 / THREE_DB - 1)
        assert measure.upper_bandwidth_hz(SWEEP_HZ, response) == pytest.approx(expected, rel=0.005)
    else:
        with pytest.raises(measure.MeasureError, match="3 dB"):
            measure.upper_bandwidth_hz(SWEEP_HZ, response)


def test_1mhz_outside_the_sweep():
    frequency = SWEEP_HZ[SWEEP_HZ > 1.1e6]
    with pytest.raises(measure.MeasureError, match="outside the sweep"):
        measure.gain_db_at(frequency, pole_zero(frequency, 0.5, 200e6, 2e9, 8e9), 1e6)


def test_ac_missing_code(tmp_path, monkeypatch):
    write_codes(tmp_path, graded_codes())
    (tmp_path / "ac_code7.txt").unlink()
    assert run_main(monkeypatch, tmp_path, "ac") == 1


@pytest.mark.parametrize("line", [" 1.0e6 0.5\n", " 1.0e6 0.5 nan-ish\n", " 1.0e6 inf 0.0\n"])
def test_ac_garbled_line(tmp_path, monkeypatch, line):
    write_codes(tmp_path, graded_codes())
    path = tmp_path / "ac_code3.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[40] = line
    path.write_text("".join(lines))
    assert run_main(monkeypatch, tmp_path, "ac") == 1


def test_ac_frequencies_out_of_order(tmp_path):
    response = pole_zero(SWEEP_HZ, 0.5, 200e6, 2e9, 8e9)
    write_response(tmp_path / "ac_code0.txt", response[::-1], SWEEP_HZ[::-1])
    with pytest.raises(measure.MeasureError, match="rising"):
        measure.read_response(tmp_path / "ac_code0.txt")


# dc

def dc_rows(**columns):
    rows = []
    for code in range(16):
        row = dict(code=code, vctl=1.8, idd=2.0e-3, voutp=1.2, voutn=1.2, vsp=0.37, vsn=0.37)
        for name, values in columns.items():
            row[name] = values.get(code, row[name])
        rows.append(row)
    return rows


def write_dc(folder, rows, header=" ".join(measure.DC_COLUMNS)):
    lines = [header] + [" ".join(f"{row[name]:g}" for name in measure.DC_COLUMNS) for row in rows]
    (folder / "dc_op.txt").write_text("\n".join(lines) + "\n")


@pytest.mark.parametrize("first, second", [(3, 12), (12, 3)])
def test_dc_worst_codes_in_either_order(tmp_path, first, second):
    rows = dc_rows(
        idd={first: 2.31e-3, second: 2.12e-3},
        voutp={first: 1.05, second: 1.45},
        voutn={first: 1.03, second: 1.41},
        vsp={first: 0.352},
        vsn={second: 0.341},
    )
    write_dc(tmp_path, rows)
    figures = measure.dc_figures(measure.read_dc(tmp_path))
    assert figures["idd_max_ma"] == pytest.approx(2.31)
    assert figures["vocm_min_v"] == pytest.approx(1.04)
    assert figures["vocm_max_v"] == pytest.approx(1.43)
    assert figures["vsource_min_v"] == pytest.approx(0.341)


@pytest.mark.parametrize("lowest, other", [("vsp", "vsn"), ("vsn", "vsp")])
def test_dc_lowest_source_node_on_either_side(tmp_path, lowest, other):
    write_dc(tmp_path, dc_rows(**{lowest: {9: 0.341}, other: {4: 0.352}}))
    assert measure.dc_figures(measure.read_dc(tmp_path))["vsource_min_v"] == pytest.approx(0.341)


def test_dc_prints_figures(tmp_path, monkeypatch, capsys):
    write_dc(tmp_path, dc_rows())
    assert run_main(monkeypatch, tmp_path, "dc") == 0
    printed = capsys.readouterr().out.splitlines()
    assert printed == ["idd_max_ma = 2", "vocm_min_v = 1.2", "vocm_max_v = 1.2", "vsource_min_v = 0.37"]


def test_dc_missing_file(tmp_path, monkeypatch):
    assert run_main(monkeypatch, tmp_path, "dc") == 1


def test_dc_garbled_line(tmp_path, monkeypatch):
    write_dc(tmp_path, dc_rows())
    path = tmp_path / "dc_op.txt"
    path.write_text(path.read_text().replace("\n5 1.8 0.002 ", "\n5 1.8 0.002: "))
    assert run_main(monkeypatch, tmp_path, "dc") == 1


@pytest.mark.parametrize("rows", [dc_rows()[:15], dc_rows()[:4] + dc_rows()[5:] + dc_rows()[4:5]])
def test_dc_codes_missing_or_out_of_order(tmp_path, rows):
    write_dc(tmp_path, rows)
    with pytest.raises(measure.MeasureError, match="one row for each code"):
        measure.read_dc(tmp_path)


def test_dc_columns_swapped(tmp_path):
    write_dc(tmp_path, dc_rows(), header="code vctl idd voutn voutp vsp vsn")
    with pytest.raises(measure.MeasureError, match="header"):
        measure.read_dc(tmp_path)


# offset

OFFSET_SWEEP = np.linspace(-0.1, 0.1, 2001)


def write_sweep(path, output, sweep=OFFSET_SWEEP):
    path.write_text("".join(f" {point:.10e} {value:.10e}\n" for point, value in zip(sweep, output)))


def transfer(null_v, sweep=OFFSET_SWEEP):
    return 0.6 * np.tanh(5 * (sweep - null_v))


@pytest.mark.parametrize("bottom_mv, top_mv", [(1.234, -2.5), (-2.5, 1.234)])
def test_offset_signed_and_assigned_by_code(tmp_path, monkeypatch, capsys, bottom_mv, top_mv):
    write_sweep(tmp_path / "offset_code0.txt", transfer(bottom_mv / 1e3))
    write_sweep(tmp_path / "offset_code15.txt", transfer(top_mv / 1e3))
    figures = measure.offset_figures(tmp_path)
    assert figures["vos_bottom_mv"] == pytest.approx(bottom_mv, abs=1e-4)
    assert figures["vos_top_mv"] == pytest.approx(top_mv, abs=1e-4)
    assert run_main(monkeypatch, tmp_path, "offset") == 0
    assert f"vos_top_mv = {top_mv:.6g}" in capsys.readouterr().out


@pytest.mark.parametrize("null_mv, passes", [(99.95, True), (100.05, False), (-100.05, False)])
def test_offset_null_at_the_sweep_ends(null_mv, passes):
    output = transfer(null_mv / 1e3)
    if passes:
        assert measure.null_input(OFFSET_SWEEP, output) * 1e3 == pytest.approx(null_mv, abs=1e-4)
    else:
        with pytest.raises(measure.MeasureError, match="never crosses zero"):
            measure.null_input(OFFSET_SWEEP, output)


def test_offset_inverted_output():
    with pytest.raises(measure.MeasureError, match="falls through zero"):
        measure.null_input(OFFSET_SWEEP, -transfer(0.001))


def test_offset_folded_output():
    output = np.sin(60 * OFFSET_SWEEP + 0.1)
    with pytest.raises(measure.MeasureError):
        measure.null_input(OFFSET_SWEEP, output)


def test_offset_missing_file(tmp_path, monkeypatch):
    write_sweep(tmp_path / "offset_code0.txt", transfer(0.0))
    assert run_main(monkeypatch, tmp_path, "offset") == 1


def test_offset_garbled_line(tmp_path, monkeypatch):
    write_sweep(tmp_path / "offset_code0.txt", transfer(0.0))
    write_sweep(tmp_path / "offset_code15.txt", transfer(0.0))
    path = tmp_path / "offset_code15.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[1000] = " 0.0000000000e+00 -\n"
    path.write_text("".join(lines))
    assert run_main(monkeypatch, tmp_path, "offset") == 1


def test_offset_sweep_not_rising(tmp_path):
    write_sweep(tmp_path / "offset_code0.txt", transfer(0.0)[::-1], OFFSET_SWEEP[::-1])
    with pytest.raises(measure.MeasureError, match="not rising"):
        measure.read_sweep(tmp_path / "offset_code0.txt")


def test_unknown_bench(monkeypatch, tmp_path):
    assert run_main(monkeypatch, tmp_path, "noise") == 2
