import copy
import json
import shutil

import pytest

from busora import ROOT, dac_string, gds
from busora.layout import dac, draw

POINT = json.loads((ROOT / "tests" / "cases" / "dac_string_point.json").read_text())
WIDTH = 47.0
CURRENT = 24e-6


@pytest.fixture(scope="module")
def point():
    return copy.deepcopy(POINT)


@pytest.fixture(scope="module")
def cell(point):
    return dac.draw(point, CURRENT, WIDTH)


@pytest.fixture(scope="module")
def drawn(point, tmp_path_factory):
    # a missing magic must fail the tests that read this GDS, never skip them
    assert shutil.which("magic") is not None, "magic is not installed"
    out = tmp_path_factory.mktemp("dac_string")
    study = out / "dac.json"
    study.write_text(json.dumps({"versions": {"string": {"point": point, "figures": {"current_max_a": CURRENT}}}}))
    assert dac.main([str(study), "--out", str(out), "--width", str(WIDTH)]) == 0
    return out


def netlist_devices(point):
    found = {}
    for line in dac_string.netlist(point).splitlines():
        if line.startswith("x"):
            words = line.split()
            params = dict(word.split("=") for word in words if "=" in word)
            model = next(word for word in words if word.startswith("sky130_fd_pr__"))
            found[words[0]] = (model, params, words[1:-len(params) - 1])
    return found


def drawn_devices(script):
    found = {}
    for line in script.lines:
        words = line.split()
        if words[:1] == ["device"]:
            assert words[1] not in found, f"{words[1]} is drawn twice"
            found[words[1]] = (int(words[2]) * draw.GRID, words[6], dict(zip(words[7::2], words[8::2])))
    return found


def test_every_netlist_device_is_drawn_once_at_its_size(point, cell):
    drawn = drawn_devices(cell.script)
    devices = netlist_devices(point)
    assert sorted(drawn) == sorted(devices)
    for name, (model, params, _) in devices.items():
        _, generator, values = drawn[name]
        if model == "sky130_fd_pr__res_high_po":
            assert generator == "sky130_fd_pr__res_high_po_" + f"{float(params['w']):.2f}".replace(".", "p")
        else:
            assert generator == model
            assert int(values["nf"]) == int(params["nf"])
            assert float(values["w"]) * int(values["nf"]) == pytest.approx(float(params["w"]))
        assert float(values["l"]) == pytest.approx(float(params["l"]))


def test_the_string_row_ends_in_dummies_tied_to_vss(point, cell):
    drawn = drawn_devices(cell.script)
    devices = netlist_devices(point)
    string = [name for name in drawn if name.startswith("xrs")]
    xs = sorted(string, key=lambda name: drawn[name][0])
    assert xs[0] == "xrsd0" and xs[-1] == "xrsd1"
    assert len(string) == len(dac_string.pieces(point["segments_l"], point["segments_w"])) + 2
    for name in ("xrsd0", "xrsd1"):
        assert devices[name][2] == ["vss", "vss", "vss"]
    # pieces in string order, vdd end on the left
    pieces = ["xr" + piece["name"] for piece in dac_string.pieces(point["segments_l"], point["segments_w"])]
    assert xs[1:-1] == pieces


def test_every_port_is_pinned(cell):
    pins = {line.split()[1].strip("{}") for line in cell.script.lines if line.startswith("pin ")}
    assert pins == set(dac.PORTS)
    assert set(cell.terminals) == set(dac.PORTS)


def test_the_box_hangs_from_y_zero_within_the_width(cell, drawn):
    x0, y0, x1, y1 = cell.box
    assert y1 == 0 and x0 == -x1
    assert x1 - x0 <= WIDTH + 1e-9

    # the box of the GDS that Magic wrote, not the generator's own
    layout, top = gds.read_cell(gds.klayout_db(), drawn / "dac_string.gds", "dac_string")
    box = top.bbox()
    left, bottom, right, upper = (value * layout.dbu for value in (box.left, box.bottom, box.right, box.top))
    assert upper == pytest.approx(0, abs=0.01) and left == pytest.approx(-right, abs=0.01)
    assert right - left <= WIDTH + 0.01
    assert dac.area_um2(POINT, CURRENT, WIDTH) == pytest.approx((right - left) * (upper - bottom), rel=1e-3)


