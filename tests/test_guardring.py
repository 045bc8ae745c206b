import json
import random
import subprocess
import sys

import klayout.db as db
import pytest

from busora import ROOT
from busora.guardring import check, main

TAP = (65, 44)
LICON = (66, 44)
LI = (67, 20)

# ring drawn in a subcell that is placed off the origin, so the check must flatten through the hierarchy
OFFSET_UM = (12.0, 7.0)
HOLE_UM = (-8.0, -6.0, 8.0, 6.0)
PAIR_UM = (-5.0, -3.0, 5.0, 3.0)
WIDTH_UM = 0.5
CONTACT_UM = 0.17
DENSE_GAP_UM = 0.17


def side_boxes(hole, width):
    x0, y0, x1, y1 = hole
    return {
        "west": (x0 - width, y0 - width, x0, y1 + width),
        "east": (x1, y0 - width, x1 + width, y1 + width),
        "south": (x0 - width, y0 - width, x1 + width, y0),
        "north": (x0 - width, y1, x1 + width, y1 + width),
    }


def contact_row(side, hole, width, gap):
    x0, y0, x1, y1 = hole
    pitch = CONTACT_UM + gap
    if side in ("west", "east"):
        middle = x0 - width / 2 if side == "west" else x1 + width / 2
        start, end = y0, y1
    else:
        middle = y0 - width / 2 if side == "south" else y1 + width / 2
        start, end = x0, x1
    boxes, low = [], start
    while low + CONTACT_UM <= end + 1e-9:
        if side in ("west", "east"):
            boxes.append((middle - CONTACT_UM / 2, low, middle + CONTACT_UM / 2, low + CONTACT_UM))
        else:
            boxes.append((low, middle - CONTACT_UM / 2, low + CONTACT_UM, middle + CONTACT_UM / 2))
        low += pitch
    return boxes


def corner_contacts(hole, width):
    x0, y0, x1, y1 = hole
    half = CONTACT_UM / 2
    return [(x - half, y - half, x + half, y + half)
            for x in (x0 - width / 2, x1 + width / 2) for y in (y0 - width / 2, y1 + width / 2)]


def write_case(tmp_path, hole=HOLE_UM, tap_cut=None, li_missing=(), gaps=None, pair=PAIR_UM, name="ctle"):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(name)
    ring = layout.create_cell("guard_ring")
    top.insert(db.DCellInstArray(ring.cell_index(), db.DTrans(*OFFSET_UM)))
    layers = {key: layout.layer(*key) for key in (TAP, LICON, LI)}
    gaps = gaps or {}

    # tap and li
    for side, box in side_boxes(hole, WIDTH_UM).items():
        tap = db.Region(db.DBox(*box).to_itype(layout.dbu))
        if side == tap_cut:
            middle = (box[1] + box[3]) / 2 if side in ("west", "east") else (box[0] + box[2]) / 2
            cut = (box[0], middle - 0.5, box[2], middle + 0.5) if side in ("west", "east") else (middle - 0.5, box[1], middle + 0.5, box[3])
            tap -= db.Region(db.DBox(*cut).to_itype(layout.dbu))
        ring.shapes(layers[TAP]).insert(tap)
        if side not in li_missing:
            ring.shapes(layers[LI]).insert(db.DBox(*box))

    # licon
    contacts = corner_contacts(hole, WIDTH_UM)
    for side in ("west", "east", "south", "north"):
        gap = gaps.get(side, DENSE_GAP_UM)
        if gap is not None:
            contacts += contact_row(side, hole, WIDTH_UM, gap)
    for box in contacts:
        ring.shapes(layers[LICON]).insert(db.DBox(*box))

    gds = tmp_path / "ctle.gds"
    layout.write(str(gds))
    shifted = [pair[0] + OFFSET_UM[0], pair[1] + OFFSET_UM[1], pair[2] + OFFSET_UM[0], pair[3] + OFFSET_UM[1]]
    document = tmp_path / "layout.json"
    document.write_text(json.dumps({"pair_box_um": shifted}))
    return gds, document


def run(capsys, gds, document):
    code = main([str(gds), str(document)])
    captured = capsys.readouterr()
    return code, captured.out + captured.err


# ring geometry

def test_good_ring_passes(tmp_path, capsys):
    gds, document = write_case(tmp_path)
    assert check(gds, document) == []
    code, output = run(capsys, gds, document)
    assert code == 0
    assert output.strip() == "guard ring: closed around the input pair"


def test_gap_in_tap_fails(tmp_path, capsys):
    gds, document = write_case(tmp_path, tap_cut="east")
    problems = check(gds, document)
    assert "tap ring is open" in problems
    assert "no closed ring of tap and li around the input pair" in problems
    code, output = run(capsys, gds, document)
    assert code == 1
    assert "guard ring: tap ring is open" in output


