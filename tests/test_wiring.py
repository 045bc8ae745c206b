import json

import pytest

from busora import ROOT, devices, kit, netlist, size, wiring

CASE = ROOT / "tests" / "cases" / "extracted_wiring.spice"
TRUNK_CASE = ROOT / "tests" / "cases" / "extracted_trunk.spice"
DAC = json.loads((ROOT / "tests" / "cases" / "dac_record.json").read_text())


def edited(tmp_path, old, new, case=CASE):
    text = case.read_text()
    assert old in text
    path = tmp_path / "edited.spice"
    path.write_text(text.replace(old, new))
    return path


def test_the_wiring_of_the_case_matches_the_hand_figures():
    found = wiring.read(CASE)
    # sp side: pair sources 2 || 2 ohm, then 5 ohm to RD and 3 ohm to MD; sn side: 4 || 4, then 2 and 1; tap 7 ohm
    assert found.trunk_ohm == pytest.approx(1 + 2)
    assert found.rdeg_series_ohm == pytest.approx(5 + 2 + 7)
    assert found.md_series_ohm == pytest.approx(3 + 1)
    assert found.cdeg_series_ohm == pytest.approx((1 + 1) + (2 + 1))
    # sp: 2 x 10 + 5 + 4 fF, sn: 2 x 10 + 7 fF; outp: 2 x 2 + 3 fF, outn: 2 x 2 + 1 + 4 fF
    assert found.source_f == pytest.approx((29e-15 + 27e-15) / 2)
    assert found.output_f == pytest.approx((7e-15 + 9e-15) / 2)


def trunk_side(net):
    _, resistors, _ = wiring.parse(TRUNK_CASE)
    md = {"sp": {"sp__m1", "sp__m2"}, "sn": {"sn__m"}}[net]
    return resistors, {f"{net}__a1", f"{net}__a2"}, {f"{net}__r"}, md


def test_a_shared_trunk_splits_as_worked_by_hand():
    # 20 || 20 ohm from the pair sources to the split, then 20 ohm to RD and 60 || 60 ohm to MD's two pins
    resistors, sources, ends, md = trunk_side("sp")
    joined = wiring.tied(resistors, [sources, ends, md])
    source, end, arm = (sorted(group)[0] for group in (sources, ends, md))
    assert wiring.resistance(joined, [source], [end]) == pytest.approx(10 + 20)
    assert wiring.resistance(joined, [source], [arm]) == pytest.approx(10 + 30)
    assert wiring.resistance(joined, [end], [arm]) == pytest.approx(20 + 30)
    assert wiring.split(resistors, sources, ends, md) == pytest.approx((10, 20, 30))


def test_paths_that_share_nothing_give_no_trunk():
    # RD hangs 12 ohm off one pair source and MD 8 ohm off the other, so they meet only in the tied sources
    resistors, sources, ends, md = trunk_side("sn")
    joined = wiring.tied(resistors, [sources, ends, md])
    assert wiring.resistance(joined, ["sn__a1"], ["sn__r"]) == pytest.approx(12)
    assert wiring.resistance(joined, ["sn__a1"], ["sn__m"]) == pytest.approx(8)
    assert wiring.resistance(joined, ["sn__r"], ["sn__m"]) == pytest.approx(12 + 8)
    # with the sources left apart, the 100 ohm between them would come into RD to MD
    assert wiring.resistance(resistors, ["sn__r"], ["sn__m"]) == pytest.approx(12 + 100 + 8)
    assert wiring.split(resistors, sources, ends, md) == pytest.approx((0, 12, 8), abs=1e-9)


def test_the_trunk_case_sums_both_sides():
    found = wiring.read(TRUNK_CASE)
    # trunks 10 and 0 ohm, RD arms 20 and 12 ohm with the 6 ohm tap strap, MD arms 30 and 8 ohm
    assert found.trunk_ohm == pytest.approx(10 + 0)
    assert found.rdeg_series_ohm == pytest.approx(20 + 12 + 6)
    assert found.md_series_ohm == pytest.approx(30 + 8)
    # CD keeps its whole path from the pair sources: 10 + 4 ohm and 3 ohm
    assert found.cdeg_series_ohm == pytest.approx(14 + 3)


def test_pairwise_figures_that_no_network_gives_fail():
    # 5 + 3 ohm from the sources cannot leave 10 ohm between RD and MD
    with pytest.raises(wiring.WiringError, match="negative arm"):
        wiring.star(5, 3, 10)


def test_a_negative_arm_within_round_off_is_taken_as_zero_and_one_just_past_fails():
    # the trunk comes out at minus half the excess, against a limit of 1e-9 of the three figures' sum
    total = 30 + 40 + 70
    assert wiring.star(30, 40, 70 + 1.8e-9 * total) == (0.0, pytest.approx(30), pytest.approx(40))
    with pytest.raises(wiring.WiringError, match="negative arm"):
        wiring.star(30, 40, 70 + 2.2e-9 * total)


def test_the_half_circuit_puts_the_trunk_in_series_with_rd_and_md():
    bias = devices.Bias(corner="tt", vctl=1.8, current_a=1e-3, gm=10e-3, gmb=1e-3, gds=1e-4, pair_vth=0.5,
                        pair_vgd=0.0, pair_drain_cap=0.0, pair_source_cap=0.0, tail_gds=0.0, tail_gm=5e-3,
                        tail_vds=0.3, tail_vdsat=0.1, tail_drain_cap=0.0, md_gds=1 / 61.3,
                        md_junction_cap=0.0, source_v=0.3, output_v=1.3, rl=500, rdeg=442)
    point = json.loads((ROOT / "tests" / "cases" / "signed_off_point.json").read_text())
    arms = wiring.Wiring(trunk_ohm=10, rdeg_series_ohm=38, md_series_ohm=38)
    half = size.half_circuit(point, bias, kit.corner("tt"), arms)
    # (442 + 38) || (61.3 + 38) + 10 = 480 x 99.3 / 579.3 + 10 = 92.28 ohm
    assert half.rdeg == pytest.approx(480 * 99.3 / 579.3 + 10)
    assert half.rdeg == pytest.approx(92.28, abs=0.005)


def test_a_schematic_has_no_wiring(tmp_path):
    point = json.loads((ROOT / "tests" / "cases" / "signed_off_point.json").read_text())
    path = tmp_path / "ctle.spice"
    path.write_text(netlist.render(point, DAC["point"]))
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


def test_an_rd_without_a_wire_to_the_trunk_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="no wire joins"):
        wiring.read(edited(tmp_path, "Rw2 sp__s sp__r 20\n", "", TRUNK_CASE))


def test_a_cut_short_netlist_fails(tmp_path):
    with pytest.raises(wiring.WiringError, match="cut short"):
        wiring.read(edited(tmp_path, ".ends ctle\n", ""))
