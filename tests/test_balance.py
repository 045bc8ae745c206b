import subprocess
import sys

import pytest

from busora import ROOT
from busora.balance import PAIRS, main, problems, wiring_ff

HEADER = ".subckt ctle vdd vss inp inn outp outn ibias vctl"
NETS = [net for _, positive, negative in PAIRS for net in (positive, negative)]

# 3.05 % apart is still under 3 % of the larger value, so only a check that takes the smaller one as reference fails it
PAST_FF = 103.05
INSIDE_FF = 102.95


def write_netlist(tmp_path, lines, header=HEADER):
    path = tmp_path / "ctle.spice"
    path.write_text("\n".join(["* ctle, extracted by Magic", header, *lines, ".ends ctle", ""]))
    return path


def ground_caps(values):
    return [f"C{index} {net} vss {value}f" for index, (net, value) in enumerate(values.items())]


def run(capsys, path):
    code = main([str(path)])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


# pair limits

def test_balanced_netlist_passes(tmp_path, capsys):
    path = write_netlist(tmp_path, ground_caps(dict.fromkeys(NETS, 10)))
    code, output, _ = run(capsys, path)
    assert code == 0
    assert "balance outp/outn: 10.00 fF against 10.00 fF, 0.00 % apart (limit 3 %)" in output
    assert "wiring_sn_ff = 10.00" in output
    assert "imbalance_out_pct = 0.00" in output
    assert output.splitlines()[-1] == "balance: all 3 pairs within 3 %"


@pytest.mark.parametrize("larger_first", [True, False])
@pytest.mark.parametrize("name, positive, negative", PAIRS)
def test_pair_past_limit_fails(tmp_path, capsys, name, positive, negative, larger_first):
    values = dict.fromkeys(NETS, 100)
    values[positive if larger_first else negative] = PAST_FF
    path = write_netlist(tmp_path, ground_caps(values))
    assert len(problems(wiring_ff(path))) == 1
    code, output, _ = run(capsys, path)
    assert code == 1
    assert f"balance {positive}/{negative}: " in output
    assert "3.05 % apart (limit 3 %)" in output
    assert f"imbalance_{name}_pct = 3.05" in output
    assert output.splitlines()[-1] == "balance: 1 of 3 pairs out of balance"


@pytest.mark.parametrize("larger_first", [True, False])
@pytest.mark.parametrize("name, positive, negative", PAIRS)
def test_pair_inside_limit_passes(tmp_path, capsys, name, positive, negative, larger_first):
    values = dict.fromkeys(NETS, 100)
    values[positive if larger_first else negative] = INSIDE_FF
    path = write_netlist(tmp_path, ground_caps(values))
    assert problems(wiring_ff(path)) == []
    assert run(capsys, path)[0] == 0


# summing

def test_pieces_of_a_net_are_summed(tmp_path):
    lines = ["C0 inp vss 1f", "C1 inp__1 vss 2f", "C2 inp__2 outp 0.5f", "C3 inp__1 inp__2 0.25f",
             "C4 inp net_n4_475_11_87 0.125f", "R0 inp inp__1 12.5", "R1 inp__1 inp__2 3.1"]
    wiring = wiring_ff(write_netlist(tmp_path, lines))
    assert wiring["inp"] == pytest.approx(3.875)
    assert wiring["outp"] == pytest.approx(0.5)
    assert wiring["net_n4_475_11_87"] == pytest.approx(0.125)
    assert "inp__1" not in wiring


def test_pieces_named_as_magic_names_them_are_summed(tmp_path):
    lines = ["Cw0 inp__label3xn5 vss 1f", "Cw1 inp__label3xt4 sp__a_n2658_122t27 2f", "Cw2 inp vss 0.5f",
             "Rw0 inp inp__label3xn5 7.5"]
    wiring = wiring_ff(write_netlist(tmp_path, lines))
    assert wiring["inp"] == pytest.approx(3.5)
    assert wiring["sp"] == pytest.approx(2)


def test_coupling_counts_on_both_nets(tmp_path):
    wiring = wiring_ff(write_netlist(tmp_path, ["C0 inp inn 2f", "C1 inn vss 1f"]))
    assert wiring["inp"] == pytest.approx(2)
    assert wiring["inn"] == pytest.approx(3)


def test_devices_are_not_wiring(tmp_path):
    lines = ["X19 sn sp sky130_fd_pr__cap_mim_m3_1", "+ l=14 w=14",
             "X8 sp inp outn vss sky130_fd_pr__nfet_01v8 ad=1.475 pd=10.59 as=0.75 ps=5.3 w=5 l=0.18",
             "C0 sp vss 1f"]
    wiring = wiring_ff(write_netlist(tmp_path, lines))
    assert wiring == {"sp": pytest.approx(1), "vss": pytest.approx(1)}


