import copy
import json
import shutil
import subprocess

import pytest

from busora import ROOT, dac_string, gds, layout, netlist
from busora.layout import core, dac

# The minimised point's tails have 9.21 um fingers. A 10.95 um bias diode is wider than one of them, and at 18 uA the
# string's bottom diode follows it at 9.85 um, past the 8 um finger that dac_string.sizes allows.
BIAS_W = 10.95
STRING_CURRENT = 18e-6
CURRENTS = {"side_a": 0.985e-3, "bias_a": 20e-6}
RECORD = json.loads((ROOT / "tests" / "cases" / "dac_record.json").read_text())
LIMITS = ROOT / "signoff" / "ctle.limits.toml"
CELLS = ("ctle", "dac_string")


def wide_point():
    point = json.loads((ROOT / "tests" / "cases" / "minimised_point.json").read_text())
    point["bias"]["w"] = BIAS_W
    return point


def wide_dac(point):
    sized = dac_string.sizes(RECORD["point"]["segments_l"], point["bias"], STRING_CURRENT)
    return {"point": sized, "current_max_a": RECORD["current_max_a"]}


def test_the_wide_point_needs_several_fingers_in_both_diodes():
    point = wide_point()
    assert BIAS_W > 8 and BIAS_W > point["tail"]["w"] / point["tail"]["nf"]
    assert core.bias_fingers(point) == 2
    assert wide_dac(point)["point"]["bottom"]["nf"] == 2


def gds_box(path, cell):
    _, top = gds.read_cell(gds.klayout_db(), path, cell)
    box = top.dbbox()
    return box.left, box.bottom, box.right, box.top


def write_config(folder, netlists):
    # signoff judges from the folder it runs in, so this copy of the configuration judges the test's own files
    text = f'include = "{LIMITS}"\nname = "wide"\n'
    for cell in CELLS:
        text += f'\n[[cell]]\nname = "{cell}"\nlayout = "{folder / (cell + ".gds")}"\nschematic = "{netlists[cell]}"\n'
    config = folder / "signoff" / "wide.toml"
    config.parent.mkdir(exist_ok=True)
    config.write_text(text)
    return config


def judge(folder, netlists, checks):
    config = write_config(folder, netlists)
    result = subprocess.run(["signoff", "run", str(config.relative_to(folder)), "--only", checks, "-v"], cwd=folder,
                            stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=900)
    report = folder / "build" / "signoff" / "wide" / "report.json"
    assert report.is_file(), result.stdout[-2000:] + result.stderr[-2000:]
    return json.loads(report.read_text()), result.stdout


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    # a missing tool must fail these tests, never skip them
    for tool in ("magic", "signoff"):
        assert shutil.which(tool) is not None, f"{tool} is not installed"
    folder = tmp_path_factory.mktemp("wide")
    point = wide_point()
    dac_record = wide_dac(point)
    layout.build(point, CURRENTS, dac_record, folder)
    (folder / "ctle.spice").write_text(netlist.render(point, dac_record["point"]))
    (folder / "dac_string.spice").write_text(dac_string.netlist(dac_record["point"]))
    return folder, point, dac_record


def test_the_area_functions_match_the_boxes_magic_wrote(drawn):
    folder, point, dac_record = drawn
    x0, y0, x1, y1 = gds_box(folder / "ctle.gds", "ctle")
    assert layout.area_um2(point, CURRENTS, dac_record) == pytest.approx((x1 - x0) * (y1 - y0), rel=1e-3)

    x0, y0, x1, y1 = gds_box(folder / "dac_string.gds", "dac_string")
    width = json.loads((folder / "layout.json").read_text())["dac"]["box_um"]
    assert x1 - x0 == pytest.approx(width[2] - width[0], abs=0.01)
    assert dac.area_um2(dac_record["point"], dac_record["current_max_a"], x1 - x0) == pytest.approx(
        (x1 - x0) * (y1 - y0), rel=1e-3)


def test_the_wide_point_passes_drc_and_lvs(drawn):
    folder, _, _ = drawn
    netlists = {cell: folder / f"{cell}.spice" for cell in CELLS}
    report, log = judge(folder, netlists, "drc,lvs")
    for check in ("drc", "lvs"):
        items = {item["name"]: item["status"] for item in report["checks"][check]["items"]}
        assert items == {cell: "pass" for cell in CELLS}, log
        assert report["checks"][check]["status"] == "pass", log


def test_lvs_fails_when_either_diode_differs_from_the_drawing(drawn, tmp_path):
    # each diode 5 % narrower in the schematic than drawn
    folder, point, dac_record = drawn
    narrow_core, narrow_dac = copy.deepcopy(point), copy.deepcopy(dac_record["point"])
    narrow_core["bias"]["w"] = round(BIAS_W * 0.95, 2)
    narrow_dac["bottom"]["w"] = round(narrow_dac["bottom"]["w"] * 0.95, 2)
    netlists = {"ctle": tmp_path / "ctle.spice", "dac_string": tmp_path / "dac_string.spice"}
    netlists["ctle"].write_text(netlist.render(narrow_core, dac_record["point"]))
    netlists["dac_string"].write_text(dac_string.netlist(narrow_dac))
    report, log = judge(folder, netlists, "lvs")
    items = {item["name"]: item for item in report["checks"]["lvs"]["items"]}
    assert items["ctle"]["status"] == "fail" and "xm5" in items["ctle"]["text"], log
    assert items["dac_string"]["status"] == "fail" and "xmbottom" in items["dac_string"]["text"], log
    assert report["checks"]["lvs"]["status"] == "fail"


def test_a_narrow_tail_unit_reaches_its_node_and_passes_lvs(tmp_path):
    # the point of 9384eaf's sizing: 8 um tail units, whose upper drain tracks ended short of the sp and sn risers
    point = json.loads((ROOT / "tests" / "cases" / "narrow_tail_point.json").read_text())
    dac_record = {"point": RECORD["point"], "current_max_a": RECORD["current_max_a"]}
    layout.build(point, CURRENTS, dac_record, tmp_path)
    (tmp_path / "ctle.spice").write_text(netlist.render(point, dac_record["point"]))
    (tmp_path / "dac_string.spice").write_text(dac_string.netlist(dac_record["point"]))
    report, output = judge(tmp_path, {cell: tmp_path / f"{cell}.spice" for cell in CELLS}, "lvs")
    assert report["checks"]["lvs"]["status"] == "pass", output[-2000:]
