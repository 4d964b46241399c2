import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import droop  # noqa: E402
import wrdata  # noqa: E402

FULL_SCALE = 9.8e-6
LSB = FULL_SCALE / 63
WIDTH = 20e-9
HOLD = 5e-6
EVENTS = ["63:down@5e-6", "63:up@10e-6", "32:down@25e-6", "32:up@30e-6"]
EDGES = {"63_down": 5e-6, "63_up": 10e-6, "32_down": 25e-6, "32_up": 30e-6}

# Each event: (level after the step in LSB, deviation of the bump in LSB)
SHAPES = {"63_down": (62.96, -14.0), "63_up": (63.0, 16.0), "32_down": (31.95, -9.0), "32_up": (32.0, 12.0)}


def bump(after, width=WIDTH):
    shifted = after / width
    return shifted * np.exp(1 - shifted)


def band_exit(size, width=WIDTH):
    low, high = width, 40 * width
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if abs(size) * bump(middle, width) > 0.5 else (low, middle)
    return low


def record(shapes=SHAPES, extra=None, stop=35e-6, step=1e-9):
    time = np.arange(0, stop + step / 2, step)
    level = np.where(time < 15e-6, 63.0, 32.0)
    iout = level * LSB
    for name, edge in EDGES.items():
        final, size = shapes[name]
        after = time - edge
        inside = (after > 0) & (after < HOLD)
        iout[inside] = LSB * (final + size * bump(after[inside]))
        if extra and name in extra:
            iout[inside] += LSB * extra[name] * bump(np.maximum(after[inside] - 300e-9, 0))
    return time, iout


def write(path, time, iout):
    with open(path, "w") as handle:
        for row in zip(time, iout):
            handle.write("".join(f" {value:.10e}" for value in row) + " \n")
    return path


def measure(tmp_path, events=EVENTS, **keywords):
    return droop.measure(write(tmp_path / "droop.dat", *record(**keywords)), events, HOLD)


# KNOWN RESPONSES
def test_known_deviations(tmp_path):
    figures, _ = measure(tmp_path)
    for name, (_, size) in SHAPES.items():
        assert figures[f"deviation_{name}_lsb"] == pytest.approx(size, abs=0.01)
        assert figures[f"swing_{name}_lsb"] == pytest.approx(abs(size), abs=0.01)
        assert figures[f"recovery_{name}_us"] == pytest.approx(band_exit(size) * 1e6, rel=2e-3)


def test_small_deviation_recovers_at_once(tmp_path):
    shapes = dict(SHAPES, **{"32_up": (32.0, 0.3)})
    figures, _ = measure(tmp_path, shapes=shapes)
    assert figures["deviation_32_up_lsb"] == pytest.approx(0.3, abs=0.01)
    assert figures["recovery_32_up_us"] < 0.01


@pytest.mark.parametrize("first, later, worst", [(-14.0, 6.0, -14.0), (-4.0, 8.0, 8.0)])
def test_larger_swing_wins_in_either_order(tmp_path, first, later, worst):
    shapes = dict(SHAPES, **{"63_down": (62.96, first)})
    figures, _ = measure(tmp_path, shapes=shapes, extra={"63_down": later})
    assert figures["deviation_63_down_lsb"] == pytest.approx(worst, abs=0.05)
    assert figures["swing_63_down_lsb"] == pytest.approx(abs(worst), abs=0.05)


# UNJUDGED RECORDS
def test_events_closer_than_the_hold_fail(tmp_path):
    with pytest.raises(wrdata.InputError, match="closer"):
        measure(tmp_path, events=["63:down@5e-6", "63:up@8e-6"])


def test_hold_past_the_record_fails(tmp_path):
    with pytest.raises(wrdata.InputError, match="fit"):
        measure(tmp_path, events=EVENTS[:3] + ["32:up@31e-6"])


def test_without_code_63_fails(tmp_path):
    with pytest.raises(wrdata.InputError, match="code 63"):
        measure(tmp_path, events=EVENTS[2:])


def test_repeated_event_fails(tmp_path):
    with pytest.raises(wrdata.InputError, match="share"):
        measure(tmp_path, events=["63:down@5e-6", "63:down@10e-6"])


def test_unsettled_before_a_step_fails(tmp_path):
    time, iout = record()
    iout[(time > 24.8e-6) & (time < 25e-6)] += LSB
    with pytest.raises(wrdata.InputError, match="before the step"):
        droop.measure(write(tmp_path / "droop.dat", time, iout), EVENTS, HOLD)


def test_unrecovered_step_fails(tmp_path):
    time, iout = record()
    iout[(time > 9.7e-6) & (time < 10e-6)] += 0.4 * LSB
    with pytest.raises(wrdata.InputError):
        droop.measure(write(tmp_path / "droop.dat", time, iout), EVENTS, HOLD)


@pytest.mark.parametrize("text", ["63:fall@5e-6", "63:down", "0:down@5e-6", "64:up@5e-6"])
def test_garbled_event_fails(tmp_path, text):
    with pytest.raises(wrdata.InputError):
        measure(tmp_path, events=[text])


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:500] + [lines[500].replace("e", "?", 2)] + lines[501:],
    lambda lines: lines[:500] + [lines[500].split()[0]] + lines[501:],
    lambda lines: lines[:500] + [lines[501], lines[500]] + lines[502:],
    lambda lines: [],
], ids=["token", "columns", "time", "empty"])
def test_garbled_file_fails(tmp_path, damage):
    path = write(tmp_path / "droop.dat", *record())
    path.write_text("\n".join(damage(path.read_text().splitlines())))
    with pytest.raises(wrdata.InputError):
        droop.measure(path, EVENTS, HOLD)


# COMMAND LINE
def run(*arguments, cwd=None):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "droop.py"), *map(str, arguments)],
                          capture_output=True, text=True, cwd=cwd)


def test_command_prints_figures(tmp_path):
    path = write(tmp_path / "droop.dat", *record())
    result = run(path, "--events", *EVENTS, "--hold", HOLD)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["deviation_63_up_lsb"]) == pytest.approx(16, abs=0.01)
    assert len(figures) == 12


@pytest.mark.parametrize("arguments", [["absent.dat", "--events", *EVENTS, "--hold", HOLD],
                                       ["droop.dat", "--hold", HOLD]])
def test_command_fails_without_input(tmp_path, arguments):
    write(tmp_path / "droop.dat", *record())
    result = run(*arguments, cwd=tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