def test_li_missing_on_one_side_fails(tmp_path, capsys):
    gds, document = write_case(tmp_path, li_missing=("north",))
    problems = check(gds, document)
    assert "tap ring is open" not in problems
    assert "li ring is open" in problems
    assert "no closed ring of tap and li around the input pair" in problems
    assert run(capsys, gds, document)[0] == 1


def test_no_li_at_all_fails(tmp_path):
    gds, document = write_case(tmp_path, li_missing=("west", "east", "south", "north"))
    problems = check(gds, document)
    assert "no li (67/20) in cell ctle" in problems
    assert "no closed ring of tap and li around the input pair" in problems


def test_ring_away_from_pair_fails(tmp_path, capsys):
    pair = (PAIR_UM[0] + 30, PAIR_UM[1], PAIR_UM[2] + 30, PAIR_UM[3])
    gds, document = write_case(tmp_path, pair=pair)
    problems = check(gds, document)
    assert "no tap ring around the input pair" in problems
    assert "no closed ring of tap and li around the input pair" in problems
    assert run(capsys, gds, document)[0] == 1


def test_ring_smaller_than_pair_fails(tmp_path):
    gds, document = write_case(tmp_path, hole=(-4.0, -2.0, 4.0, 2.0))
    assert "no closed ring of tap and li around the input pair" in check(gds, document)


# licon spacing limit

def test_licon_gap_above_limit_fails(tmp_path, capsys):
    gds, document = write_case(tmp_path, gaps={"west": 5.5})
    assert check(gds, document) == ["licon gap of 5.50 um on the ring's west side (limit 5 um)"]
    code, output = run(capsys, gds, document)
    assert code == 1
    assert "licon gap of 5.50 um on the ring's west side" in output


@pytest.mark.parametrize("gap", [4.5, 5.0])
def test_licon_gap_within_limit_passes(tmp_path, capsys, gap):
    gds, document = write_case(tmp_path, gaps={"west": gap})
    assert check(gds, document) == []
    assert run(capsys, gds, document)[0] == 0


def test_licon_missing_from_a_side_fails(tmp_path):
    gds, document = write_case(tmp_path, gaps={"south": None})
    assert check(gds, document) == ["no licon on the ring's south side"]


# inputs that cannot be checked

def test_missing_gds_fails(tmp_path, capsys):
    _, document = write_case(tmp_path)
    code, output = run(capsys, tmp_path / "absent.gds", document)
    assert code == 2
    assert "cannot read GDS" in output


def test_garbled_gds_fails(tmp_path, capsys):
    _, document = write_case(tmp_path)
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(random.Random(7).randbytes(4096))
    code, output = run(capsys, garbled, document)
    assert code == 2
    assert "cannot read GDS" in output


def test_truncated_gds_fails(tmp_path, capsys):
    gds, document = write_case(tmp_path)
    data = gds.read_bytes()
    gds.write_bytes(data[: len(data) // 2])
    assert run(capsys, gds, document)[0] == 2


def test_missing_cell_fails(tmp_path, capsys):
    gds, document = write_case(tmp_path, name="other")
    code, output = run(capsys, gds, document)
    assert code == 2
    assert "no cell named ctle" in output


def test_missing_json_fails(tmp_path, capsys):
    gds, _ = write_case(tmp_path)
    code, output = run(capsys, gds, tmp_path / "absent.json")
    assert code == 2
    assert "cannot read" in output


def test_json_without_key_fails(tmp_path, capsys):
    gds, document = write_case(tmp_path)
    document.write_text(json.dumps({"pair": [0, 0, 1, 1]}))
    code, output = run(capsys, gds, document)
    assert code == 2
    assert "missing key pair_box_um" in output


@pytest.mark.parametrize("text", ["{", '{"pair_box_um": [1, 2, 3]}', '{"pair_box_um": [3, 0, 1, 1]}', '{"pair_box_um": "box"}'])
def test_bad_pair_box_fails(tmp_path, capsys, text):
    gds, document = write_case(tmp_path)
    document.write_text(text)
    assert run(capsys, gds, document)[0] == 2


def test_missing_klayout_fails(tmp_path, capsys, monkeypatch):
    gds, document = write_case(tmp_path)
    monkeypatch.setitem(sys.modules, "klayout.db", None)
    code, output = run(capsys, gds, document)
    assert code == 2
    assert "cannot import klayout.db" in output


# command line

def test_module_runs_as_command(tmp_path):
    gds, document = write_case(tmp_path, tap_cut="south")
    result = subprocess.run([sys.executable, "-m", "busora.guardring", str(gds), str(document)],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "guard ring: tap ring is open" in result.stdout
