import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import function_check  # noqa: E402
import wrdata  # noqa: E402

VDD = 1.2
LSB = 10e-6 / 64
TAU = 50e-9
EDGE = 1e-9
STAGGER = 0.3e-9   # each pin switches this much after the one before, to leave short glitch states
DELAY = 2.5e-9     # the outputs move once every pin has switched
WALK = [0, 1, 2, 3, 4, 7, 8, 15, 16, 31, 32, 63, 32, 31, 16, 15, 8, 7, 4, 3, 2, 1, 0, 63]


def plan(walk=WALK, first_low=True, last_low=True):
    steps = [(0, 0, 3e-6)] if first_low else []
    steps += [(1, code, 2e-6) for code in walk]
    if last_low:
        steps.append((0, walk[-1], 3e-6))
    return steps


def record(steps, current=None, node=None, iout_off=20e-12, idd_off=0.2e-6):
    current = current or (lambda code, index: code * LSB)
    node = node or (lambda index: 0.5e-3)
    leak = idd_off if callable(idd_off) else (lambda index: idd_off)
    starts = np.concatenate(([0], np.cumsum([step[2] for step in steps])[:-1]))
    stop = sum(step[2] for step in steps)
    time = np.union1d(np.arange(0, stop, 20e-9), (starts[:, None] + np.arange(0, 4e-9, 0.05e-9)).ravel())
    index = np.searchsorted(starts, time, side="right") - 1
    since = time - starts[index]

    # TARGETS PER STEP
    targets = []
    for number, (enabled, code, _) in enumerate(steps):
        if enabled:
            targets.append((current(code, number), 30e-6, node(number)))
        else:
            targets.append((iout_off, leak(number), 30e-3))
    targets = np.array(targets)
    previous = np.vstack((targets[:1], targets[:-1]))
    decay = np.exp(-np.maximum(since - DELAY, 0) / TAU)[:, None]
    analog = targets[index] + (previous[index] - targets[index]) * decay

    # PIN VOLTAGES
    levels = np.array([[enabled] + [(code >> bit) & 1 for bit in range(6)] for enabled, code, _ in steps]) * VDD
    earlier = np.vstack((levels[:1], levels[:-1]))
    ramps = np.clip((since[:, None] - np.arange(7) * STAGGER) / EDGE, 0, 1)
    pins = earlier[index] + (levels[index] - earlier[index]) * ramps

    return time, np.hstack((analog, pins))


def write(path, time, signals):
    with open(path, "w") as handle:
        for moment, row in zip(time, signals):
            handle.write("".join(f" {moment:.8e} {value:.8e}" for value in row) + " \n")
    return path


def check(tmp_path, steps, temp=27, **keywords):
    path = write(tmp_path / "func.dat", *record(steps, **keywords))
    return function_check.measure(path, vdd=VDD, temp=temp)