def test_terminals_sit_where_the_ctle_expects_them(cell):
    x0, y0, x1, y1 = cell.box
    layer, x, y = cell.terminals["vout"]
    assert layer == "metal4" and x0 < x < x1 and -1.5 <= y <= 0
    assert cell.terminals["vss"][0] == "metal2" and cell.terminals["vdd"][0] == "metal3"
    for bit in range(4):
        layer, x, y = cell.terminals[f"code{bit}"]
        assert layer == "metal2" and x0 < x < x1 and y - y0 < 0.5
    # nothing else on metal4 between the pad and the top edge
    for line in cell.script.lines:
        words = line.split()
        if words[:2] == ["rect", "metal4"]:
            left, bottom, right, top = (int(value) * draw.GRID for value in words[2:])
            assert left <= 0 <= right


def test_rails_run_the_whole_width_rated_for_the_current(cell):
    x0, _, x1, _ = cell.box
    rails = [record for record in cell.script.rated if record["box"][0] == x0 and record["box"][2] == x1]
    assert sorted(record["layer"] for record in rails) == ["metal2", "metal3"]
    for record in rails:
        assert record["box"][3] - record["box"][1] >= draw.width_for(record["layer"], CURRENT) - 1e-9


def test_the_string_path_is_rated_for_its_current(cell):
    rated = cell.script.rated
    assert rated and all(record["path"] == "dac" and record["current_a"] == CURRENT for record in rated)
    layers = {record["layer"] for record in rated}
    assert {"metal1", "metal2", "metal3", "via1", "via2"} <= layers
    for record in rated:
        if "cuts" in record:
            assert record["cuts"] >= draw.cuts_for(record["layer"], CURRENT)


def test_a_point_with_the_wrong_segment_count_is_refused(point):
    short = copy.deepcopy(point)
    short["segments_l"] = short["segments_l"][:-1]
    with pytest.raises(ValueError, match="segments"):
        dac.draw(short, CURRENT, WIDTH)


def test_a_garbled_point_is_refused(point):
    garbled = copy.deepcopy(point)
    del garbled["logic"]["tw"]
    with pytest.raises(ValueError, match="logic"):
        dac.draw(garbled, CURRENT, WIDTH)


def test_a_width_too_narrow_is_refused(point):
    with pytest.raises(ValueError, match="width"):
        dac.draw(point, CURRENT, 40.0)


def test_magic_writes_the_gds_with_every_port(drawn):
    drawing, top = gds.read_cell(gds.klayout_db(), drawn / "dac_string.gds", "dac_string")
    texts = set()
    for index in drawing.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.add(shape.text.string)
    assert set(dac.PORTS) <= texts
    record = json.loads((drawn / "dac_string.json").read_text())
    assert record["rated"] and set(record["terminals"]) == set(dac.PORTS)
    assert (drawn / "dac_string.spice").read_text().count("xrsd") == 2
    assert (drawn / "dac_string.lef").read_text().startswith("# generated by busora layout")
    assert "MACRO dac_string" in (drawn / "dac_string.lef").read_text()


# a bottom diode of several fingers

def bottom_point(point, width, fingers, length=1.5):
    wide = copy.deepcopy(point)
    wide["bottom"] = {"w": width, "l": length, "nf": fingers}
    return wide


def placed_vias(cell, layer):
    return [record["box"] for record in cell.script.rated if record["layer"] == layer]


def covers(box, x, y):
    return box[0] <= x <= box[2] and box[1] <= y <= box[3]


