"""The planted faults of signoff/ctle.toml are patches on the generator; each must still apply to the tree as it
stands, or the faults item of the sign-off cannot plant it."""
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def fault_entries():
    with open(ROOT / "signoff" / "ctle.toml", "rb") as handle:
        return tomllib.load(handle).get("fault", [])


def test_the_specification_plants_faults():
    assert len(fault_entries()) >= 10


@pytest.mark.parametrize("fault", fault_entries(), ids=lambda fault: fault["name"])
def test_each_fault_patch_applies_and_says_it_is_a_deliberate_bug(fault):
    path = ROOT / fault["patch"]
    assert path.is_file(), f"{fault['name']}: no patch at {fault['patch']}"
    assert "deliberate test bug" in path.read_text().splitlines()[0].lower()
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(path)], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "fuzz" not in done.stdout.lower(), done.stdout


def test_a_patch_whose_context_has_moved_is_refused(tmp_path):
    # a copy of netlist.py whose return line has changed, as the cdeg_quarter patch met at commit 0e1f9cd
    shutil.copytree(ROOT / "busora", tmp_path / "busora")
    netlist = tmp_path / "busora" / "netlist.py"
    netlist.write_text(netlist.read_text().replace("bias=drawn_bias(point), ", ""))
    patch = ROOT / "tests" / "faults" / "cdeg_quarter.patch"
    done = subprocess.run(["patch", "-p1", "--dry-run", "-i", str(patch)], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode != 0
