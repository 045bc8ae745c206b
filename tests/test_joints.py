import ast
import json
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from busora import ROOT, layout
from busora.joints import Joint, check, fewest, main

METAL1, METAL2, METAL3, METAL4 = (68, 20), (69, 20), (70, 20), (71, 20)
VIA1, VIA2, VIA3 = (68, 44), (69, 44), (70, 44)
LABEL2, LABEL3 = (69, 5), (70, 5)

CUT = 0.15
PITCH = 0.3
DAC_BOX = [-8.0, -6.0, 8.0, 0.0]
# the core's straps above the DAC, its rails at the DAC's top, and the edge lines just outside its box
VSS_STRAP = (-10.0, 10.0, 10.0, 11.0)
VDD_STRAP = (-10.0, 13.0, 10.0, 14.0)
VSS_RAIL = (-8.0, -2.0, 8.0, -1.4)
VDD_RAIL = (-8.0, -1.0, 8.0, -0.4)
LINE_X = {"left": (-9.2, -8.6), "right": (8.6, 9.2)}
SIDES = ("left", "right")

CURRENTS = {"side_a": 0.000985, "bias_a": 2e-05}
DAC = json.loads((ROOT / "tests" / "cases" / "dac_record.json").read_text())


def box(cell, layout_db, layer, x0, y0, x1, y1):
    cell.shapes(layout_db.layer(*layer)).insert(db.DBox(x0, y0, x1, y1))


def cuts(cell, layout_db, layer, x, y, count):
    """count cuts in a row centred on x, y."""
    start = x - (count - 1) * PITCH / 2
    for index in range(count):
        centre = start + index * PITCH
        box(cell, layout_db, layer, centre - CUT / 2, y - CUT / 2, centre + CUT / 2, y + CUT / 2)


def draw(tmp_path, vss_cuts=None, vss_sides=SIDES, vdd_sides=SIDES, leave_out=(), name="ctle"):
    """A stand-in ctle: vss edge lines on metal1 with via1 at both ends, vdd edge lines on metal4 with via3, and
    vss_cuts[(side, end)] cuts at each end (2 unless given)."""
    vss_cuts = {} if vss_cuts is None else vss_cuts
    layout_db = db.Layout()
    layout_db.dbu = 0.001
    cell = layout_db.create_cell(name)
    box(cell, layout_db, METAL2, *VSS_STRAP)
    box(cell, layout_db, METAL3, *VDD_STRAP)
    box(cell, layout_db, METAL2, *VSS_RAIL)
    box(cell, layout_db, METAL3, *VDD_RAIL)
    cell.shapes(layout_db.layer(*LABEL2)).insert(db.DText("vss", db.DTrans(db.DVector(-9.8, 10.5))))
    cell.shapes(layout_db.layer(*LABEL2)).insert(db.DText("vss", db.DTrans(db.DVector(9.8, 10.5))))
    cell.shapes(layout_db.layer(*LABEL3)).insert(db.DText("vdd", db.DTrans(db.DVector(-9.8, 13.5))))

    # a vdd stub on metal2 under its strap and a vss stub on metal1 under its own, so that every required layer is
    # drawn whatever the edges hold
    box(cell, layout_db, METAL2, -1.0, 13.2, 1.0, 13.8)
    cuts(cell, layout_db, VIA2, 0.0, 13.5, 2)
    box(cell, layout_db, METAL1, -1.0, 10.2, 1.0, 10.8)
    cuts(cell, layout_db, VIA1, 0.0, 10.5, 3)

    for side in SIDES:
        x0, x1 = LINE_X[side]
        middle = (x0 + x1) / 2
        # the rails and straps reach out over the lines
        low, high = min(x0 - 0.4, DAC_BOX[0]), max(x1 + 0.4, DAC_BOX[2])
        if side in vss_sides:
            box(cell, layout_db, METAL2, low, VSS_RAIL[1], high, VSS_RAIL[3])
            box(cell, layout_db, METAL1, x0, VSS_RAIL[1], x1, VSS_STRAP[3])
            for end, y in (("rail", (VSS_RAIL[1] + VSS_RAIL[3]) / 2), ("strap", (VSS_STRAP[1] + VSS_STRAP[3]) / 2)):
                count = vss_cuts.get((side, end), 2)
                reach = (count - 1) * PITCH / 2 + CUT
                box(cell, layout_db, METAL1, middle - reach, y - 0.25, middle + reach, y + 0.25)
                cuts(cell, layout_db, VIA1, middle, y, count)
        if side in vdd_sides:
            box(cell, layout_db, METAL3, low, VDD_RAIL[1], high, VDD_RAIL[3])
            box(cell, layout_db, METAL4, x0, VDD_RAIL[1], x1, VDD_STRAP[3])
            for y in ((VDD_RAIL[1] + VDD_RAIL[3]) / 2, (VDD_STRAP[1] + VDD_STRAP[3]) / 2):
                cuts(cell, layout_db, VIA3, middle, y, 2)

    for layer in leave_out:
        layout_db.clear_layer(layout_db.layer(*layer))
    gds = tmp_path / "ctle.gds"
    layout_db.write(str(gds))
    document = tmp_path / "layout.json"
    document.write_text(json.dumps({"cell": "ctle", "dac": {"origin_um": [0.0, 0.0], "box_um": DAC_BOX}}))
    return gds, document