@pytest.mark.parametrize("width, fingers", [(9.85, 2), (18.0, 3), (27.0, 4)])
def test_every_finger_of_the_bottom_diode_is_drawn_and_joined(point, width, fingers):
    wide = bottom_point(point, width, fingers)
    cell = dac.draw(wide, CURRENT, dac.least_width_um(wide, CURRENT))
    _, generator, values = drawn_devices(cell.script)["xmbottom"]
    model, params, nodes = netlist_devices(wide)["xmbottom"]
    assert generator == model and nodes == ["bottom", "bottom", "vss", "vss"]
    assert int(values["nf"]) == int(params["nf"]) == fingers
    assert float(values["w"]) * fingers == pytest.approx(float(params["w"]), rel=1e-4)

    # a rated via1 on every source at the vss rail and on every drain from the string
    plan = dac.Plan(wide, CURRENT, 1e6)
    diode = plan.diode
    vias = placed_vias(cell, "via1")
    for contact in diode.sources():
        assert any(covers(box, plan.diode_x + contact, plan.upper_tap) for box in vias)
    for contact in diode.drains():
        x = plan.diode_x + contact
        assert any(covers(box, x, box[1]) and plan.row_bottom < box[1] < plan.row_top for box in vias)

    # each drain reaches the metal1 bar over the gate contacts
    top = plan.row_bottom + 0.13 + diode.w
    bars = [tuple(int(value) * draw.GRID for value in line.split()[2:]) for line in cell.script.lines
            if line.startswith("rect metal1 ")]
    bar = [box for box in bars if box[1] == pytest.approx(top + 0.16, abs=0.006)]
    assert len(bar) == 1
    low = plan.diode_x + diode.fingers[0] - diode.poly_half
    high = plan.diode_x + diode.fingers[-1] + diode.poly_half
    assert bar[0][0] <= low + 0.006 and bar[0][2] >= high - 0.006
    for contact in diode.drains():
        assert any(box[0] <= plan.diode_x + contact <= box[2] and box[1] < top and box[3] >= top + 0.39 - 0.006
                   for box in bars)


def test_more_fingers_widen_the_dac_and_leave_its_height(point):
    boxes = [dac.draw(wide, CURRENT, dac.least_width_um(wide, CURRENT)).box
             for wide in (bottom_point(point, 8.0, 1), bottom_point(point, 8.0, 2), bottom_point(point, 12.0, 3))]
    assert boxes[0][1] == boxes[1][1] == boxes[2][1]
    widths = [box[2] - box[0] for box in boxes]
    assert widths[0] < widths[1] < widths[2]


@pytest.mark.parametrize("length, fits", [(0.26, True), (0.25, False)])
def test_a_short_bottom_diode_of_several_fingers_is_refused(point, length, fits):
    wide = bottom_point(point, 9.85, 2, length)
    if fits:
        dac.Plan(wide, CURRENT, 1e6)
    else:
        with pytest.raises(ValueError, match="needs a length of 0.26 um or more"):
            dac.Plan(wide, CURRENT, 1e6)
    # one finger takes any length
    dac.Plan(bottom_point(point, 4.0, 1, 0.15), CURRENT, 1e6)


@pytest.mark.parametrize("width, fits", [(11.46, True), (11.47, False)])
def test_a_bottom_finger_taller_than_the_string_row_is_refused(point, width, fits):
    # the tallest pieces are the thirds of the 22.48 um end segment, 7.49 um, so their row stands 7.49 + 4.56 um;
    # a one-sided finger's cell stands 0.59 um over its width
    tall = bottom_point(point, width, 1)
    if fits:
        dac.Plan(tall, CURRENT, 1e6)
    else:
        with pytest.raises(ValueError, match="taller than the string row"):
            dac.Plan(tall, CURRENT, 1e6)


@pytest.mark.parametrize("fingers", [0, 2.0, "2", None])
def test_a_garbled_bottom_finger_count_is_refused(point, fingers):
    with pytest.raises(ValueError, match="finger count"):
        dac.Plan(bottom_point(point, 9.85, fingers), CURRENT, 1e6)
