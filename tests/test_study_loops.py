import pytest

from busora import dac_r2r, study


def entry(margin, code=15):
    return {"margin_deg": margin, "unity_hz": 1.52e7, "gain_db": 61.0, "crossings": 1, "code": code}


def test_only_a_version_with_a_loop_bench_is_broken(monkeypatch):
    monkeypatch.setattr(dac_r2r, "loop_check", lambda point, core, folder, counter: ({"point": point}, ["a miss"]))
    assert study.checked_loops("string", {}, "core", "work", {}) is None
    assert study.checked_loops("current", {}, "core", "work", {}) is None
    assert study.checked_loops("r2r", {"w": 1}, "core", "work", {}) == ({"point": {"w": 1}}, ["a miss"])


def test_the_loop_table_gives_every_condition_and_loop():
    table = {"tt": {"vh": entry(72.94, 4), "vl": entry(59.96)}, "ss_hot": {"vh": entry(80.0), "vl": entry(75.0)}}
    versions = {"string": {"sized": True, "figures": {}},
                "r2r": {"sized": True, "figures": {"loops": {"table": table, "worst": {}}}}}
    lines = study.loop_table(versions)
    assert lines[1] == "## Reference loops of the R-2R ladder"
    rows = [line for line in lines if line.startswith("| tt") or line.startswith("| ss_hot")]
    assert rows[0] == "| tt | vh | 4 | 61.0 dB | 15.20 MHz | 72.9° |"
    assert rows[1] == "| tt | vl | 15 | 61.0 dB | 15.20 MHz | 60.0° |"
    assert len(rows) == 4


@pytest.mark.parametrize("versions", [{"string": {"sized": True, "figures": {}}},
                                      {"r2r": {"sized": False, "misses": ["not sized"]}},
                                      {"r2r": {"sized": True, "figures": {"loops": {"table": None, "worst": None}}}}])
def test_no_loop_table_without_a_measured_loop(versions):
    assert study.loop_table(versions) == []
