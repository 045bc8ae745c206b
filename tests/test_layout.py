import copy
import json
import re
import shutil

import pytest

from busora import ROOT, layout, netlist

POINTS = {name: json.loads((ROOT / "tests" / "cases" / f"{name}.json").read_text())
          for name in ("first_point", "sized_point")}


def tcl_of(tmp_path, point):
    path = tmp_path / "ctle.tcl"
    layout.write_tcl(point, path, tmp_path / "ctle.gds")
    return path.read_text()


def netlist_devices(point):
    text = netlist.render(point)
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
            found[words[1]] = (words[5], dict(zip(words[6::2], words[7::2])))
    return found


def ports(point):
    line = next(line for line in netlist.render(point).splitlines() if line.startswith(".subckt"))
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
    tcl = tcl_of(tmp_path, POINTS["first_point"])
    labelled = {}
    for line in tcl.splitlines():
        words = line.split()
        if words[:1] == ["pin"]:
            labelled[words[1]] = words[2]
    assert sorted(labelled) == sorted(ports(POINTS["first_point"])) == sorted(layout.PORTS)
    assert all(re.fullmatch(r"metal[1-5]", layer) for layer in labelled.values())


def test_a_quarter_cdeg_is_drawn_at_its_own_size(tmp_path):
    point = copy.deepcopy(POINTS["first_point"])
    point["cdeg"].update(w=8, l=8)
    drawn = drawn_devices(tcl_of(tmp_path, point))
    for name in ("xcd1", "xcd2"):
        assert drawn[name][1] == {"w": "8", "l": "8"}


def test_the_pair_ring_closes_around_the_pair():
    script = layout.draw(POINTS["first_point"])
    x0, y0, x1, y1 = script.pair_box
    assert x0 == -x1 and y0 < y1
    rings = [line for line in script.lines if line.startswith("rect psd ")]
    # eight sides: the tail ring and the pair ring
    assert len(rings) == 8
    boxes = [tuple(int(value) * layout.GRID for value in line.split()[2:]) for line in rings[4:]]
    left = min(box[0] for box in boxes)
    right = max(box[2] for box in boxes)
    bottom = min(box[1] for box in boxes)
    top = max(box[3] for box in boxes)
    assert left < x0 and right > x1 and bottom < y0 and top > y1


def test_differential_nets_are_mirrored():
    script = layout.draw(POINTS["first_point"])
    placed = {}
    for line in script.lines:
        words = line.split()
        if words[:1] == ["device"]:
            placed[words[1]] = (int(words[2]), int(words[3]))
    for left, right in (("xm1a", "xm1b"), ("xm2a", "xm2b"), ("xm3a", "xm3b"), ("xm4a", "xm4b"),
                        ("xrl1a", "xrl1b"), ("xrl2a", "xrl2b"), ("xrd1", "xrd2"), ("xcd1", "xcd2"),
                        ("xmdummy0", "xmdummy1")):
        assert placed[left][0] == -placed[right][0] < 0
        assert placed[left][1] == placed[right][1]
    assert placed["xmd"][0] == placed["xm5"][0] == 0


def test_a_tail_too_tall_for_its_taps_is_refused():
    point = copy.deepcopy(POINTS["first_point"])
    point["tail"].update(w=360, nf=12)
    with pytest.raises(ValueError, match="too far from a tap"):
        layout.draw(point)


def test_build_fails_without_magic(tmp_path, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(RuntimeError, match="magic"):
        layout.build(POINTS["first_point"], tmp_path)


def test_build_fails_without_the_kit(tmp_path, monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    if shutil.which("magic") is None:
        pytest.fail("magic is not installed")
    with pytest.raises(RuntimeError, match="PDK_ROOT"):
        layout.build(POINTS["first_point"], tmp_path)


def test_magic_writes_the_gds(tmp_path):
    # a missing magic must fail this test, never skip it
    assert shutil.which("magic") is not None, "magic is not installed"
    gds = layout.build(POINTS["first_point"], tmp_path)
    assert gds == tmp_path / "ctle.gds" and gds.stat().st_size > 0
    import klayout.db as db

    drawing = db.Layout()
    drawing.read(str(gds))
    top = drawing.cell("ctle")
    assert top is not None
    texts = set()
    for index in drawing.layer_indexes():
        for shape in top.shapes(index).each():
            if shape.is_text():
                texts.add(shape.text.string)
    assert set(layout.PORTS) <= texts
    box = json.loads((tmp_path / "layout.json").read_text())["pair_box_um"]
    assert len(box) == 4