def run(capsys, *arguments):
    code = main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# joints

def test_two_cuts_everywhere_and_both_edges_pass(tmp_path, capsys):
    code, out, _ = run(capsys, *draw(tmp_path))
    assert code == 0
    assert "joints vss: the DAC reaches the core along left and right" in out
    assert out.splitlines()[-1].startswith("joints: every supply joint has 2 cuts or more")


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("end", ["rail", "strap"])
def test_one_cut_fails_and_two_pass(tmp_path, capsys, side, end):
    assert check(*draw(tmp_path, {(side, end): 2})) == []
    problems = check(*draw(tmp_path, {(side, end): 1}))
    assert len(problems) == 1
    assert problems[0].startswith("vss via1 at (")
    assert problems[0].endswith(": 1 cut, a supply joint needs at least 2")


def test_cuts_of_one_joint_count_together(tmp_path):
    # two single cuts apart on the same two pieces of metal are one joint of two cuts
    gds, document = draw(tmp_path, {("left", "strap"): 1})
    layout_db = db.Layout()
    layout_db.read(str(gds))
    cell = layout_db.cell("ctle")
    cuts(cell, layout_db, VIA1, -8.9, 10.2, 1)
    box(cell, layout_db, METAL1, -9.2, 10.0, -8.6, 10.4)
    layout_db.write(str(gds))
    assert check(gds, document) == []


@pytest.mark.parametrize("kept, lost", [("left", "right"), ("right", "left")])
def test_return_on_one_edge_fails(tmp_path, capsys, kept, lost):
    code, out, _ = run(capsys, *draw(tmp_path, vss_sides=(kept,)))
    assert code == 1
    assert f"joints: vss: the DAC is joined to the core's vss along the {kept} edge only" in out
    assert f"along the {lost} edge only" not in out
    assert "vdd: the DAC is joined" not in out


def test_vdd_return_on_one_edge_fails(tmp_path):
    assert check(*draw(tmp_path, vdd_sides=("right",))) == [
        "vdd: the DAC is joined to the core's vdd along the right edge only"]


def test_no_return_fails(tmp_path):
    problems = check(*draw(tmp_path, vss_sides=()))
    assert problems == [f"vss: no vss metal inside the DAC's box {DAC_BOX}"]


@pytest.mark.parametrize("counts, named", [((3, 2), "right"), ((2, 3), "left")])
def test_fewest_cuts_are_reported_in_either_order(tmp_path, capsys, counts, named):
    left, right = counts
    code, out, _ = run(capsys, *draw(tmp_path, {("left", "strap"): left, ("right", "strap"): right,
                                               ("left", "rail"): 3, ("right", "rail"): 3}))
    assert code == 0
    x = (sum(LINE_X[named]) / 2)
    assert f"joints vss: 5 via joints, the fewest cuts 2 cuts at vss via1 at ({x:.3f}, 10.500)" in out


