import ast
import copy
import json
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from busora import ROOT, kit, layout, rating
from busora.layout import draw
from busora.rating import GDS_LAYERS, LIMIT, STRIP_PATHS, TOTALS, check, evaluate, main

CURRENTS = {"side_a": 0.000985, "bias_a": 2e-05}
POINTS = ("first_point", "sized_point")
DAC = json.loads((ROOT / "tests" / "cases" / "dac_record.json").read_text())
GROUPS = [(path, layer) for path, layers in TOTALS.items() for layer in layers] + [(path, "metal1") for path in STRIP_PATHS]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on the PATH, the rating check needs a drawn layout")
    found = {}

    # each point is built on first use, so a point that cannot be drawn fails only the tests that use it
    def build(name):
        if name not in found:
            point = json.loads((ROOT / "tests" / "cases" / f"{name}.json").read_text())
            out_dir = tmp_path_factory.mktemp(name)
            layout.build(point, CURRENTS, DAC, out_dir)
            found[name] = (out_dir / "ctle.gds", out_dir / "layout.json")
        return found[name]

    return build


def sizing(measured_a, predicted_a=None, measured_at="ff_cold", predicted_at="ss_hot"):
    """A sizing.json whose largest side current is measured_a at one corner and predicted_a at another."""
    predicted_a = measured_a * 0.95 if predicted_a is None else predicted_a
    data = {"verification": {}, "predictions": {}, "dac": {"current_max_a": DAC["current_max_a"]}}
    for item in kit.corners():
        ibias = item.params["ibias"]
        data["verification"][item.name] = {"current_a": 2 * measured_a * (1 if item.name == measured_at else 0.98) + ibias}
        data["predictions"][item.name] = {"current_a": 2 * predicted_a * (1 if item.name == predicted_at else 0.98) + ibias}
    return data


@pytest.fixture
def sized(built, tmp_path):
    gds, document = built("sized_point")
    return gds, document, write(tmp_path, sizing(CURRENTS["side_a"]), "sizing.json"), json.loads(document.read_text())


def write(tmp_path, data, name="layout.json"):
    path = tmp_path / name
    path.write_text(json.dumps(data))
    return path


def indices(data, path, layer):
    return [index for index, record in enumerate(data["rated"]) if (record["path"], record["layer"]) == (path, layer)]


def first(data, path, layer):
    return indices(data, path, layer)[0]


def name(record):
    return f"{record['path']} {record['layer']} at ({record['box'][0]:.3f}, {record['box'][1]:.3f})"


# a case is judged against the problems of the unchanged layout, so that it sees only its own change
def added(problems, baseline):
    return [problem for problem in problems if problem not in baseline]


def run(capsys, *arguments):
    code = main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def kit_lef():
    return kit.kit_path(*rating.TECH_LEF)


def edited_lef(tmp_path, old, new, count=1):
    text = kit_lef().read_text()
    assert text.count(old) >= count
    path = tmp_path / "edited.tlef"
    path.write_text(text.replace(old, new, count))
    return path


# drawn points

@pytest.mark.parametrize("point", POINTS)
def test_drawn_point_is_within_rating(built, tmp_path, point):
    assert check(*built(point), write(tmp_path, sizing(CURRENTS["side_a"]), "sizing.json")) == []


def test_command_prints_ratings_current_worst_per_path_and_verdict(sized):
    gds, document, sizing_path, _ = sized
    result = subprocess.run([sys.executable, "-m", "busora.rating", str(gds), str(document), "--sizing", str(sizing_path)],
                            cwd=ROOT, capture_output=True, text=True)
    lines = result.stdout.splitlines()
    assert lines[0] == "rating: ratings of sky130_fd_sc_hd__nom.tlef at Tj = 90 C, 0.2825 of them at 125 C"
    assert lines[1] == ("rating: branch current 0.985 mA a side, from the ngspice check at ff_cold "
                        "(the table model gives 0.936 mA at ss_hot)")
    assert [line.split()[1] for line in lines[2:8]] == list(TOTALS)
    assert result.returncode == 0
    assert lines[-1] == "rating: every path within 66.7 % of its rating at 125 C"


