"""Towlo layout build rule tests"""

import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
PATCH = ROOT / "tests" / "faults" / "layout_tcl_error.patch"
TARGET = Path("build/layout/towlo_core.gds")


def copy_project(tmp_path):
    shutil.copy(ROOT / "Makefile", tmp_path / "Makefile")
    shutil.copytree(ROOT / "layout", tmp_path / "layout")
    (tmp_path / TARGET).parent.mkdir(parents=True)
    return tmp_path


def make(work):
    result = subprocess.run(["make", str(TARGET)], cwd=work, capture_output=True, text=True)
    print(result.stdout, result.stderr)
    return result


def test_script_error_fails_and_drops_stale_gds(tmp_path):
    work = copy_project(tmp_path)
    subprocess.run(["patch", "-p1", "-i", str(PATCH)], cwd=work, check=True)

    # Leave an old GDS that is older than the script
    stale = work / TARGET
    stale.write_bytes(b"\0" * 4096)
    script = work / "layout" / "towlo_core.tcl"
    old = script.stat().st_mtime - 60
    os.utime(stale, (old, old))

    print("layout rule: patched core script with a stale GDS")
    result = make(work)
    assert result.returncode != 0
    assert "invalid command name" in result.stdout
    assert not stale.exists()


def test_clean_script_builds(tmp_path):
    work = copy_project(tmp_path)
    print("layout rule: unpatched core script")
    result = make(work)
    assert result.returncode == 0
    assert (work / TARGET).stat().st_size > 10000
