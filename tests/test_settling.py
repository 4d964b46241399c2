import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import settling  # noqa: E402
import wrdata  # noqa: E402

FULL_SCALE = 63 / 64 * 10e-6
EDGE = 10e-6
TAU = 0.4e-6
VG = 0.6


def record(current, gate=None, stop=30e-6, step=2e-9):
    time = np.arange(0, stop + step / 2, step)
    after = np.maximum(time - EDGE, 0)
    iout = np.where(time > EDGE, current(after), 0.0)
    vg = VG - (gate(after) if gate else 0 * after)
    return time, iout, vg


def write(path, time, iout, vg):
    with open(path, "w") as handle:
        for row in zip(time, iout, time, vg):
            handle.write("".join(f" {value:.8e}" for value in row) + " \n")
    return path


def measure(tmp_path, current, gate=None, edge=EDGE, **keywords):
    return settling.measure(write(tmp_path / "settle.dat", *record(current, gate, **keywords)), edge)


def rising(after):
    return FULL_SCALE * (1 - np.exp(-after / TAU))


def dip(depth, delay, width):
    def gate(after):
        shifted = np.maximum(after - delay, 0) / width
        return depth * shifted * np.exp(1 - shifted)
    return gate


# KNOWN RESPONSES
def test_exponential_step(tmp_path):
    figures, _ = measure(tmp_path, rising, dip(60e-3, 0, 0.3e-6))
    assert figures["settle_us"] == pytest.approx(TAU * math.log(2 * 63) * 1e6, rel=1e-3)
    assert figures["vg_dip_mv"] == pytest.approx(60, abs=0.05)


def test_overshoot_settles_the_same(tmp_path):
    figures, _ = measure(tmp_path, lambda after: FULL_SCALE * (1 + np.exp(-after / TAU)))
    assert figures["settle_us"] == pytest.approx(TAU * math.log(2 * 63) * 1e6, rel=1e-3)


def test_gate_rising_is_no_dip(tmp_path):
    figures, _ = measure(tmp_path, rising, dip(-40e-3, 0, 0.3e-6))
    assert figures["vg_dip_mv"] == 0


@pytest.mark.parametrize("first, second", [(60e-3, 20e-3), (20e-3, 60e-3)])
def test_deeper_dip_wins_in_either_order(tmp_path, first, second):
    def gate(after):
        return dip(first, 0, 0.3e-6)(after) + dip(second, 5e-6, 0.3e-6)(after)
    figures, _ = measure(tmp_path, rising, gate)
    assert figures["vg_dip_mv"] == pytest.approx(60, abs=0.1)


def test_dip_before_the_edge_is_ignored(tmp_path):
    time, iout, vg = record(rising, dip(20e-3, 0, 0.3e-6))
    vg[(time > 2e-6) & (time < 3e-6)] -= 0.1
    figures, _ = settling.measure(write(tmp_path / "settle.dat", time, iout, vg), EDGE)
    assert figures["vg_dip_mv"] == pytest.approx(20, abs=0.05)


# UNJUDGED RECORDS
def test_slow_response_fails(tmp_path):
    with pytest.raises(wrdata.InputError):
        measure(tmp_path, lambda after: FULL_SCALE * (1 - np.exp(-after / 8e-6)))


def test_ringing_that_never_settles_fails(tmp_path):
    with pytest.raises(wrdata.InputError, match="too short"):
        measure(tmp_path, lambda after: FULL_SCALE * (1 + 0.02 * np.sin(2 * np.pi * after / 1e-6)))


def test_ramp_fails(tmp_path):
    with pytest.raises(wrdata.InputError):
        measure(tmp_path, lambda after: FULL_SCALE * after / 20e-6)


def test_edge_after_the_step_fails(tmp_path):
    with pytest.raises(wrdata.InputError, match="no step"):
        measure(tmp_path, rising, edge=20e-6)


def test_edge_outside_the_record_fails(tmp_path):
    with pytest.raises(wrdata.InputError, match="outside"):
        measure(tmp_path, rising, edge=40e-6)


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:500] + [lines[500].replace("e", "?", 2)] + lines[501:],
    lambda lines: lines[:500] + [" ".join(lines[500].split()[:3])] + lines[501:],
    lambda lines: lines[:500] + [lines[501], lines[500]] + lines[502:],
    lambda lines: [],
], ids=["token", "columns", "time", "empty"])
def test_garbled_file_fails(tmp_path, damage):
    path = write(tmp_path / "settle.dat", *record(rising))
    path.write_text("\n".join(damage(path.read_text().splitlines())))
    with pytest.raises(wrdata.InputError):
        settling.measure(path, EDGE)


# COMMAND LINE
def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "settling.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    path = write(tmp_path / "settle.dat", *record(rising, dip(60e-3, 0, 0.3e-6)))
    result = run(path, "--edge", EDGE)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["settle_us"]) == pytest.approx(1.9345, rel=1e-3)
    assert float(figures["vg_dip_mv"]) == pytest.approx(60, abs=0.05)


@pytest.mark.parametrize("arguments", [["absent.dat", "--edge", "1e-5"], ["settle.dat"]])
def test_command_fails_without_input(tmp_path, arguments):
    write(tmp_path / "settle.dat", *record(rising))
    result = subprocess.run([sys.executable, str(ROOT / "measure" / "settling.py"), *arguments],
                            cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode != 0
    assert " = " not in result.stdout