def test_sizing_is_required(sized, capsys):
    gds, document, _, _ = sized
    with pytest.raises(SystemExit) as raised:
        main([str(gds), str(document)])
    assert raised.value.code == 2
    assert "--sizing" in capsys.readouterr().err


def test_nothing_is_taken_from_the_generator():
    tree = ast.parse((ROOT / "busora" / "rating.py").read_text())
    modules = [alias.name for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names]
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            modules += [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
    assert modules and "busora.layout" not in modules


def test_generator_constants_do_not_move_the_check(sized, monkeypatch):
    gds, document, sizing_path, _ = sized
    before = [(record.check_a, record.rating_a) for record in evaluate(gds, document, sizing_path).records]
    monkeypatch.setattr(draw, "MARGIN", 1.0)
    monkeypatch.setattr(draw, "DERATING", 1.0)
    monkeypatch.setattr(draw, "CUT_RATING_90C_A", {key: 1.0 for key in draw.CUT_RATING_90C_A})
    assert [(record.check_a, record.rating_a) for record in evaluate(gds, document, sizing_path).records] == before


# branch current

@pytest.mark.parametrize("measured, predicted, source, corner, side", [
    (1.02e-3, 0.99e-3, "the ngspice check", "tt", 1.02e-3),
    (0.99e-3, 1.02e-3, "the table model", "ff_cold", 1.02e-3),
])
def test_the_larger_current_is_taken(sized, tmp_path, capsys, measured, predicted, source, corner, side):
    gds, document, _, _ = sized
    chosen = write(tmp_path, sizing(measured, predicted, measured_at="tt", predicted_at="ff_cold"), "chosen.json")
    branch = evaluate(gds, document, chosen).branch
    assert branch.side_a == pytest.approx(side) and branch.bias_a == pytest.approx(20e-6)
    assert (branch.source, branch.corner) == (source, corner)
    _, output, _ = run(capsys, gds, document, "--sizing", chosen)
    assert f"rating: branch current {side * 1e3:.3f} mA a side, from {source} at {corner}" in output


# every path on every layer

@pytest.mark.parametrize("path, layer", GROUPS)
def test_quartered_records_fail(sized, tmp_path, path, layer):
    gds, document, sizing_path, data = sized
    chosen = indices(data, path, layer)
    assert chosen
    for index in chosen:
        data["rated"][index]["current_a"] /= 4
    new = added(check(gds, write(tmp_path, data), sizing_path), check(gds, document, sizing_path))
    if layer == "metal1" and path in STRIP_PATHS:
        assert len(new) == len(chosen) and all(f"{path} metal1 at" in problem and "length share" in problem
                                                for problem in new)
    else:
        assert len(new) == 1 and new[0].startswith(f"{path} {layer} records carry")


@pytest.mark.parametrize("factor, fails", [(0.9, True), (0.989, True), (1.011, True), (0.991, False), (1.009, False)])
def test_vss_via1_total(sized, tmp_path, factor, fails):
    gds, document, sizing_path, data = sized
    for index in indices(data, "vss", "via1"):
        data["rated"][index]["current_a"] *= factor
    new = added(check(gds, write(tmp_path, data), sizing_path), check(gds, document, sizing_path))
    if fails:
        assert len(new) == 1 and new[0].startswith("vss via1 records carry")
    else:
        assert new == []


def test_missing_layer_of_a_path_fails(sized, tmp_path):
    gds, document, sizing_path, data = sized
    data["rated"] = [record for record in data["rated"] if (record["path"], record["layer"]) != ("vdd", "via2")]
    assert "no rated via2 on the vdd path" in check(gds, write(tmp_path, data), sizing_path)


def test_current_on_an_unlisted_layer_fails(sized, tmp_path):
    gds, document, sizing_path, data = sized
    record = data["rated"][first(data, "load", "metal2")]
    record["layer"] = "metal3"
    assert f"{name(record)}: metal3 carries no current of the load path" in check(gds, write(tmp_path, data), sizing_path)


# metal1 strips

def test_current_moved_between_strip_segments_fails(sized, tmp_path):
    gds, document, sizing_path, data = sized
    low, high = indices(data, "source", "metal1")[:2]
    moved = data["rated"][low]["current_a"] / 2
    data["rated"][low]["current_a"] -= moved
    data["rated"][high]["current_a"] += moved
    new = added(check(gds, write(tmp_path, data), sizing_path), check(gds, document, sizing_path))
    assert len(new) == 1 and new[0].startswith(f"{name(data['rated'][low])}: carries")


def test_segment_off_its_via_fails(sized, tmp_path):
    gds, document, sizing_path, data = sized
    record = data["rated"][first(data, "drain", "metal1")]
    record["box"][3] -= 0.05
    new = added(check(gds, write(tmp_path, data), sizing_path), check(gds, document, sizing_path))
    assert f"{name(record)}: the strip segment ends on 0 rated via1 arrays of its path, not one" in new


def test_via_without_its_strip_fails(sized, tmp_path):
    gds, document, sizing_path, data = sized
    via = data["rated"][first(data, "tail", "via1")]
    centre = (via["box"][0] + via["box"][2]) / 2
    data["rated"] = [record for record in data["rated"] if not (
        (record["path"], record["layer"]) == ("tail", "metal1") and record["box"][0] < centre < record["box"][2]
        and min(abs(record["box"][3] - via["box"][1]), abs(record["box"][1] - via["box"][3])) < 0.01)]
    new = added(check(gds, write(tmp_path, data), sizing_path), check(gds, document, sizing_path))
    assert f"{name(via)}: no rated metal1 strip drains into it" in new


# rating limits

@pytest.mark.parametrize("path, layer", [("vss", "metal2"), ("load", "via1")])
@pytest.mark.parametrize("factor", [1.001, 0.999])
def test_current_just_past_rating(sized, tmp_path, path, layer, factor):
    gds, document, sizing_path, data = sized
    result = evaluate(gds, document, sizing_path)
    record = max((record for record in result.records if (record.path, record.layer) == (path, layer)),
                 key=lambda record: record.share)
    sides, biases = TOTALS[path][layer]
    total = result.branch.total_a(sides, biases) * LIMIT / record.share * factor
    side = (total - biases * result.branch.bias_a) / sides
    problems = check(gds, document, write(tmp_path, sizing(side), "near.json"))
    over = [problem for problem in problems if problem.startswith(record.name + ": ") and "more than two thirds" in problem]
    assert len(over) == (1 if factor > 1 else 0)


def test_ratings_come_from_the_lef(sized, tmp_path):
    gds, document, sizing_path, _ = sized
    halved = edited_lef(tmp_path, "DCCURRENTDENSITY AVERAGE 2.8 ; # mA/um Iavg_max at Tj = 90oC",
                        "DCCURRENTDENSITY AVERAGE 1.4 ; # mA/um Iavg_max at Tj = 90oC", count=2)
    problems = check(gds, document, sizing_path, halved)
    assert any(problem.startswith("vss metal2 at") and "more than two thirds of its" in problem for problem in problems)


def test_derating_follows_the_lef_temperature(sized, tmp_path):
    gds, document, sizing_path, _ = sized
    assert evaluate(gds, document, sizing_path).ratings.derating == pytest.approx(0.2825, abs=5e-4)
    text = kit_lef().read_text().replace("Tj = 90oC", "Tj = 125oC")
    hot = tmp_path / "hot.tlef"
    hot.write_text(text)
    result = evaluate(gds, document, sizing_path, hot)
    assert result.ratings.rated_c == 125 and result.ratings.derating == 1.0


def test_lost_cut_fails(sized, tmp_path):
    gds, document, sizing_path, data = sized
    record = data["rated"][first(data, "tail", "via2")]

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

    new = added(check(thinned, document, sizing_path), check(gds, document, sizing_path))
    cuts = record["cuts"]
    assert f"{name(record)}: {cuts - 1} cuts drawn, {cuts} listed in layout.json" in new


@pytest.mark.parametrize("past, lost", [(0.001, False), (0.002, True)])
def test_cut_tolerance_is_one_unit(sized, tmp_path, past, lost):
    gds, document, sizing_path, data = sized
    record = data["rated"][first(data, "tail", "via2")]
    drawn = db.Layout()
    drawn.read(str(gds))
    cuts = db.Region(drawn.cell("ctle").begin_shapes_rec(drawn.find_layer(*GDS_LAYERS["via2"])))
    box = db.DBox(*record["box"]).to_itype(drawn.dbu)
    left = min(cut.bbox().left for cut in cuts.each() if cut.bbox().inside(box))
    record["box"][0] = left * drawn.dbu + past
    new = added(check(gds, write(tmp_path, data), sizing_path), check(gds, document, sizing_path))
    assert any("cuts drawn" in problem for problem in new) == lost


def test_cuts_counted_twice_fail(sized, tmp_path):
    gds, document, sizing_path, data = sized
    record = data["rated"][first(data, "tail", "via2")]
    twin = copy.deepcopy(record)
    record["current_a"] /= 2
    twin["current_a"] /= 2
    data["rated"].append(twin)
    assert added(check(gds, write(tmp_path, data), sizing_path), check(gds, document, sizing_path)) == [
        f"{name(record)}: counts cuts that {name(record)} counts as well"]


def test_wire_off_its_metal_fails(sized, tmp_path):
    gds, document, sizing_path, data = sized
    record = data["rated"][first(data, "tail", "metal2")]
    record["box"][1] -= 0.5
    assert f"{name(record)}: box not wholly covered by metal2" in check(gds, write(tmp_path, data), sizing_path)


# worst pick

@pytest.mark.parametrize("worse", [0, 1])
def test_worst_record_is_printed(sized, tmp_path, capsys, worse):
    gds, document, sizing_path, data = sized
    pair = indices(data, "tail", "via2")[:2]
    base = {record.name: record.check_a for record in evaluate(gds, document, sizing_path).records}
    for index, factor in zip(pair, (1.3, 0.7) if worse == 0 else (0.7, 1.3)):
        data["rated"][index]["current_a"] *= factor
    chosen = data["rated"][pair[worse]]
    _, output, _ = run(capsys, gds, write(tmp_path, data), "--sizing", sizing_path)
    line = next(line for line in output.splitlines() if line.startswith("rating tail "))
    assert line.startswith(f"rating tail via2: {chosen['cuts']} cuts carry {base[name(chosen)] * 1.3e3:.3f} mA, ")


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


def drop_rated(data):
    del data["rated"]


@pytest.mark.parametrize("spoil", [drop_current, unknown_layer, unknown_path, zero_current, endless_current,
                                   garbled_box, drop_rated])
def test_bad_record_cannot_be_checked(sized, tmp_path, capsys, spoil):
    gds, _, sizing_path, data = sized
    spoil(data)
    code, output, error = run(capsys, gds, write(tmp_path, data), "--sizing", sizing_path)
    assert code == 2
    assert output == "" and "rating: cannot check" in error


def no_verification(data):
    del data["verification"]


def no_predictions(data):
    data["predictions"] = {}


def corner_without_current(data):
    del data["verification"]["tt"]["current_a"]


def text_current(data):
    data["predictions"]["tt"]["current_a"] = "1.8 mA"


def unknown_corner(data):
    data["verification"]["fs_warm"] = {"current_a": 1.8e-3}


def current_under_bias(data):
    data["verification"]["tt"]["current_a"] = 15e-6


@pytest.mark.parametrize("spoil", [no_verification, no_predictions, corner_without_current, text_current,
                                   unknown_corner, current_under_bias])
def test_bad_sizing_cannot_be_checked(sized, tmp_path, capsys, spoil):
    gds, document, _, _ = sized
    data = sizing(CURRENTS["side_a"])
    spoil(data)
    code, output, error = run(capsys, gds, document, "--sizing", write(tmp_path, data, "sizing.json"))
    assert code == 2
    assert output == "" and "rating: cannot check" in error and "sizing.json" in error


def test_missing_or_garbled_input_cannot_be_checked(sized, tmp_path, capsys):
    gds, document, sizing_path, _ = sized
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{")
    assert run(capsys, tmp_path / "absent.gds", document, "--sizing", sizing_path)[0] == 2
    assert run(capsys, gds, tmp_path / "absent.json", "--sizing", sizing_path)[0] == 2
    assert run(capsys, gds, garbled, "--sizing", sizing_path)[0] == 2
    assert run(capsys, gds, document, "--sizing", tmp_path / "absent.json")[0] == 2
    code, _, error = run(capsys, gds, document, "--sizing", garbled)
    assert code == 2 and "sizing.json is not valid JSON" in error


# technology LEF

def test_missing_lef_cannot_be_checked(sized, tmp_path, capsys):
    gds, document, sizing_path, _ = sized
    code, output, error = run(capsys, gds, document, "--sizing", sizing_path, "--lef", tmp_path / "absent.tlef")
    assert code == 2 and output == ""
    assert f"{tmp_path / 'absent.tlef'}: cannot read the technology LEF" in error


def test_kit_without_lef_cannot_be_checked(sized, tmp_path, capsys, monkeypatch):
    gds, document, sizing_path, _ = sized
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    code, _, error = run(capsys, gds, document, "--sizing", sizing_path)
    assert code == 2 and "no technology LEF" in error and "sky130_fd_sc_hd__nom.tlef" in error


@pytest.mark.parametrize("old, new, said", [
    ("  DCCURRENTDENSITY AVERAGE 0.48 ; # mA per via Iavg_max at Tj = 90oC\n", "", "LAYER via2 has 0 DCCURRENTDENSITY"),
    ("LAYER met3\n", "LAYER met3x\n", "no LAYER met3"),
    ("DCCURRENTDENSITY AVERAGE 0.29 ;", "DCCURRENTDENSITY AVERAGE WIDTH 0.29 ;", "cannot read the rating of LAYER via"),
    ("DCCURRENTDENSITY AVERAGE 2.8 ; # mA/um", "DCCURRENTDENSITY AVERAGE 2.8 ; # mA per via", "LAYER met1 in mA/um"),
    ("AVERAGE 6.8 ; # mA/um Iavg_max at Tj = 90oC", "AVERAGE 6.8 ; # mA/um Iavg_max", "LAYER met3 does not say at which Tj"),
    ("AVERAGE 6.8 ; # mA/um Iavg_max at Tj = 90oC", "AVERAGE 6.8 ; # mA/um Iavg_max at Tj = 105oC", "different temperatures"),
])
def test_lef_without_a_rating_cannot_be_checked(sized, tmp_path, capsys, old, new, said):
    gds, document, sizing_path, _ = sized
    code, output, error = run(capsys, gds, document, "--sizing", sizing_path, "--lef", edited_lef(tmp_path, old, new))
    assert code == 2 and output == ""
    assert said in error


def test_wrong_cell_cannot_be_checked(sized, capsys):
    gds, document, sizing_path, _ = sized
    code, _, error = run(capsys, gds, document, "--sizing", sizing_path, "--cell", "nocell")
    assert code == 2
    assert "no cell named nocell" in error


def test_missing_klayout_cannot_be_checked(sized, capsys, monkeypatch):
    gds, document, sizing_path, _ = sized
    monkeypatch.setitem(sys.modules, "klayout.db", None)
    code, _, error = run(capsys, gds, document, "--sizing", sizing_path)
    assert code == 2
    assert "cannot import klayout.db" in error
