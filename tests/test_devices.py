import json

import pytest

from busora import ROOT, devices, kit

POINT = json.loads((ROOT / "tests" / "cases" / "sized_point.json").read_text())


def test_corners_come_from_the_locked_limits():
    names = [item.name for item in kit.corners()]
    assert names == ["tt", "ss_hot", "ff_cold"]
    slow = kit.corner("ss_hot")
    assert (slow.process, slow.vdd, slow.temp, slow.res, slow.cap) == ("ss", 1.62, 125, "high", "high")
    assert kit.corner("tt").res == "nom"


def test_an_unknown_corner_is_an_error():
    with pytest.raises(kit.KitError, match="slow_cold"):
        kit.corner("slow_cold")


def test_limits_without_corners_are_an_error(tmp_path):
    limits = tmp_path / "empty.limits.toml"
    limits.write_text('kind = "analog"\n')
    with pytest.raises(kit.KitError, match="no \\[\\[corner\\]\\]"):
        kit.corners(limits)


def test_a_missing_kit_is_an_error(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(kit.KitError, match="PDK_ROOT"):
        kit.model_header(kit.corner("tt"))


def test_mim_capacitance_follows_the_corner():
    # 2 fF/um2 on (16 + 0.15) um squared at the nominal corner
    assert kit.mim_capacitance(16, 16, kit.corner("tt")) == pytest.approx(2e-15 * 16.15 ** 2)
    assert kit.mim_capacitance(16, 16, kit.corner("ss_hot")) > kit.mim_capacitance(16, 16, kit.corner("tt"))
    assert kit.mim_capacitance(16, 16, kit.corner("ff_cold")) < kit.mim_capacitance(16, 16, kit.corner("tt"))


def test_a_deck_that_ngspice_rejects_fails(tmp_path):
    with pytest.raises(devices.SimulationError, match="ngspice failed"):
        devices.simulate("* broken\nxbad a b nosuchmodel\n.control\nop\nwrite probes.raw v(a)\n.endc\n.end\n", tmp_path, "bad.sp")


def test_an_operating_point_without_a_probe_fails(tmp_path):
    deck, probes = devices.op_deck(POINT, kit.corner("tt"), 0.0)
    with pytest.raises(devices.SimulationError, match="v\\(nowhere\\)"):
        devices.run_op((deck, probes + ["v(nowhere)"]), tmp_path)


def test_the_load_resistance_comes_from_the_operating_point(tmp_path):
    bias = devices.bias(POINT, kit.corner("tt"), 0.0, tmp_path)
    load = POINT["load"]
    # two 2.85 um units of res_high_po in parallel: 325 ohm/sq on l + 0.247 um plus the head
    unit = 325 * (load["l"] + 0.247) / (load["w"] - 0.001) + 345.8312 / (load["w"] - 0.001 + 0.1558)
    assert bias.rl == pytest.approx(unit / load["units_per_side"], rel=0.01)
    assert bias.current_a == pytest.approx(1e-3, rel=0.05)


def test_the_rdeg_probe_matches_the_kit_formula(tmp_path):
    bias = devices.bias(POINT, kit.corner("tt"), 0.0, tmp_path)
    rdeg = POINT["rdeg"]
    half = 325 * (rdeg["l"] + 0.247) / (rdeg["w"] - 0.001) + 345.8312 / (rdeg["w"] - 0.001 + 0.1558)
    assert bias.rdeg == pytest.approx(2 * half, rel=0.01)


def kit_behaviour():
    found = [line.split("=", 1)[1].strip() for line in kit.kit_path("libs.tech", "ngspice", "spinit").read_text().splitlines()
             if line.replace(" ", "").startswith("setngbehavior=")]
    assert len(found) == 1, "the kit's spinit sets no single ngbehavior"
    return found[0]


def test_own_decks_run_under_the_kits_ngspice_behaviour(tmp_path):
    deck = "* behaviour probe\n.control\necho $ngbehavior > behaviour.txt\n.endc\n.end\n"
    folder = devices.run_deck(deck, tmp_path, "probe.sp", ["behaviour.txt"])
    assert (folder / "behaviour.txt").read_text().split() == [kit_behaviour()]


def test_a_kit_spinit_without_a_behaviour_is_refused(tmp_path, monkeypatch):
    spinit = tmp_path / "sky130A" / "libs.tech" / "ngspice" / "spinit"
    spinit.parent.mkdir(parents=True)
    spinit.write_text("* no behaviour here\nset ng_nomodcheck\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(devices.SimulationError, match="sets no ngbehavior"):
        devices.spiceinit()
