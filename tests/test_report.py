import pytest

from busora import report

LIMITS = """
[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27
[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 125

[[spec]]
name = "peaking_top"
figure = "ac.peak_top_db"
min = 6
unit = "dB"
samples = 40

[[spec]]
name = "supply_current"
figure = "dc.idd_max_ma"
max = 3
unit = "mA"
"""


@pytest.fixture
def run(tmp_path):
    limits = tmp_path / "ctle.limits.toml"
    limits.write_text(LIMITS)
    spec = tmp_path / "spec"
    spec.mkdir()
    for corner, value in (("tt", 8.9), ("ss_hot", 9.1)):
        (spec / "ac" / corner).mkdir(parents=True)
        (spec / "ac" / corner / "post.log").write_text(f"peak_top_db = {value}\nbw_min_ghz = 5\n")
    return tmp_path, limits, spec


def write_values(spec, lines):
    (spec / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    return spec / "values.csv"


@pytest.mark.parametrize("order", [(2.1, 1.9), (1.9, 2.1)])
def test_a_max_row_takes_the_greatest_in_either_order(run, order):
    _, limits, spec = run
    values = report.read_values(write_values(spec, [f"supply_current,tt,{value},mA,layout" for value in order]))
    summary = report.summarise(report.read_rows(limits), values, ["tt", "ss_hot"])
    assert summary["supply_current"] == {"tt": 2.1}


@pytest.mark.parametrize("order", [(8.2, 8.7), (8.7, 8.2)])
def test_a_min_row_takes_the_least_in_either_order(run, order):
    _, limits, spec = run
    values = report.read_values(write_values(spec, [f"peaking_top,tt sample 1,{order[0]},dB,layout", f"peaking_top,tt sample 2,{order[1]},dB,layout"]))
    summary = report.summarise(report.read_rows(limits), values, ["tt", "ss_hot"])
    assert summary["peaking_top"] == {"samples": 8.2}


def test_corner_runs_of_sampled_rows_are_read_from_the_bench_logs(run, capsys):
    _, limits, spec = run
    values = write_values(spec, ["peaking_top,tt sample 1,8.5,dB,layout", "supply_current,tt,2.0,mA,layout"])
    assert report.main([str(values), str(limits)]) == 0
    table = capsys.readouterr().out
    assert "| peaking_top | at least 6 dB | 8.9 | 9.1 | 8.5 |  |" in table


def test_a_command_bench_is_read_from_its_command_log(run, capsys):
    _, limits, spec = run
    for corner in ("tt", "ss_hot"):
        (spec / "ac" / corner / "post.log").unlink()
        (spec / "ac" / corner / "command.log").write_text(f"peak_top_db = {7.5 if corner == 'tt' else 7.7}\n")
    values = write_values(spec, ["peaking_top,tt sample 1,8.5,dB,layout"])
    assert report.main([str(values), str(limits)]) == 0
    assert "| peaking_top | at least 6 dB | 7.5 | 7.7 | 8.5 |  |" in capsys.readouterr().out


def test_a_corner_log_without_the_figure_fails(run, capsys):
    _, limits, spec = run
    (spec / "ac" / "ss_hot" / "post.log").write_text("bw_min_ghz = 5\n")
    values = write_values(spec, ["peaking_top,tt sample 1,8.5,dB,layout"])
    assert report.main([str(values), str(limits)]) == 1
    assert "no line 'peak_top_db = number'" in capsys.readouterr().err


def test_a_missing_values_file_fails(run, capsys):
    _, limits, spec = run
    assert report.main([str(spec / "values.csv"), str(limits)]) == 1
    assert "no such file" in capsys.readouterr().err


def test_a_garbled_value_fails(run, capsys):
    _, limits, spec = run
    values = write_values(spec, ["supply_current,tt,two,mA,layout"])
    assert report.main([str(values), str(limits)]) == 1
    assert "not a number" in capsys.readouterr().err


def test_a_row_the_limits_lack_fails(run):
    _, limits, spec = run
    values = report.read_values(write_values(spec, ["gain_top,tt,10,dB,layout"]))
    with pytest.raises(report.ReportError, match="gain_top"):
        report.summarise(report.read_rows(limits), values, ["tt"])