@pytest.mark.parametrize("sizes, least", [((1, 2), 0), ((2, 1), 1), ((3, 3), 0)])
def test_fewest_takes_the_least_and_the_first_of_equals(sizes, least):
    joints = [Joint("vss", "via1", [db.Box(0, 0, 1, 1)] * size) for size in sizes]
    assert fewest(joints) is joints[least]
    assert fewest([]) is None


# inputs

def test_missing_gds_fails(tmp_path, capsys):
    _, document = draw(tmp_path)
    code, _, err = run(capsys, tmp_path / "absent.gds", document)
    assert code == 2
    assert "cannot check" in err


def test_garbled_gds_fails(tmp_path, capsys):
    gds, document = draw(tmp_path)
    gds.write_bytes(b"not a stream file\n" * 4)
    code, _, err = run(capsys, gds, document)
    assert code == 2
    assert "cannot check" in err


@pytest.mark.parametrize("layer, name", [(VIA1, "via1"), (VIA2, "via2"), (VIA3, "via3"), (METAL4, "metal4")])
def test_missing_layer_fails(tmp_path, capsys, layer, name):
    code, _, err = run(capsys, *draw(tmp_path, leave_out=(layer,)))
    assert code == 2
    assert f"cell ctle has no {name}" in err


def test_missing_cell_fails(tmp_path, capsys):
    code, _, err = run(capsys, *draw(tmp_path, name="other"))
    assert code == 2
    assert "no cell named ctle" in err


def test_missing_supply_label_fails(tmp_path):
    gds, document = draw(tmp_path)
    layout_db = db.Layout()
    layout_db.read(str(gds))
    layout_db.clear_layer(layout_db.layer(*LABEL3))
    layout_db.write(str(gds))
    assert "vdd: no metal labelled vdd in cell ctle" in check(gds, document)


@pytest.mark.parametrize("text", [
    "", "[]", '{"cell": "ctle"}', '{"dac": {"box_um": [-8, -6, 8, 0]}}',
    '{"dac": {"origin_um": [0, 0], "box_um": [8, -6, -8, 0]}}',
    '{"dac": {"origin_um": [0, 0], "box_um": [-8, -6, 8]}}',
    '{"dac": {"origin_um": [0, 0], "box_um": [100, 100, 120, 120]}}',
])
def test_garbled_layout_json_fails(tmp_path, capsys, text):
    gds, document = draw(tmp_path)
    document.write_text(text)
    code, _, err = run(capsys, gds, document)
    assert code == 2
    assert "cannot check" in err


def test_nothing_is_taken_from_the_generator():
    tree = ast.parse((ROOT / "busora" / "joints.py").read_text())
    modules = [alias.name for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names]
    for node in ast.walk(tree):
        if isinstance(node, ast.ImportFrom):
            modules += [node.module]
    assert modules and not any(module.startswith("busora.layout") or module == "busora.rating" for module in modules)


# drawn point

def test_drawn_point_passes_and_its_records_are_not_needed(tmp_path):
    if shutil.which("magic") is None:
        pytest.fail("magic is not on the PATH, the joints check needs a drawn layout")
    point = json.loads((ROOT / "tests" / "cases" / "sized_point.json").read_text())
    layout.build(point, CURRENTS, DAC, tmp_path)
    document = tmp_path / "layout.json"
    assert check(tmp_path / "ctle.gds", document) == []
    data = json.loads(document.read_text())
    data["rated"] = []
    document.write_text(json.dumps(data))
    result = subprocess.run([sys.executable, "-m", "busora.joints", str(tmp_path / "ctle.gds"), str(document)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def test_cut_with_metal_on_one_side_only_fails(tmp_path):
    gds, document = draw(tmp_path)
    layout_db = db.Layout()
    layout_db.read(str(gds))
    cuts(layout_db.cell("ctle"), layout_db, VIA1, 5.0, 10.5, 2)
    layout_db.write(str(gds))
    assert check(gds, document) == ["vss via1 at (5.000, 10.500): 2 cuts with no vss metal1 on one side"]