# KNOWN WALKS
def test_ideal_walk(tmp_path):
    figures, notes = check(tmp_path, plan())
    assert figures["error_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["node_difference_mv"] == pytest.approx(0.5, abs=1e-6)
    assert figures["iout_off_na"] == pytest.approx(0.02, abs=1e-6)
    assert figures["idd_off_ua"] == pytest.approx(0.2, abs=1e-6)
    assert notes[0].startswith("24 settled steps with EN high, 2 with EN low")


def test_offset_shows(tmp_path):
    figures, _ = check(tmp_path, plan(), current=lambda code, index: code * LSB + 1e-6)
    # The line runs from zero to the code-63 current, so code 0 is off by 1 uA in LSB of that line.
    assert figures["error_lsb"] == pytest.approx(63e-6 / (63 * LSB + 1e-6), rel=1e-6)


def test_gain_alone_does_not_show(tmp_path):
    figures, _ = check(tmp_path, plan(), current=lambda code, index: code * LSB * 0.97)
    assert figures["error_lsb"] == pytest.approx(0, abs=1e-6)


@pytest.mark.parametrize("errors", [{4: 0.3, 31: -0.45}, {4: -0.45, 31: 0.3}, {4: 0.45, 31: -0.3}, {4: -0.3, 31: 0.45}])
def test_worst_error_in_either_order(tmp_path, errors):
    figures, _ = check(tmp_path, plan(), current=lambda code, index: (code + errors.get(code, 0)) * LSB)
    assert figures["error_lsb"] == pytest.approx(0.45, abs=1e-6)


@pytest.mark.parametrize("differences", [{3: 2e-3, 15: -3e-3}, {3: -3e-3, 15: 2e-3}])
def test_worst_node_difference_in_either_order(tmp_path, differences):
    figures, _ = check(tmp_path, plan(), node=lambda index: differences.get(index, 0.5e-3))
    assert figures["node_difference_mv"] == pytest.approx(3, abs=1e-6)


# POWER DOWN
def test_dac_that_ignores_en_fails(tmp_path):
    figures, notes = check(tmp_path, plan(), iout_off=63 * LSB, idd_off=29e-6)
    assert figures["error_lsb"] == 99
    assert figures["idd_off_ua"] == pytest.approx(29, abs=1e-6)
    assert any("IDD" in note for note in notes)


@pytest.mark.parametrize("temp, failing", [(27, True), (-40, True), (125, False)])
def test_iout_leak_limit_follows_temperature(tmp_path, temp, failing):
    figures, _ = check(tmp_path, plan(), temp=temp, iout_off=5e-9)
    assert (figures["error_lsb"] == 99) == failing


def test_idd_leak_limit_when_hot(tmp_path):
    figures, notes = check(tmp_path, plan(), temp=125, idd_off=6e-6)
    assert figures["error_lsb"] == 99
    assert any("5 uA" in note for note in notes)


def test_hot_leak_within_limit(tmp_path):
    figures, _ = check(tmp_path, plan(), temp=125, iout_off=15e-9, idd_off=4e-6)
    assert figures["error_lsb"] < 1


def test_worst_leak_in_either_order(tmp_path):
    for first, last in [(0.3e-6, 0.6e-6), (0.6e-6, 0.3e-6)]:
        figures, _ = check(tmp_path, plan(), idd_off=lambda index: first if index == 0 else last)
        assert figures["idd_off_ua"] == pytest.approx(0.6, abs=1e-6)


# INCOMPLETE WALKS
@pytest.mark.parametrize("steps, message", [
    (plan(last_low=False), "after EN falls"),
    (plan(first_low=False), "before EN rises"),
    (plan(walk=WALK[:11]), "code 63"),
    (plan(walk=[code for code in WALK if code]), "code 0"),
    ([(0, 0, 3e-6), (0, 5, 3e-6)], "no step with EN high"),
])
def test_incomplete_walk_fails(tmp_path, steps, message):
    with pytest.raises(wrdata.InputError, match=message):
        check(tmp_path, steps)


# BAD INPUT
@pytest.mark.parametrize("damage", [
    lambda lines: lines[:300] + [lines[300].replace("e", "#", 1)] + lines[301:],
    lambda lines: lines[:300] + [" ".join(lines[300].split()[:18])] + lines[301:],
    lambda lines: lines[:-1] + [lines[-1][:100]],
    lambda lines: [],
], ids=["token", "columns", "cut", "empty"])
def test_garbled_file_fails(tmp_path, damage):
    path = write(tmp_path / "func.dat", *record(plan()))
    path.write_text("\n".join(damage(path.read_text().splitlines())))
    with pytest.raises(wrdata.InputError):
        function_check.measure(path, vdd=VDD, temp=27)


def test_settings_come_from_the_environment(tmp_path, monkeypatch):
    path = write(tmp_path / "func.dat", *record(plan(), iout_off=5e-9))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "125")
    assert function_check.measure(path)[0]["error_lsb"] < 1
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    assert function_check.measure(path)[0]["error_lsb"] == 99
    assert function_check.measure(path, temp=125)[0]["error_lsb"] < 1


@pytest.mark.parametrize("missing", ["SIGNOFF_VDD", "SIGNOFF_TEMP"])
def test_missing_setting_fails(tmp_path, monkeypatch, missing):
    path = write(tmp_path / "func.dat", *record(plan()))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.delenv(missing)
    with pytest.raises(wrdata.InputError, match=missing):
        function_check.measure(path)


# COMMAND LINE
def run(*arguments, environment=None):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "function_check.py"), *map(str, arguments)],
                          capture_output=True, text=True, env=environment)


def test_command_prints_figures(tmp_path):
    path = write(tmp_path / "func.dat", *record(plan(), idd_off=29e-6))
    result = run(path, "--vdd", VDD, "--temp", 27)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(figures) == {"error_lsb", "node_difference_mv", "iout_off_na", "idd_off_ua"}
    assert float(figures["error_lsb"]) == 99
    assert "IDD" in result.stdout


def test_command_fails_without_temperature(tmp_path):
    path = write(tmp_path / "func.dat", *record(plan()))
    result = run(path, "--vdd", VDD, environment={"PATH": "/usr/bin:/bin"})
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "SIGNOFF_TEMP" in result.stderr
