import copy
import json
import re
import shutil

import pytest

from busora import ROOT, layout, netlist
from busora.layout import core, draw

POINTS = {name: json.loads((ROOT / "tests" / "cases" / f"{name}.json").read_text())
          for name in ("first_point", "sized_point")}
DAC = json.loads((ROOT / "tests" / "cases" / "dac_record.json").read_text())
# the branch currents of the sized point at ss_hot, the largest over the corners
CURRENTS = {"side_a": 0.985e-3, "bias_a": 20e-6}


def tcl_of(tmp_path, point):
    return draw.write_tcl([("ctle", core.draw(point, CURRENTS))], "ctle", tmp_path).read_text()


def placed(point):
    found = {}
    for line in core.draw(point, CURRENTS).lines:
        words = line.split()
        if words[:1] == ["device"]:
            found[words[1]] = (int(words[2]) * draw.GRID, int(words[3]) * draw.GRID)
    return found


def netlist_devices(point):
    text = netlist.render_core(point)
    found = {}
    for line in text.splitlines():
        if line.startswith("x"):
            words = line.split()
            params = dict(word.split("=") for word in words if "=" in word)
            found[words[0]] = (next(word for word in words if word.startswith("sky130_fd_pr__")), params)
    return found


def drawn_devices(tcl):
    found = {}
    for line in tcl.splitlines():
        words = line.split()
        if words[:1] == ["device"]:
            found[words[1]] = (words[6], dict(zip(words[7::2], words[8::2])))
    return found


def ports(point):
    line = next(line for line in netlist.render(point, DAC["point"]).splitlines() if line.startswith(".subckt ctle "))
    return line.split()[2:]


@pytest.mark.parametrize("name", POINTS)
def test_every_netlist_device_is_drawn_once(tmp_path, name):
    drawn = drawn_devices(tcl_of(tmp_path, POINTS[name]))
    assert sorted(drawn) == sorted(netlist_devices(POINTS[name]))


@pytest.mark.parametrize("name", POINTS)
def test_drawn_sizes_match_the_netlist(tmp_path, name):
    drawn = drawn_devices(tcl_of(tmp_path, POINTS[name]))
    for device, (model, params) in netlist_devices(POINTS[name]).items():
        generator, values = drawn[device]
        if model == "sky130_fd_pr__nfet_01v8":
            assert generator == model
            nf = int(values["nf"])
            assert nf == int(params["nf"])
            assert float(values["w"]) * nf == pytest.approx(float(params["w"]), rel=1e-3)
            assert float(values["l"]) == pytest.approx(float(params["l"]))
        elif model == "sky130_fd_pr__res_high_po":
            assert generator == "sky130_fd_pr__res_high_po_" + f"{float(params['w']):.2f}".replace(".", "p")
            assert float(values["l"]) == pytest.approx(float(params["l"]))
        else:
            assert generator == model == "sky130_fd_pr__cap_mim_m3_1"
            assert (float(values["w"]), float(values["l"])) == (float(params["w"]), float(params["l"]))


def test_every_port_is_labelled_on_metal(tmp_path):
    script = layout.place(POINTS["first_point"], CURRENTS, DAC).script
    tcl = draw.write_tcl([("ctle", script)], "ctle", tmp_path).read_text()
    labelled = {}
    for line in tcl.splitlines():
        words = line.split()
        if words[:1] == ["pin"]:
            labelled[words[1].strip("{}")] = words[2]
    assert sorted(labelled) == sorted(ports(POINTS["first_point"])) == sorted(layout.PORTS)
    assert all(re.fullmatch(r"metal[1-5]", layer) for layer in labelled.values())


def test_a_quarter_cdeg_is_drawn_at_its_own_size(tmp_path):
    point = copy.deepcopy(POINTS["first_point"])
    point["cdeg"].update(w=8, l=8)
    drawn = drawn_devices(tcl_of(tmp_path, point))
    for name in ("xcd1", "xcd2"):
        assert drawn[name][1] == {"w": "8", "l": "8"}