@pytest.mark.parametrize("text, femtofarads", [
    ("1.2f", 1.2), ("3p", 3000), ("1.2fF", 1.2), ("3P", 3000), ("2.5e-15", 2.5), ("0.004n", 4000), ("5e-3pF", 5), ("2e-21meg", 2),
])
def test_scale_suffixes(tmp_path, text, femtofarads):
    wiring = wiring_ff(write_netlist(tmp_path, [f"C0 inp vss {text}"]))
    assert wiring["inp"] == pytest.approx(femtofarads)


def test_continuation_line(tmp_path):
    wiring = wiring_ff(write_netlist(tmp_path, ["C0 inp vss", "* comment between", "+ 1.5f"]))
    assert wiring["inp"] == pytest.approx(1.5)


def test_other_cell_is_chosen(tmp_path, capsys):
    lines = ground_caps(dict.fromkeys(NETS, 10)) + [".ends ctle", ".subckt ctle_b vdd vss", "C9 inp vss 50f"]
    path = write_netlist(tmp_path, lines)
    assert wiring_ff(path, "ctle_b") == {"inp": pytest.approx(50), "vss": pytest.approx(50)}
    assert main([str(path), "--cell", "ctle_b"]) == 2
    assert "no wiring capacitance on inn" in capsys.readouterr().err


# sample from the first block

def test_first_block_sample():
    path = ROOT / "tests" / "cases" / "extracted_unbalanced.spice"
    wiring = wiring_ff(path)
    for net, femtofarads in {"inp": 5.53, "inn": 4.62, "outp": 12.83, "outn": 13.58}.items():
        assert wiring[net] == pytest.approx(femtofarads, abs=0.01)
    found = problems(wiring)
    assert len(found) == 2
    assert found[0].startswith("balance inp/inn: 5.53 fF against 4.62 fF, 19.60 % apart")
    assert found[1].startswith("balance outp/outn: 12.83 fF against 13.58 fF, 5.83 % apart")


# inputs that cannot be checked

BALANCED = ground_caps(dict.fromkeys(NETS, 10))


@pytest.mark.parametrize("lines, message", [
    ([line for line in BALANCED if " sp " not in line], "no wiring capacitance on sp"),
    (BALANCED + ["C9 inn vss 1.2.3f"], "value '1.2.3f' is not a number"),
    (BALANCED + ["C9 inn vss nan"], "value 'nan' is not a number"),
    (BALANCED + ["C9 inn 1.2f"], "expected 'Cname node node value'"),
    (BALANCED + ["C9 inn vss 1.2f m=2"], "expected 'Cname node node value'"),
    (BALANCED + ["R9 inn inn__1 ohm"], "value 'ohm' is not a number"),
    (BALANCED + ["C9 sn vss -10f"], "wiring capacitance on sn is 0 fF, not positive"),
    (BALANCED + ["C9 sn vss -12f"], "wiring capacitance on sn is -2 fF, not positive"),
])
def test_bad_netlist_fails(tmp_path, capsys, lines, message):
    code, output, error = run(capsys, write_netlist(tmp_path, lines))
    assert code == 2
    assert output == ""
    assert message in error


def test_missing_subckt_fails(tmp_path, capsys):
    path = write_netlist(tmp_path, BALANCED, header=HEADER.replace("ctle", "ctle_b"))
    code, _, error = run(capsys, path)
    assert code == 2
    assert "no .subckt ctle" in error


def test_cut_short_netlist_fails(tmp_path, capsys):
    path = tmp_path / "ctle.spice"
    path.write_text("\n".join([HEADER, *BALANCED]) + "\n")
    code, _, error = run(capsys, path)
    assert code == 2
    assert "no .ends after .subckt ctle" in error


def test_missing_file_fails(tmp_path, capsys):
    code, _, error = run(capsys, tmp_path / "absent.spice")
    assert code == 2
    assert "cannot read" in error


# command line

def test_module_runs_as_command():
    result = subprocess.run([sys.executable, "-m", "busora.balance", "tests/cases/extracted_unbalanced.spice"],
                            cwd=ROOT, capture_output=True, text=True)
    assert result.returncode == 1
    assert "imbalance_out_pct = 5.83" in result.stdout
    assert result.stdout.splitlines()[-1] == "balance: 2 of 3 pairs out of balance"
