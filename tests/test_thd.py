import json
import math
import re

import numpy as np
import pytest

from busora import ROOT, decks, devices, kit, measure, netlist, thd

POINT = json.loads((ROOT / "tests" / "cases" / "sized_point.json").read_text())
DAC = json.loads((ROOT / "tests" / "cases" / "dac_record.json").read_text())
STEP_S = 10e-12
START_S = 50e-9


def distorted(harmonics_db, periods=5, amplitude=0.3, endpoint=True):
    """Time and value of a sine with harmonics 2 to 5 at the given levels below the fundamental."""
    count = round(periods / thd.FUNDAMENTAL_HZ / STEP_S) + (1 if endpoint else 0)
    time = START_S + STEP_S * np.arange(count)
    angle = 2 * np.pi * thd.FUNDAMENTAL_HZ * (time - START_S)
    value = 1e-3 + amplitude * np.sin(angle + 0.3)
    for harmonic, level_db in enumerate(harmonics_db, 2):
        value += amplitude * 10 ** (level_db / 20) * np.sin(harmonic * angle + 0.7 * harmonic)
    return time, value


def expected_db(harmonics_db):
    return 10 * math.log10(sum(10 ** (level / 10) for level in harmonics_db))


def write_waveform(path, time, value):
    with open(path, "w") as handle:
        for point, sample in zip(time, value):
            handle.write(f" {point:.8e} {sample:.8e} \n")


def write_codes(folder, code0_db, code15_db):
    for code, harmonics_db in ((0, code0_db), (15, code15_db)):
        write_waveform(folder / f"thd_code{code}.txt", *distorted(harmonics_db))


def run_main(monkeypatch, capsys, folder):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    code = measure.main(["thd"])
    output = capsys.readouterr()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", output.out, re.M))
    return code, {name: float(value) for name, value in figures.items()}, output.err


# known waveforms

@pytest.mark.parametrize("endpoint", [True, False])
def test_a_known_distortion_is_recovered(tmp_path, endpoint):
    harmonics_db = [-50, -46, -62, -71]
    path = tmp_path / "thd_code0.txt"
    write_waveform(path, *distorted(harmonics_db, endpoint=endpoint))
    value, periods = measure.read_waveform(path)
    assert periods == 5
    amplitudes = thd.harmonic_amplitudes(value, periods)
    assert 20 * np.log10(amplitudes[1:] / amplitudes[0]) == pytest.approx(harmonics_db, abs=0.1)
    assert thd.thd_db(amplitudes) == pytest.approx(expected_db(harmonics_db), abs=0.1)


def test_the_worse_code_is_reported_in_either_order(tmp_path, monkeypatch, capsys):
    low, high = [-60, -55, -70, -70], [-52, -47, -66, -70]
    write_codes(tmp_path, low, high)
    code, figures, _ = run_main(monkeypatch, capsys, tmp_path)
    assert code == 0
    assert figures["thd_max_db"] == pytest.approx(expected_db(high), abs=0.1)
    assert figures["thd_max_db"] == figures["thd_code15_db"] > figures["thd_code0_db"]

    write_codes(tmp_path, high, low)
    code, figures, _ = run_main(monkeypatch, capsys, tmp_path)
    assert code == 0
    assert figures["thd_max_db"] == pytest.approx(expected_db(high), abs=0.1)
    assert figures["thd_max_db"] == figures["thd_code0_db"] > figures["thd_code15_db"]


@pytest.mark.parametrize("level_db, over", [(-39.95, True), (-40.05, False)])
def test_distortion_either_side_of_40_db(tmp_path, monkeypatch, capsys, level_db, over):
    # all of it in the third harmonic
    write_codes(tmp_path, [-80, -80, -80, -80], [-120, level_db, -120, -120])
    code, figures, _ = run_main(monkeypatch, capsys, tmp_path)
    assert code == 0
    assert (figures["thd_max_db"] > -40) is over
    assert figures["thd_max_db"] == pytest.approx(level_db, abs=0.01)


# bad input

def test_a_missing_waveform_fails(tmp_path, monkeypatch, capsys):
    write_waveform(tmp_path / "thd_code0.txt", *distorted([-60] * 4))
    code, figures, error = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1 and not figures
    assert "thd_code15.txt: no such file" in error