def test_the_pair_ring_closes_around_the_pair():
    script = core.draw(POINTS["first_point"], CURRENTS)
    x0, y0, x1, y1 = script.pair_box
    assert x0 == -x1 and y0 < y1
    taps = [tuple(int(value) * draw.GRID for value in line.split()[2:])
            for line in script.lines if line.startswith("rect psd ")]
    # the tail ring and its channel strip come first, the four sides of the pair ring last
    assert len(taps) == 9
    sides = taps[5:]
    assert min(box[0] for box in sides) < x0 and max(box[2] for box in sides) > x1
    assert min(box[1] for box in sides) < y0 and max(box[3] for box in sides) > y1


@pytest.mark.parametrize("name", POINTS)
def test_differential_devices_are_mirror_images(name):
    found = placed(POINTS[name])
    for left, right in (("xm1a", "xm1b"), ("xm2a", "xm2b"), ("xm3a", "xm4a"), ("xm4b", "xm3b"), ("xrl1a", "xrl1b"),
                        ("xrl2a", "xrl2b"), ("xrd1", "xrd2"), ("xcd1", "xcd2"), ("xmdummy0", "xmdummy1"),
                        ("xrld0", "xrld1"), ("xrdd0", "xrdd1"), ("xmtd0", "xmtd1"), ("xmtd2", "xmtd3")):
        assert found[left][0] == pytest.approx(-found[right][0]) and found[left][0] < 0
        assert found[left][1] == pytest.approx(found[right][1])
    assert found["xmd"][0] == found["xm5"][0] == 0


@pytest.mark.parametrize("name", POINTS)
def test_each_tail_pair_shares_the_centre_of_the_quad(name):
    found = placed(POINTS[name])
    for first, second in (("xm3a", "xm3b"), ("xm4a", "xm4b")):
        assert found[first][0] == pytest.approx(-found[second][0])
        assert found[first][1] == pytest.approx(-found[second][1])


@pytest.mark.parametrize("name", POINTS)
def test_every_matched_array_ends_in_dummies(name):
    found = placed(POINTS[name])
    for dummies, members in ((("xmdummy0", "xmdummy1"), ("xm1a", "xm2a", "xm2b", "xm1b")),
                             (("xrld0", "xrld1"), ("xrl1a", "xrl2a", "xrl2b", "xrl1b")),
                             (("xrdd0", "xrdd1"), ("xrd1", "xrd2")),
                             (("xmtd0", "xmtd1"), ("xm3a", "xm4a")),
                             (("xmtd2", "xmtd3"), ("xm4b", "xm3b"))):
        xs = [found[member][0] for member in members]
        assert found[dummies[0]][0] < min(xs) and found[dummies[1]][0] > max(xs)


def test_the_pair_units_sit_under_their_loads():
    found = placed(POINTS["sized_point"])
    for unit, load in (("xm1a", "xrl1a"), ("xm2a", "xrl2a"), ("xm2b", "xrl2b"), ("xm1b", "xrl1b")):
        assert found[unit][0] == pytest.approx(found[load][0])
        assert found[unit][1] < found[load][1]


def test_the_sized_core_fits_in_3000_um2():
    x0, y0, x1, y1 = core.draw(POINTS["sized_point"], CURRENTS).box
    assert (x1 - x0) * (y1 - y0) <= 3000


# the DAC below the core

def inside(outer, inner):
    return outer[0] <= inner[0] and outer[1] <= inner[1] and inner[2] <= outer[2] and inner[3] <= outer[3]


