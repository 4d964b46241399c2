import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "design" / "staircase_check.py"
sys.path.insert(0, str(ROOT / "design"))

import staircase_check  # noqa: E402

LSB = 10e-6 / 64


def write_sweep(path, iout):
    with open(path, "w") as handle:
        for code, current in enumerate(iout):
            handle.write(f" {code:.8e} {current:.10e} {code:.8e} {10e-6:.8e} \n")
    return path


def sweeps(tmp_path, offsets):
    dc = np.arange(64) * LSB
    staircase = dc + np.asarray(offsets) * LSB
    return write_sweep(tmp_path / "stair.dat", staircase), write_sweep(tmp_path / "dc.dat", dc)


def check(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# KNOWN DIFFERENCE
def test_largest_difference_and_its_code(tmp_path):
    offsets = np.zeros(64)
    offsets[17] = -4e-4
    offsets[40] = 2e-4
    worst, code = staircase_check.difference(*sweeps(tmp_path, offsets))
    assert worst == pytest.approx(4e-4, rel=1e-3)
    assert code == 17


def test_within_limit_passes(tmp_path):
    offsets = np.zeros(64)
    offsets[63] = 5e-4
    result = check(*sweeps(tmp_path, offsets))
    assert result.returncode == 0
    assert "at code 63" in result.stdout


def test_over_limit_fails(tmp_path):
    offsets = np.zeros(64)
    offsets[31] = 2e-3
    result = check(*sweeps(tmp_path, offsets))
    assert result.returncode == 1
    assert "2e-03" in result.stdout or "0.002" in result.stdout


# BAD INPUT
def test_missing_file_fails(tmp_path):
    staircase, _ = sweeps(tmp_path, np.zeros(64))
    result = check(staircase, tmp_path / "absent.dat")
    assert result.returncode == 2


def test_garbled_file_fails(tmp_path):
    staircase, dc = sweeps(tmp_path, np.zeros(64))
    lines = dc.read_text().splitlines()
    lines[5] = " 5.0 nan-ish 5.0 1e-5"
    dc.write_text("\n".join(lines) + "\n")
    assert check(staircase, dc).returncode == 2


def test_short_sweep_fails(tmp_path):
    staircase = write_sweep(tmp_path / "stair.dat", np.arange(63) * LSB)
    dc = write_sweep(tmp_path / "dc.dat", np.arange(64) * LSB)
    assert check(staircase, dc).returncode == 2


def test_transient_operating_point_fails(tmp_path):
    staircase, dc = sweeps(tmp_path, np.zeros(64))
    marks = [f"linearity_dc: code {code}" for code in range(64)]
    marks.insert(12, "Transient op started")
    log = tmp_path / "run.log"
    log.write_text("\n".join(marks) + "\n")
    result = check(staircase, dc, "--dc-log", log)
    assert result.returncode == 1
    assert "[11]" in result.stdout


def test_truncated_log_fails(tmp_path):
    staircase, dc = sweeps(tmp_path, np.zeros(64))
    log = tmp_path / "run.log"
    log.write_text("linearity_dc: code 0\n")
    assert check(staircase, dc, "--dc-log", log).returncode == 2