@pytest.mark.parametrize("line, message", [
    (" 5.0e-08 garbage \n", "not a number"),
    (" 5.0e-08 1.0 2.0 \n", "expected 2 columns"),
    (" 5.0e-08 nan \n", "not finite"),
])
def test_a_garbled_waveform_fails(tmp_path, monkeypatch, capsys, line, message):
    write_codes(tmp_path, [-60] * 4, [-60] * 4)
    path = tmp_path / "thd_code15.txt"
    lines = path.read_text().splitlines(keepends=True)
    lines[100] = line
    path.write_text("".join(lines))
    code, figures, error = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1 and not figures
    assert message in error


@pytest.mark.parametrize("keep, message", [(0, "no data"), (1, "fewer than two"), (50, "not a whole number")])
def test_a_short_waveform_fails(tmp_path, monkeypatch, capsys, keep, message):
    write_codes(tmp_path, [-60] * 4, [-60] * 4)
    path = tmp_path / "thd_code0.txt"
    lines = path.read_text().splitlines(keepends=True)
    path.write_text("".join(lines[:keep]))
    code, figures, error = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1 and not figures
    assert message in error


def test_a_coarse_step_fails(tmp_path, monkeypatch, capsys):
    write_codes(tmp_path, [-60] * 4, [-60] * 4)
    time = START_S + 200e-12 * np.arange(51)
    write_waveform(tmp_path / "thd_code0.txt", time, np.sin(2 * np.pi * thd.FUNDAMENTAL_HZ * time))
    code, figures, error = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1 and not figures
    assert "fewer than 100 a period" in error


def test_a_part_period_fails(tmp_path, monkeypatch, capsys):
    write_codes(tmp_path, [-60] * 4, [-60] * 4)
    write_waveform(tmp_path / "thd_code0.txt", *distorted([-60] * 4, periods=4.5))
    code, figures, error = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1 and not figures
    assert "4.5 periods" in error


def test_an_uneven_step_fails(tmp_path, monkeypatch, capsys):
    write_codes(tmp_path, [-60] * 4, [-60] * 4)
    time, value = distorted([-60] * 4)
    time[1:2000] = START_S + 2 * STEP_S * np.arange(1, 2000) ** 2 / 3999
    write_waveform(tmp_path / "thd_code15.txt", time, value)
    code, figures, error = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1 and not figures
    assert "not uniform" in error


def test_a_dead_output_fails(tmp_path, monkeypatch, capsys):
    write_codes(tmp_path, [-60] * 4, [-60] * 4)
    time, _ = distorted([-60] * 4)
    write_waveform(tmp_path / "thd_code0.txt", time, np.zeros_like(time))
    code, figures, error = run_main(monkeypatch, capsys, tmp_path)
    assert code == 1 and not figures
    assert "no fundamental" in error


# against ngspice

def test_the_bench_at_tt_agrees_with_ngspice_fourier(tmp_path):
    schematic = tmp_path / "ctle.spice"
    schematic.write_text(netlist.render(POINT, DAC["point"]))
    deck = decks.bench_deck("thd", schematic, "busora thd bench at tt", kit.corner("tt"))

    # fourier reads the last period of the same resampled record; nfreqs 6 limits its THD to harmonics 2 to 5
    for code in thd.CODES:
        line = f"wrdata thd_code{code}.txt vout"
        assert line in deck
        deck = deck.replace(line, f"{line}\nset nfreqs=6\nfourier {thd.FUNDAMENTAL_HZ:g} vout")
    files = [f"thd_code{code}.txt" for code in thd.CODES]
    folder = devices.run_deck(deck, tmp_path / "bench", "thd.sp", files)

    log = (folder / "thd.log").read_text()
    percent = [float(value) for value in re.findall(r"No\. Harmonics: 6, THD: (\S+) %", log)]
    assert len(percent) == len(thd.CODES)
    figures = measure.thd_figures(folder)
    for code, value in zip(thd.CODES, percent):
        assert figures[f"thd_code{code}_db"] == pytest.approx(20 * math.log10(value / 100), abs=1)
