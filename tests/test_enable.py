import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import enable  # noqa: E402
import wrdata  # noqa: E402

FULL_SCALE = 63 / 64 * 10e-6
VDD = 1.2
EDGE = 20e-6
RAMP = 1e-6
PIN = 0.5
STEP = 2e-9


def overshoot(height, tau):
    return lambda after: FULL_SCALE * (1 + height * np.exp(-after / tau))


def rising(tau):
    return lambda after: FULL_SCALE * (1 - np.exp(-after / tau))


def record(enable_current, ramp_current, stop=40e-6, step=STEP, en_edge=EDGE, ramp_edge=EDGE):
    time = np.arange(0, stop + step / 2, step)
    en = np.where(time > en_edge, VDD, 0.0)
    supply = np.clip((time - ramp_edge) / RAMP, 0, 1) * VDD
    iout_enable = np.where(time > en_edge, enable_current(np.maximum(time - en_edge, 0)), 0.0)
    iout_ramp = np.where(time > ramp_edge, ramp_current(np.maximum(time - ramp_edge, 0)), 0.0)
    pin = np.full_like(time, PIN)
    return time, [iout_enable, en, pin, iout_ramp, supply, pin.copy()]


def write(path, time, signals):
    with open(path, "w") as handle:
        for moment, row in zip(time, zip(*signals)):
            handle.write("".join(f" {moment:.10e} {value:.8e}" for value in row) + " \n")
    return path


def measure(tmp_path, *arguments, **keywords):
    return enable.measure(write(tmp_path / "enable.dat", *record(*arguments, **keywords)))


def band_time(height, tau):
    return tau * math.log(height * 63 / 0.5) * 1e6


def first_sample(height, tau):
    """Overshoot in % at the first sample after the event, where the record has its peak."""
    return 100 * height * math.exp(-STEP / tau)


# KNOWN RESPONSES
def test_overshoot_of_each_event(tmp_path):
    figures, _ = measure(tmp_path, overshoot(0.4, 0.3e-6), overshoot(0.05, 0.6e-6))
    assert figures["enable_peak_pct"] == pytest.approx(first_sample(0.4, 0.3e-6), rel=1e-4)
    assert figures["enable_settle_us"] == pytest.approx(band_time(0.4, 0.3e-6), rel=2e-3)
    assert figures["ramp_peak_pct"] == pytest.approx(first_sample(0.05, 0.6e-6), rel=1e-4)
    assert figures["ramp_settle_us"] == pytest.approx(band_time(0.05, 0.6e-6) + 1e-3, rel=2e-3)
    assert figures["enable_pin_v"] == pytest.approx(PIN)


def test_rising_response_has_no_peak(tmp_path):
    figures, _ = measure(tmp_path, rising(0.4e-6), rising(0.4e-6))
    assert figures["enable_peak_pct"] == 0
    assert figures["enable_settle_us"] == pytest.approx(band_time(1, 0.4e-6), rel=2e-3)


def test_ramp_is_timed_from_its_start(tmp_path):
    late, _ = measure(tmp_path, rising(0.4e-6), rising(0.4e-6), ramp_edge=25e-6)
    assert late["ramp_settle_us"] == pytest.approx(band_time(1, 0.4e-6) + 1e-3, rel=2e-3)


@pytest.mark.parametrize("first, second", [(0.3, 0.1), (0.1, 0.3)])
def test_higher_bump_wins_in_either_order(tmp_path, first, second):
    def current(after):
        bumps = first * np.exp(-after / 0.2e-6) + second * np.exp(-np.maximum(after - 2e-6, 0) / 0.2e-6) * (after > 2e-6)
        return FULL_SCALE * (1 + bumps)
    figures, _ = measure(tmp_path, current, current)
    assert figures["enable_peak_pct"] == pytest.approx(30, abs=0.4)
    assert figures["ramp_peak_pct"] == pytest.approx(30, abs=0.4)
    assert figures["enable_settle_us"] == pytest.approx(2 + band_time(second, 0.2e-6), rel=2e-3)


# UNJUDGED RECORDS
def test_falling_enable_fails(tmp_path):
    time, signals = record(rising(0.4e-6), rising(0.4e-6))
    signals[1] = VDD - signals[1]
    with pytest.raises(wrdata.InputError, match="EN starts high"):
        enable.measure(write(tmp_path / "enable.dat", time, signals))


def test_supply_not_from_zero_fails(tmp_path):
    time, signals = record(rising(0.4e-6), rising(0.4e-6))
    signals[4] = np.maximum(signals[4], 0.5)
    with pytest.raises(wrdata.InputError, match="not from 0"):
        enable.measure(write(tmp_path / "enable.dat", time, signals))


def test_pin_still_moving_fails(tmp_path):
    time, signals = record(rising(0.4e-6), rising(0.4e-6))
    signals[2] = PIN + 0.1 * time / EDGE
    with pytest.raises(wrdata.InputError, match="idle time too short"):
        enable.measure(write(tmp_path / "enable.dat", time, signals))


def test_slow_response_fails(tmp_path):
    with pytest.raises(wrdata.InputError, match="too short"):
        measure(tmp_path, rising(8e-6), rising(0.4e-6))


def test_dead_output_fails(tmp_path):
    with pytest.raises(wrdata.InputError, match="not positive"):
        measure(tmp_path, rising(0.4e-6), lambda after: 0 * after)


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:500] + [lines[500].replace("e", "?", 2)] + lines[501:],
    lambda lines: lines[:500] + [" ".join(lines[500].split()[:5])] + lines[501:],
    lambda lines: lines[:500] + [lines[501], lines[500]] + lines[502:],
    lambda lines: [],
], ids=["token", "columns", "time", "empty"])
def test_garbled_file_fails(tmp_path, damage):
    path = write(tmp_path / "enable.dat", *record(rising(0.4e-6), rising(0.4e-6)))
    path.write_text("\n".join(damage(path.read_text().splitlines())))
    with pytest.raises(wrdata.InputError):
        enable.measure(path)


# COMMAND LINE
def run(*arguments, cwd=None):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "enable.py"), *map(str, arguments)],
                          capture_output=True, text=True, cwd=cwd)


def test_command_prints_figures(tmp_path):
    result = run(write(tmp_path / "enable.dat", *record(overshoot(0.4, 0.3e-6), rising(0.4e-6))))
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["enable_peak_pct"]) == pytest.approx(first_sample(0.4, 0.3e-6), rel=1e-4)
    assert float(figures["ramp_peak_pct"]) == 0
    assert set(figures) == {f"{event}_{figure}" for event in ("enable", "ramp") for figure in ("peak_pct", "settle_us", "pin_v")}


@pytest.mark.parametrize("arguments", [["absent.dat"], []])
def test_command_fails_without_input(tmp_path, arguments):
    write(tmp_path / "enable.dat", *record(rising(0.4e-6), rising(0.4e-6)))
    result = run(*arguments, cwd=tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
