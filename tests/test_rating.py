import copy
import json
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from busora import ROOT, layout
from busora.rating import GDS_LAYERS, check, main

CURRENTS = {"side_a": 0.000985, "bias_a": 2e-05}
POINTS = ("first_point", "sized_point")


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on the PATH, the rating check needs a drawn layout")
    found = {}
    for name in POINTS:
        point = json.loads((ROOT / "tests" / "cases" / f"{name}.json").read_text())
        out_dir = tmp_path_factory.mktemp(name)
        layout.build(point, CURRENTS, out_dir)
        found[name] = (out_dir / "ctle.gds", out_dir / "layout.json")
    return found


@pytest.fixture
def sized(built):
    gds, document = built["sized_point"]
    return gds, document, json.loads(document.read_text())


def write(tmp_path, data, name="layout.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


def first(data, path, layer):
    return next(index for index, record in enumerate(data["rated"]) if (record["path"], record["layer"]) == (path, layer))


def rating_a(record):
    if record["layer"] in layout.CUT_RATING_90C_A:
        return record["cuts"] * layout.cut_rating_a(record["layer"])
    x0, y0, x1, y1 = record["box"]
    return min(x1 - x0, y1 - y0) * layout.wire_rating_a_per_um(record["layer"])


def name(record):
    return f"{record['path']} {record['layer']} at ({record['box'][0]:.3f}, {record['box'][1]:.3f})"


# a case is judged against the problems of the unchanged layout, so that it sees only its own change
def added(problems, baseline):
    return [problem for problem in problems if problem not in baseline]


def run(capsys, *arguments):
    code = main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# drawn points

@pytest.mark.parametrize("point", POINTS)
def test_drawn_point_is_within_rating(built, point):
    assert check(*built[point]) == []


def test_command_prints_worst_per_path_and_verdict(built):
    gds, document = built["sized_point"]
    result = subprocess.run([sys.executable, "-m", "busora.rating", str(gds), str(document)],
                            cwd=ROOT, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    assert [line.split()[1].rstrip(":") for line in lines[:6]] == list(layout.RATED_PATHS)
    assert result.returncode == (1 if check(gds, document) else 0)
    assert lines[-1].startswith("rating: ")


# rating limits

@pytest.mark.parametrize("path, layer", [("tail", "via2"), ("tail", "metal2")])
@pytest.mark.parametrize("factor", [1.001, 0.999])
def test_current_just_past_rating(sized, tmp_path, path, layer, factor):
    gds, document, data = sized
    record = data["rated"][first(data, path, layer)]
    record["current_a"] = rating_a(record) / layout.MARGIN * factor
    problems = check(gds, write(tmp_path, data))
    baseline = check(gds, document)
    if factor > 1:
        new = added(problems, baseline)
        assert len(new) == 1 and new[0].startswith(name(record) + ": ") and "more than two thirds" in new[0]
    else:
        assert problems == baseline


def test_lost_cut_fails(sized, tmp_path):
    gds, document, data = sized
    record = data["rated"][first(data, "tail", "via2")]
    record["current_a"] = rating_a(record) / layout.MARGIN
    exact = write(tmp_path, data)
    assert check(gds, exact) == check(gds, document)

    # drop one cut from a flat copy
    drawn = db.Layout()
    drawn.read(str(gds))
    top = drawn.cell("ctle")
    top.flatten(True)
    box = db.DBox(*record["box"]).to_itype(drawn.dbu)
    shapes = top.shapes(drawn.find_layer(*GDS_LAYERS["via2"]))
    inside = [shape for shape in shapes.each() if shape.bbox().inside(box)]
    assert len(inside) == record["cuts"]
    shapes.erase(inside[0])
    thinned = tmp_path / "thinned.gds"
    drawn.write(str(thinned))

    new = added(check(thinned, exact), check(gds, document))
    cuts = record["cuts"]
    assert f"{name(record)}: {cuts - 1} cuts drawn, {cuts} listed in layout.json" in new
    assert any(problem.startswith(f"{name(record)}: {cuts - 1} cuts carry") for problem in new)


@pytest.mark.parametrize("past, lost", [(0.001, False), (0.002, True)])
def test_cut_tolerance_is_one_unit(sized, tmp_path, past, lost):
    gds, document, data = sized
    record = data["rated"][first(data, "tail", "via2")]
    drawn = db.Layout()
    drawn.read(str(gds))
    cuts = db.Region(drawn.cell("ctle").begin_shapes_rec(drawn.find_layer(*GDS_LAYERS["via2"])))
    box = db.DBox(*record["box"]).to_itype(drawn.dbu)
    left = min(cut.bbox().left for cut in cuts.each() if cut.bbox().inside(box))
    record["box"][0] = left * drawn.dbu + past
    new = added(check(gds, write(tmp_path, data)), check(gds, document))
    assert any("cuts drawn" in problem for problem in new) == lost


def test_cuts_counted_twice_fail(sized, tmp_path):
    gds, document, data = sized
    record = data["rated"][first(data, "tail", "via2")]
    data["rated"].append(copy.deepcopy(record))
    assert added(check(gds, write(tmp_path, data)), check(gds, document)) == [
        f"{name(record)}: counts cuts that {name(record)} counts as well"]


def test_wire_off_its_metal_fails(sized, tmp_path):
    gds, document, data = sized
    record = data["rated"][first(data, "tail", "metal2")]
    record["box"][1] -= 0.5
    assert f"{name(record)}: box not wholly covered by metal2" in check(gds, write(tmp_path, data))


@pytest.mark.parametrize("kind", ["via", "wire"])
def test_path_without_rated_records_fails(sized, tmp_path, kind):
    gds, document, data = sized
    vias = layout.CUT_RATING_90C_A
    data["rated"] = [record for record in data["rated"]
                     if record["path"] != "drain" or (record["layer"] in vias) != (kind == "via")]
    assert f"no rated {kind} on the drain path" in check(gds, write(tmp_path, data))


# worst pick

@pytest.mark.parametrize("worse", [0, 1])
def test_worst_record_is_printed(sized, tmp_path, capsys, worse):
    gds, _, data = sized
    indices = [index for index, record in enumerate(data["rated"]) if (record["path"], record["layer"]) == ("tail", "via2")]
    shares = [0.62, 0.62]
    shares[worse] = 0.64
    for index, share in zip(indices[:2], shares):
        data["rated"][index]["current_a"] = share * rating_a(data["rated"][index])
    _, output, _ = run(capsys, gds, write(tmp_path, data))
    chosen = data["rated"][indices[worse]]
    line = next(line for line in output.splitlines() if line.startswith("rating tail "))
    assert line == (f"rating tail via2: {chosen['cuts']} cuts carry {chosen['current_a'] * 1e3:.3f} mA, "
                    f"64.0 % of {rating_a(chosen) * 1e3:.3f} mA at 125 C")


# current balance

@pytest.mark.parametrize("factor, fails", [(0.9, True), (0.989, True), (1.011, True), (0.991, False), (1.009, False)])
def test_vss_via1_total(sized, tmp_path, factor, fails):
    gds, document, data = sized
    for record in data["rated"]:
        if (record["path"], record["layer"]) == ("vss", "via1"):
            record["current_a"] *= factor
    new = added(check(gds, write(tmp_path, data)), check(gds, document))
    if fails:
        assert len(new) == 1 and new[0].startswith("vss via1 records carry")
    else:
        assert new == []


# inputs that cannot be checked

def drop_current(data):
    del data["rated"][0]["current_a"]


def unknown_layer(data):
    data["rated"][0]["layer"] = "metal9"


def unknown_path(data):
    data["rated"][0]["path"] = "vbias"


def zero_current(data):
    data["rated"][0]["current_a"] = 0


def endless_current(data):
    data["rated"][0]["current_a"] = float("nan")


def garbled_box(data):
    data["rated"][0]["box"] = [1.0, 2.0, 0.5]


def drop_currents(data):
    del data["currents"]


@pytest.mark.parametrize("spoil", [drop_current, unknown_layer, unknown_path, zero_current, endless_current,
                                   garbled_box, drop_currents])
def test_bad_record_cannot_be_checked(sized, tmp_path, capsys, spoil):
    gds, _, data = sized
    spoil(data)
    code, output, error = run(capsys, gds, write(tmp_path, data))
    assert code == 2
    assert output == "" and "rating: cannot check" in error


def test_missing_or_garbled_input_cannot_be_checked(sized, tmp_path, capsys):
    gds, document, _ = sized
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    assert run(capsys, tmp_path / "absent.gds", document)[0] == 2
    assert run(capsys, gds, tmp_path / "absent.json")[0] == 2
    assert run(capsys, gds, garbled)[0] == 2


def test_wrong_cell_cannot_be_checked(sized, capsys):
    gds, document, _ = sized
    code, _, error = run(capsys, gds, document, "--cell", "nocell")
    assert code == 2
    assert "no cell named nocell" in error


def test_missing_klayout_cannot_be_checked(sized, capsys, monkeypatch):
    gds, document, _ = sized
    monkeypatch.setitem(sys.modules, "klayout.db", None)
    code, _, error = run(capsys, gds, document)
    assert code == 2
    assert "cannot import klayout.db" in error
