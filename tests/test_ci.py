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


def make_rules():
    """Each target's prerequisites, from make's own database; nothing is run."""
    result = subprocess.run(["make", "--no-print-directory", "-pq"], cwd=ROOT, capture_output=True, text=True)
    rules = {}
    for line in result.stdout.splitlines():
        target, colon, rest = line.partition(": ")
        if colon and not line.startswith(("#", "\t")) and " " not in target and "=" not in target:
            rules.setdefault(target, set()).update(rest.replace("|", " ").split())
    if not rules:
        pytest.fail(f"make printed no rules: {result.stderr}")
    return rules


def test_make_extract_writes_every_cell_the_benches_use():
    from sabl import energy
    with open(ROOT / "signoff" / "sabl.toml", "rb") as handle:
        benches = tomllib.load(handle)["bench"]
    wanted = {cell for entry in benches for cell in energy.bench_cells(energy.setup(entry["command"].split()[-1]))}
    rules = make_rules()
    assert {cell for cell in wanted if f"build/extracted/{cell}.spice" in rules} == wanted
    assert "sg13g2_xor2_1" in wanted


@pytest.mark.parametrize("target, inputs", [
    ("build/gds/sabl_xor2n_1.gds", {"cells/sabl_xor2n_1/sabl_xor2n_1.cdl", "cells/sabl_xor2n_1/sabl_xor2n_1.toml",
                                    "sabl/tech.py", "sabl/layout/generator.py"}),
    ("build/extracted/sabl_xor2n_1.spice", {"build/gds/sabl_xor2n_1.gds", "signoff/sabl.toml"}),
    ("build/characterise/sabl_xor2n_1/slow_1p08V_125C.json",
     {"build/extracted/sabl_xor2n_1.spice", "cells/sabl_xor2n_1/function.toml", "sabl/characterise/plan.py",
      "signoff/sabl.limits.toml"}),
    ("build/lib/sabl_typ_1p20V_25C.lib", {"build/characterise/sabl_xor2n_1/typ_1p20V_25C.json", "sabl/liberty.py"}),
    ("build/flipflop/sabl_dff_1/slow_1p08V_125C.json",
     {"build/extracted/sabl_dff_1.spice", "build/extracted/sabl_buf_1.spice", "cells/sabl_dff_1/function.toml",
      "sabl/flipflop.py"}),
    ("build/lib/sabl_slow_1p08V_125C.lib", {"build/flipflop/sabl_dff_1/slow_1p08V_125C.json"}),
    ("test", {"build/extracted/sabl_xor2n_1.spice", "build/extracted/sabl_buf_1.spice",
              "build/extracted/sg13g2_inv_1.spice"}),
    ("build/verilog/sabl_xor2n_1.v", {"lib/sabl_typ_1p20V_25C.lib", "sabl/verilog.py"}),
    ("signoff", {"build/gds/sabl_buf_1.gds", "build/lef/sabl_xor2n_1.lef", "build/lib/sabl_slow_1p08V_125C.lib",
                 "build/verilog/sabl_buf_1.v"}),
])
def test_build_steps_are_files_on_their_inputs(target, inputs):
    rules = make_rules()
    assert target in rules
    assert inputs <= rules[target]