@pytest.mark.parametrize("name", POINTS)
def test_the_dac_is_copied_flat_below_the_core(name):
    placed = layout.place(POINTS[name], CURRENTS, DAC)
    lines = placed.script.lines
    drawn = [line.split()[1] for line in lines if line.startswith("device ")]
    text = netlist.render(POINTS[name], DAC["point"])
    cell = text.split(".subckt dac_string ", 1)[1].split(".ends dac_string", 1)[0]
    dac_devices = ["dac_" + line.split()[0] for line in cell.splitlines() if line.startswith("x")]
    assert sorted(drawn) == sorted(list(netlist_devices(POINTS[name])) + dac_devices)

    x, y = placed.origin
    dac_box = [placed.cell.box[0] + x, placed.cell.box[1] + y, placed.cell.box[2] + x, placed.cell.box[3] + y]
    core_box = core.draw(POINTS[name], CURRENTS).box
    assert dac_box[3] < core_box[1]
    assert inside(placed.script.box, dac_box) and inside(placed.script.box, core_box)
    x0, y0, x1, y1 = placed.script.box
    # the area function takes the DAC's height once, at its least width, where the drawing takes it at its own
    assert layout.area_um2(POINTS[name], CURRENTS, DAC) == pytest.approx((x1 - x0) * (y1 - y0), rel=1e-3)

    # the DAC's own pins are dropped, so only the ctle's ports are pinned
    pinned = {line.split()[1] for line in lines if line.startswith("pin ")}
    assert pinned == {"{" + port + "}" for port in layout.PORTS}
    assert any(line.startswith("netname {vctl} ") for line in lines)
    rated = [record for record in placed.script.rated if record["path"] == "dac"]
    assert rated and all(record["current_a"] == DAC["current_max_a"] for record in rated)


def test_a_tail_too_tall_for_its_taps_is_refused():
    point = copy.deepcopy(POINTS["first_point"])
    point["tail"].update(w=360, nf=12)
    with pytest.raises(ValueError, match="too far from a tap"):
        core.draw(point, CURRENTS)


@pytest.mark.parametrize("side, fits", [(38.3, True), (38.4, False)])
def test_capacitor_halves_keep_clear_of_the_upper_risers(side, fits):
    # 20 um tail fingers put the drain tracks 10.6 um off the channel, with three rows of via2 on each
    point = copy.deepcopy(POINTS["sized_point"])
    point["cdeg"].update(w=side, l=side)
    if fits:
        core.Plan(point, CURRENTS)
    else:
        with pytest.raises(ValueError, match="reach the upper tail row's risers"):
            core.Plan(point, CURRENTS)


@pytest.mark.parametrize("tail_w, width, fingers", [(200, 20.0, 1), (200, 20.01, 2), (200, 40.0, 2), (200, 40.01, 3),
                                                    (109.1, 10.91, 1), (109.1, 10.92, 2)])
def test_a_bias_diode_past_a_tail_finger_takes_another_finger(tmp_path, tail_w, width, fingers):
    # 109.1 / 10 is 10.909999999999998 in floating point, so 10.91 must still take one finger
    point = copy.deepcopy(POINTS["sized_point"])
    point["tail"]["w"] = tail_w
    point["bias"]["w"] = width
    _, drawn = drawn_devices(tcl_of(tmp_path, point))["xm5"]
    _, rendered = netlist_devices(point)["xm5"]
    assert core.bias_fingers(point) == int(drawn["nf"]) == int(rendered["nf"]) == fingers
    assert float(drawn["w"]) * fingers == pytest.approx(width, rel=1e-4)
    assert float(drawn["w"]) <= tail_w / point["tail"]["nf"] + 1e-9
    assert float(rendered["w"]) == pytest.approx(width)


@pytest.mark.parametrize("width, length, fits", [(20.01, 0.26, True), (20.01, 0.25, False), (20.0, 0.25, True)])
def test_a_short_bias_diode_of_several_fingers_is_refused(width, length, fits):
    point = copy.deepcopy(POINTS["sized_point"])
    point["bias"].update(w=width, l=length)
    if fits:
        core.Plan(point, CURRENTS)
    else:
        with pytest.raises(ValueError, match="needs a length of 0.26 um or more"):
            core.Plan(point, CURRENTS)


@pytest.mark.parametrize("fingers", [0, 1.5, "2", None])
def test_a_garbled_bias_finger_count_is_refused(fingers):
    point = copy.deepcopy(POINTS["sized_point"])
    point["bias"]["nf"] = fingers
    with pytest.raises(ValueError, match="finger count"):
        core.Plan(point, CURRENTS)


