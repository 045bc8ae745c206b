import json

import pytest

from busora import ROOT, dac, study

CASES = ROOT / "tests" / "cases"
SIZING = {"devices": json.loads((CASES / "signed_off_point.json").read_text()),
          "dac": json.loads((CASES / "dac_record.json").read_text()),
          "verification": {"ss_hot": {"current_a": 1.6e-3}}}


def values_file(tmp_path, skip=None, netlist="layout", samples=40, sampled_corners=()):
    lines = ["row,where,value,unit,netlist"]
    for row, _, unit in study.DRAWN_ROWS:
        for corner, value in (("tt", 0.3), ("ss_hot", 0.2), ("ff_cold", 0.1)):
            if (row, corner) != skip:
                lines.append(f"{row},{corner},{value},{unit},{netlist}")
    for row in study.SAMPLED_ROWS.values():
        for corner, value in sampled_corners:
            lines.append(f"{row},{corner},{value},LSB,{netlist}")
        for index in range(1, samples + 1):
            lines.append(f"{row},tt sample {index},{0.12 if index == 2 else 0.14},LSB,{netlist}")
    path = tmp_path / "values.csv"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_the_drawn_section_gives_each_row_at_the_corners_and_the_least_sample(tmp_path):
    lines = study.drawn(SIZING, study.read_values(values_file(tmp_path)), "signoff run X")
    row = next(line for line in lines if line.startswith("| step_min_lsb of the DAC in ctle"))
    assert row == "| step_min_lsb of the DAC in ctle (LSB) | 0.300 | 0.200 | 0.100 | 0.120 |"
    assert any("signoff run X" in line for line in lines)


def test_the_least_sample_leaves_the_rows_corner_entries_out(tmp_path):
    path = values_file(tmp_path, samples=1, sampled_corners=(("ss_hot", 0.05),))
    lines = study.drawn(SIZING, study.read_values(path), "run", count=1)
    row = next(line for line in lines if line.startswith("| step_min_lsb of the DAC in ctle"))
    assert row.endswith("| 0.140 |")
    assert "| least of 1 samples |" in lines[-len(study.DRAWN_ROWS) - 2]


@pytest.mark.parametrize("samples", [39, 41])
def test_a_sample_count_other_than_the_rows_fails(tmp_path, samples):
    with pytest.raises(dac.DacError, match=f"{samples} samples of dac_monotonic_samples, the row asks for 40"):
        study.drawn(SIZING, study.read_values(values_file(tmp_path, samples=samples)), "run")


def test_the_sample_count_is_the_locked_rows(tmp_path):
    assert study.row_samples() == 40
    limits = tmp_path / "limits.toml"
    limits.write_text('[[spec]]\nname = "dac_monotonic_samples"\nsamples = 40\n\n'
                      '[[spec]]\nname = "dac_string_monotonic_samples"\n')
    with pytest.raises(dac.DacError, match="no sample count for dac_string_monotonic_samples"):
        study.row_samples(limits)


def test_a_missing_corner_fails(tmp_path):
    values = study.read_values(values_file(tmp_path, skip=("peaking_step_corners", "ff_cold")))
    with pytest.raises(dac.DacError, match="peaking_step_corners"):
        study.drawn(SIZING, values, "run")


def test_schematic_values_alone_fail(tmp_path):
    with pytest.raises(dac.DacError, match="extracted"):
        study.read_values(values_file(tmp_path, netlist="schematic"))


def test_a_garbled_values_file_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("name,value\nx,1\n")
    with pytest.raises(dac.DacError, match="columns"):
        study.read_values(path)
