import os
import shutil
import stat
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def stand_in(folder, name, status):
    path = folder / name
    path.write_text(f'#!/bin/sh\necho "{name} $*" >> "{folder}/calls"\nexit {status}\n')
    path.chmod(path.stat().st_mode | stat.S_IXUSR)
    return path


def run(folder, *command, path=None):
    env = dict(os.environ, PATH=f"{folder}:{path or os.environ['PATH']}",
               PDK_ROOT=os.environ.get("PDK_ROOT", "unset"), PYTHON_EXE=os.environ.get("PYTHON_EXE", "python3"))
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True, stdin=subprocess.DEVNULL)


# CI SCRIPT

@pytest.mark.parametrize("status", [0, 1, 2])
def test_ci_exits_with_the_status_of_make_check(tmp_path, status):
    stand_in(tmp_path, "make", status)
    stand_in(tmp_path, "signoff", 0)
    result = run(tmp_path, "bash", ".ci/run")
    assert result.returncode == status, result.stdout + result.stderr
    assert (tmp_path / "calls").read_text() == "make check\n"
    assert result.stdout.endswith("=== signoff/pending\n" + (ROOT / "signoff" / "pending").read_text())


def test_ci_fails_without_signoff(tmp_path):
    stand_in(tmp_path, "make", 0)
    folders = {str(Path(shutil.which(tool)).parent) for tool in ("bash", "cat")}
    assert not any((Path(folder) / "signoff").exists() for folder in folders)
    result = run(tmp_path, "bash", ".ci/run", path=os.pathsep.join(sorted(folders)))
    assert result.returncode == 1
    assert "signoff is not on PATH" in result.stdout
    assert not (tmp_path / "calls").exists()


# MAKEFILE STEPS

@pytest.mark.parametrize("status", [0, 1])
def test_make_signoff_keeps_the_status_of_signoff(tmp_path, status):
    stand_in(tmp_path, "signoff", status)
    result = run(tmp_path, "make", "--no-print-directory", "-o", "layouts", "-o", "liberty", "-o", "verilog",
                 "signoff")
    assert (result.returncode == 0) == (status == 0), result.stdout + result.stderr
    assert (tmp_path / "calls").read_text() == "signoff run signoff/sabl.toml\n"
    assert "=== signoff: " in result.stdout
