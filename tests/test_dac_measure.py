import numpy as np
import pytest

from busora import measure

CODES = measure.CODES


def falling(steps, top=1.8):
    return top - np.concatenate([[0.0], np.cumsum(steps)])


def write_sweep(folder, levels, codes=None):
    codes = range(CODES) if codes is None else codes
    lines = ["code vout"] + [f"{code} {levels[code]:.9g}" for code in codes]
    (folder / "dac_sweep.txt").write_text("\n".join(lines) + "\n")


def test_a_smallest_step_just_over_a_tenth_of_the_mean_passes():
    steps = np.full(CODES - 1, 0.1)
    steps[6] = 0.0102
    levels = falling(steps)
    mean = (levels[0] - levels[-1]) / (CODES - 1)
    assert measure.step_min_lsb(levels) == pytest.approx(0.0102 / mean)
    assert measure.step_min_lsb(levels) > 0.1


def test_a_smallest_step_just_under_a_tenth_of_the_mean_fails_the_row():
    steps = np.full(CODES - 1, 0.1)
    steps[6] = 0.0092
    assert measure.step_min_lsb(falling(steps)) < 0.1


def test_a_step_the_wrong_way_is_negative():
    steps = np.full(CODES - 1, 0.1)
    steps[3] = -0.02
    levels = falling(steps)
    mean = (levels[0] - levels[-1]) / (CODES - 1)
    assert measure.step_min_lsb(levels) == pytest.approx(-0.02 / mean)


def test_a_rising_dac_fails_in_the_boost_direction_and_passes_in_its_own():
    levels = falling(np.full(CODES - 1, 0.1))[::-1]
    assert measure.step_min_lsb(levels) == pytest.approx(-1.0)
    assert measure.step_min_lsb(levels, direction=1) == pytest.approx(1.0)


def test_a_flat_sweep_fails():
    with pytest.raises(measure.MeasureError, match="flat"):
        measure.step_min_lsb(np.full(CODES, 0.9))


def test_a_sweep_read_in_either_code_order_gives_one_figure(tmp_path):
    steps = np.linspace(0.02, 0.2, CODES - 1)
    levels = falling(steps)
    up, down = tmp_path / "up", tmp_path / "down"
    up.mkdir()
    down.mkdir()
    write_sweep(up, levels)
    write_sweep(down, levels, codes=range(CODES - 1, -1, -1))
    assert np.array_equal(measure.read_dac(up), measure.read_dac(down))
    assert measure.step_min_lsb(measure.read_dac(down)) == pytest.approx(0.02 / np.mean(steps))


@pytest.mark.parametrize("text, message", [
    (None, "no such file"),
    ("code vout\n0 1.8\n1 1.7\n", "one row for each code"),
    ("code vout\n" + "".join(f"{code} 1.0\n" for code in range(CODES - 1)) + "15 nan\n", "not finite"),
    ("code vout\n" + "".join(f"{code} 1.0\n" for code in range(CODES - 1)) + "15 low\n", "not a number"),
    ("code level\n" + "".join(f"{code} 1.0\n" for code in range(CODES)), "header"),
    ("code vout\n" + "".join(f"{code % 8} 1.0\n" for code in range(CODES)), "one row for each code"),
])
def test_a_missing_or_garbled_sweep_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "dac_sweep.txt").write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        measure.read_dac(tmp_path)


def test_the_post_script_exits_non_zero_on_a_missing_sweep(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert measure.main(["dac"]) == 1
    assert "no such file" in capsys.readouterr().err
