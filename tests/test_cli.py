import subprocess
import sys

from busora import ROOT


def run(*arguments):
    return subprocess.run([sys.executable, "-m", "busora", *arguments], cwd=ROOT, capture_output=True, text=True)


def test_the_package_runs_as_a_module():
    result = run("--help")
    assert result.returncode == 0, result.stderr
    for command in ("size", "netlist", "layout", "predict"):
        assert command in result.stdout


def test_a_failing_command_exits_non_zero(tmp_path):
    result = run("netlist", str(tmp_path / "missing.json"), str(tmp_path / "out"))
    assert result.returncode == 1
    assert "busora netlist:" in result.stderr


def test_an_unknown_command_is_refused():
    assert run("nokit").returncode == 2


def test_every_package_goes_into_the_wheel():
    import tomllib

    listed = set(tomllib.loads((ROOT / "pyproject.toml").read_text())["tool"]["setuptools"]["packages"])
    found = {".".join(path.parent.relative_to(ROOT).parts) for path in (ROOT / "busora").rglob("__init__.py")}
    assert "busora.layout" in found
    assert listed == found
