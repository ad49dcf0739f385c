import os
import shutil
import stat
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def stand_in(folder, name, status, output=""):
    path = folder / name
    path.write_text(f'#!/bin/sh\necho "{name} $*" >> "{folder}/calls"\nprintf "{output}"\nexit {status}\n')
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


def run(folder, *command, path=None, cwd=ROOT):
    env = dict(os.environ, PATH=f"{folder}:{path or os.environ['PATH']}",
               PDK_ROOT=os.environ.get("PDK_ROOT", "unset"), PYTHON_EXE=os.environ.get("PYTHON_EXE", "python3"))
    return subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)


def checkout(tmp_path):
    """The files .ci/run reads, in a tree of their own, so that its build/check.log is not this run's."""
    tree = tmp_path / "tree"
    for name in (".ci/run", "signoff/pending", "signoff/sabl.toml", "sabl/__init__.py", "sabl/budget.py"):
        (tree / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tree / name)
    return tree


STEPS = "=== tests\\n=== tests: 3 s\\n=== crosscheck: 11 s\\n"


# CI SCRIPT

@pytest.mark.parametrize("status", [0, 1, 2])
def test_ci_exits_with_the_status_of_make_check(tmp_path, status):
    tree = checkout(tmp_path)
    stand_in(tmp_path, "make", status, STEPS)
    stand_in(tmp_path, "signoff", 0)
    result = run(tmp_path, "bash", ".ci/run", cwd=tree)
    assert result.returncode == status, result.stdout + result.stderr
    assert (tmp_path / "calls").read_text() == "make check\n"
    assert (tree / "build" / "check.log").read_text() == "=== tests\n=== tests: 3 s\n=== crosscheck: 11 s\n"
    assert "=== time budget" in result.stdout
    assert result.stdout.endswith("=== signoff/pending\n" + (ROOT / "signoff" / "pending").read_text())


def test_ci_fails_when_the_step_times_cannot_be_read(tmp_path):
    tree = checkout(tmp_path)
    stand_in(tmp_path, "make", 0, "=== tests: three s\\n")
    stand_in(tmp_path, "signoff", 0)
    result = run(tmp_path, "bash", ".ci/run", cwd=tree)
    assert result.returncode == 1
    assert "cannot be read" in result.stdout
    assert result.stdout.endswith((ROOT / "signoff" / "pending").read_text())


@pytest.mark.parametrize("missing", ["signoff", "ngspice"])
def test_ci_fails_without_a_tool(tmp_path, missing):
    tree = checkout(tmp_path)
    stand_in(tmp_path, "make", 0, STEPS)
    for tool in ("signoff", "ngspice"):
        if tool != missing:
            stand_in(tmp_path, tool, 0)
    folders = {str(Path(shutil.which(tool)).parent) for tool in ("bash", "cat")}
    assert not any((Path(folder) / missing).exists() for folder in folders)
    result = run(tmp_path, "bash", ".ci/run", path=os.pathsep.join(sorted(folders)), cwd=tree)
    assert result.returncode == 1
    assert f"{missing} is not on PATH" in result.stdout
    assert not (tmp_path / "calls").exists()


# MAKEFILE STEPS

def signoff_prerequisites():
    with open(ROOT / "signoff" / "sabl.toml", "rb") as handle:
        found = tomllib.load(handle)
    cells = found["library"]["cells"]
    corners = [corner["name"] for corner in found["corner"]]
    return [f"build/gds/{cell}.gds" for cell in cells] + [f"build/lef/{cell}.lef" for cell in cells] + \
        [f"build/lib/sabl_{corner}.lib" for corner in corners] + [f"build/verilog/{cell}.v" for cell in cells] + \
        ["build/venv/.done"]


@pytest.mark.parametrize("status", [0, 1])
def test_make_signoff_keeps_the_status_of_signoff(tmp_path, status):
    stand_in(tmp_path, "signoff", status)
    old = [word for path in signoff_prerequisites() for word in ("-o", path)]
    result = run(tmp_path, "make", "--no-print-directory", *old, "signoff")
    assert (result.returncode == 0) == (status == 0), result.stdout + result.stderr
    assert (tmp_path / "calls").read_text() == "signoff run signoff/sabl.toml\n"
    assert "=== signoff: " in result.stdout
