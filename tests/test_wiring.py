import json

import pytest

from busora import ROOT, netlist, wiring

CASE = ROOT / "tests" / "cases" / "extracted_wiring.spice"


def edited(tmp_path, old, new):
    text = CASE.read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new))
    return path


def test_the_wiring_of_the_case_matches_the_hand_figures():
    found = wiring.read(CASE)
    # sp side: pair sources 2 || 2 ohm, then 5 ohm to RD and 3 ohm to MD; sn side: 4 || 4, then 2 and 1; tap 7 ohm
    assert found.rdeg_series_ohm == pytest.approx((1 + 5) + (2 + 2) + 7)
    assert found.md_series_ohm == pytest.approx((1 + 3) + (2 + 1))
    assert found.cdeg_series_ohm == pytest.approx((1 + 1) + (2 + 1))
    # sp: 2 x 10 + 5 + 4 fF, sn: 2 x 10 + 7 fF; outp: 2 x 2 + 3 fF, outn: 2 x 2 + 1 + 4 fF
    assert found.source_f == pytest.approx((29e-15 + 27e-15) / 2)
    assert found.output_f == pytest.approx((7e-15 + 9e-15) / 2)


def test_a_schematic_has_no_wiring(tmp_path):
    point = json.loads((ROOT / "tests" / "cases" / "signed_off_point.json").read_text())
    path = tmp_path / "ctle.spice"
    path.write_text(netlist.render(point))
    assert wiring.read(path) == wiring.Wiring()


def test_parallel_wires_combine():
    resistors = [("a1", "x", 1.0), ("x", "b1", 2.0), ("a1", "b1", 3.0), ("c", "d", 5.0)]
    assert wiring.resistance(resistors, ["a1"], ["b1"]) == pytest.approx(1.5)
    assert wiring.resistance(resistors, ["a1", "x"], ["b1"]) == pytest.approx(1.2)
    assert wiring.resistance(resistors, ["x"], ["x", "b1"]) == 0.0


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="cannot read"):
        wiring.read(tmp_path / "none.spice")


def test_a_garbled_value_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="not a number"):
        wiring.read(edited(tmp_path, "Rw3 sp sp__r 5", "Rw3 sp sp__r five"))


def test_a_missing_degeneration_half_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="two degeneration resistors"):
        wiring.read(edited(tmp_path, "X6 net_tap__b sn__r vss sky130_fd_pr__res_high_po_2p85 l=0.7\n", ""))


def test_an_md_without_a_wire_to_the_pair_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no wire joins"):
        wiring.read(edited(tmp_path, "Rw2 sp sp__m 3\n", ""))


def test_a_cut_short_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="cut short"):
        wiring.read(edited(tmp_path, ".ends ctle\n", ""))