@pytest.mark.parametrize("unit_a, fits", [(0.4995e-3, True), (0.5025e-3, False)])
def test_a_load_current_past_what_its_heads_carry_is_refused(unit_a, fits):
    # the 0.95 um metal2 piece of a head rates 0.7509 mA at 125 C, so two thirds of it is 0.5006 mA
    currents = {"side_a": 2 * unit_a, "bias_a": 20e-6}
    if fits:
        core.Plan(POINTS["sized_point"], currents)
    else:
        with pytest.raises(ValueError, match="more than its heads are drawn to carry"):
            core.Plan(POINTS["sized_point"], currents)


def test_build_fails_without_magic(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError, match="magic"):
        layout.build(POINTS["first_point"], CURRENTS, DAC, tmp_path)


def test_build_fails_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    if shutil.which("magic") is None:
        pytest.fail("magic is not installed")
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        layout.build(POINTS["first_point"], CURRENTS, DAC, tmp_path)


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    # a missing magic must fail these tests, never skip them
    assert shutil.which("magic") is not None, "magic is not installed"
    built = {}

    # each point is built on first use, so a point that cannot be drawn fails only its own tests
    def build(name):
        if name not in built:
            built[name] = layout.build(POINTS[name], CURRENTS, DAC, tmp_path_factory.mktemp(name))
        return built[name]

    return build


def gds_box(path):
    import klayout.db as db

    drawing = db.Layout()
    drawing.read(str(path))
    top = drawing.cell("ctle")
    assert top is not None
    return drawing, top, top.dbbox()


def test_magic_writes_the_gds(drawn):
    gds = drawn("first_point")
    assert gds.name == "ctle.gds" and gds.stat().st_size > 0
    drawing, top, _ = gds_box(gds)
    texts = set()
    for index in drawing.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.add(shape.text.string)
    assert set(layout.PORTS) <= texts
    record = json.loads((gds.parent / "layout.json").read_text())
    assert len(record["pair_box_um"]) == 4 and record["rated"]


@pytest.mark.parametrize("name", POINTS)
def test_the_area_function_matches_the_drawn_cell(drawn, name):
    _, _, box = gds_box(drawn(name))
    drawn_area = box.width() * box.height()
    assert layout.area_um2(POINTS[name], CURRENTS, DAC) == pytest.approx(drawn_area, rel=0.02)


def test_the_two_points_differ_in_area(drawn):
    areas = [gds_box(drawn(name))[2].area() for name in POINTS]
    assert abs(areas[0] - areas[1]) > 0.05 * min(areas)


def test_the_derating_matches_a_hand_calculation():
    # exp(0.9 / (2 * 8.617e-5) * (1 / 398.15 - 1 / 363.15)) worked by hand is 0.2825
    assert draw.DERATING == pytest.approx(0.2825, abs=5e-4)
    # 0.25 mA through via1 at 0.29 mA * 0.2825 a cut, with a margin of 1.5, needs 4.58 so 5 cuts
    assert draw.cuts_for("via1", 0.25e-3) == 5
    # four cuts rate 4 * 0.0819 mA / 1.5 = 0.2185 mA
    assert draw.cuts_for("via1", 0.2186e-3) == 5 and draw.cuts_for("via1", 0.2184e-3) == 4


def test_branch_currents_take_the_largest_side_over_the_corners():
    predictions = {"tt": {"current_a": 1.96e-3}, "ss_hot": {"current_a": 2.02e-3}, "ff_cold": {"current_a": 1.98e-3}}
    assert layout.branch_currents({"predictions": predictions})["side_a"] == pytest.approx(1.0e-3)
    predictions["tt"]["current_a"] = 2.06e-3
    assert layout.branch_currents({"predictions": predictions})["side_a"] == pytest.approx(1.02e-3)
    with pytest.raises(ValueError, match="no currents"):
        layout.branch_currents({"predictions": {}})
    with pytest.raises(ValueError, match="no currents"):
        layout.branch_currents({"predictions": {}, "verification": {}})
