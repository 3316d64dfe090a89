# Planted faults that the controller bench must catch

import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SLIPS = sorted(CASES.glob("logic_slip_*.patch"))
WATCHDOGS = sorted(CASES.glob("logic_watchdog_*.patch"))


def project_copy(folder):
    for name in ("rtl", "tb", "model", "tests/cases"):
        shutil.copytree(ROOT / name, folder / name, ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy2(ROOT / "Makefile", folder / "Makefile")
    return folder


def apply_patch(folder, patch):
    print(f"applying {patch.name}")
    result = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=folder, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def run_logic(folder):
    # Run make on its own, not as a child of the make that may have started pytest
    environment = {key: value for key, value in os.environ.items() if key not in ("MAKEFLAGS", "MAKELEVEL", "MFLAGS")}
    print(f"running make logic in {folder}")
    result = subprocess.run(["make", "logic"], cwd=folder, capture_output=True, text=True, env=environment)
    output = result.stdout + result.stderr
    print(output[-2000:])
    return result.returncode, output


def test_both_kinds_of_planted_copy_exist():
    assert SLIPS, "no logic_slip_*.patch in tests/cases"
    assert WATCHDOGS, "no logic_watchdog_*.patch in tests/cases"


def test_clean_copy_passes(tmp_path):
    status, output = run_logic(project_copy(tmp_path))
    assert status == 0, output
    assert "0 failed" in output
    assert "listed misses" in output


PLANTED = [(patch, "error: the controller bench failed the cases above, which are not listed misses") for patch in SLIPS]
PLANTED += [(patch, "error: the controller bench was stopped by its watchdog") for patch in WATCHDOGS]


@pytest.mark.parametrize("patch, message", PLANTED, ids=lambda item: getattr(item, "stem", ""))
def test_planted_copy_fails(tmp_path, patch, message):
    folder = project_copy(tmp_path)
    apply_patch(folder, patch)
    status, output = run_logic(folder)
    assert status != 0, output
    assert message in output


def run_script(folder, **tools):
    environment = dict(os.environ, **tools)
    print(f"running tb/run_logic.sh in {folder} with {tools}")
    result = subprocess.run(["bash", "tb/run_logic.sh", str(folder / "run")], cwd=folder, capture_output=True, text=True, env=environment)
    output = result.stdout + result.stderr
    print(output[-2000:])
    return result.returncode, output


def test_script_prints_the_figures(tmp_path):
    status, output = run_script(project_copy(tmp_path))
    assert status == 0, output
    assert "\nfailures = 0\n" in output
    assert "\nreset_unknowns = 0\n" in output


def test_script_fails_without_iverilog(tmp_path):
    status, output = run_script(project_copy(tmp_path), IVERILOG=str(tmp_path / "missing" / "iverilog"))
    assert status != 0
    assert "error: " + str(tmp_path / "missing" / "iverilog") + " not found" in output


def test_script_fails_without_vvp(tmp_path):
    status, output = run_script(project_copy(tmp_path), VVP=str(tmp_path / "missing" / "vvp"))
    assert status != 0
    assert "not found" in output


def test_script_fails_on_a_run_without_summary(tmp_path):
    # A vvp that runs nothing and exits cleanly
    silent = tmp_path / "silent_vvp"
    silent.write_text("#!/bin/sh\necho 'reading vectors'\nexit 0\n")
    silent.chmod(0o755)
    status, output = run_script(project_copy(tmp_path), VVP=str(silent))
    assert status != 0
    assert "error: the controller bench printed no summary line" in output


def test_planted_fault_reaches_the_figures(tmp_path):
    folder = project_copy(tmp_path)
    apply_patch(folder, CASES / "fault_logic_residue_sign.patch")
    status, output = run_script(folder)
    assert status == 0, output
    failures = [int(line.split("=")[1]) for line in output.splitlines() if line.startswith("failures = ")]
    assert failures and failures[-1] > 0, output
