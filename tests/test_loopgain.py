import math
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import loopgain  # noqa: E402
import wrdata  # noqa: E402

DRIVER_OHM = 10e3
LOAD_OHM = 40e3


def probe(gain):
    """Probe vectors of a loop with the given T, built from a gain stage of DRIVER_OHM output
    resistance into a LOAD_OHM load, so the voltage ratio alone would read 25% high."""
    ratio = DRIVER_OHM / LOAD_OHM
    stage = gain * (1 + ratio)
    load = 1 / (1 + stage + ratio)
    drive = load - 1
    node = 1 / (1 / LOAD_OHM + (1 + stage) / DRIVER_OHM)
    current = -node / LOAD_OHM
    return drive, load, current, np.zeros_like(gain)


def write(path, frequency, gain):
    vectors = []
    for vector in probe(gain):
        vectors += [np.real(vector), np.imag(vector)]
    with open(path, "w") as handle:
        for row, f in enumerate(frequency):
            handle.write("".join(f" {f:.8e} {vector[row]:.8e}" for vector in vectors) + " \n")
    return path


def sweep(start=1.0, stop=1e9, per_decade=20):
    return np.logspace(math.log10(start), math.log10(stop), int(round(per_decade * math.log10(stop / start))) + 1)


def poles(frequency, dc_gain, *corners):
    gain = dc_gain * np.ones(len(frequency), complex)
    for corner in corners:
        gain /= 1 + 1j * frequency / corner
    return gain


def measure(tmp_path, frequency, gain):
    return loopgain.measure(write(tmp_path / "lg.dat", frequency, gain))


def two_pole_crossing(dc_gain, first, second):
    # |T| = 1 is a quadratic in (f/first)^2.
    r2 = (second / first) ** 2
    u = (-(1 + 1 / r2) + math.sqrt((1 + 1 / r2) ** 2 - 4 / r2 * (1 - dc_gain ** 2))) / (2 / r2)
    ugf = first * math.sqrt(u)
    return ugf, 180 - math.degrees(math.atan(ugf / first) + math.atan(ugf / second))


# KNOWN LOOPS
def test_one_pole_loop():
    frequency = sweep()
    figures, notes = loopgain.margin(frequency, poles(frequency, 1000, 1e3))
    assert figures["pm_deg"] == pytest.approx(90 + math.degrees(math.atan(1 / math.sqrt(1000 ** 2 - 1))), abs=0.05)
    assert figures["ugf_hz"] == pytest.approx(1e3 * math.sqrt(1000 ** 2 - 1), rel=1e-3)
    assert figures["dc_loop_gain_db"] == pytest.approx(60, abs=0.01)
    assert not notes


def test_one_pole_loop_through_probe(tmp_path):
    frequency = sweep()
    figures, _ = measure(tmp_path, frequency, poles(frequency, 1000, 1e3))
    assert figures["pm_deg"] == pytest.approx(90.06, abs=0.05)
    assert figures["dc_loop_gain_db"] == pytest.approx(60, abs=0.01)


def test_two_pole_loop(tmp_path):
    frequency = sweep()
    ugf, pm = two_pole_crossing(1000, 1e3, 1e6)
    figures, _ = measure(tmp_path, frequency, poles(frequency, 1000, 1e3, 1e6))
    assert 50 < pm < 54
    assert figures["pm_deg"] == pytest.approx(pm, abs=0.2)
    assert figures["ugf_hz"] == pytest.approx(ugf, rel=0.01)


def test_lowest_crossing_is_used():
    # A resonance near 4.5 MHz lifts |T| above unity again, past the first crossing near 0.8 MHz.
    def loop(frequency):
        ratio = frequency / 4.5e6
        return poles(frequency, 1000, 1e3, 1e6) * (1 - ratio ** 2 + 2j * ratio) / (1 - ratio ** 2 + 0.02j * ratio)

    frequency = sweep(per_decade=200)
    assert np.max(np.abs(loop(frequency[frequency > 2e6]))) > 3
    figures, _ = loopgain.margin(frequency, loop(frequency))
    crossing = loop(np.array([figures["ugf_hz"]]))[0]
    assert 0.7e6 < figures["ugf_hz"] < 1e6
    assert abs(crossing) == pytest.approx(1, abs=1e-3)
    assert figures["pm_deg"] == pytest.approx(180 + math.degrees(np.angle(crossing)), abs=0.05)


# FAILING VALUES
def test_inverted_loop_fails(tmp_path):
    frequency = sweep()
    figures, notes = measure(tmp_path, frequency, -poles(frequency, 1000, 1e3, 1e6))
    assert figures["pm_deg"] == -180
    assert "not negative feedback" in notes[0]


def test_gain_below_unity_fails(tmp_path):
    frequency = sweep()
    figures, notes = measure(tmp_path, frequency, poles(frequency, 0.5, 1e3))
    assert figures["pm_deg"] == -180
    assert "ugf_hz" not in figures
    assert "not negative feedback" in notes[0]


def test_no_unity_crossing_fails(tmp_path):
    frequency = sweep(stop=1e5)
    figures, notes = measure(tmp_path, frequency, poles(frequency, 1000, 1e3))
    assert figures["pm_deg"] == -180
    assert "does not fall through unity" in notes[0]


# BAD INPUT
@pytest.mark.parametrize("damage", [
    lambda lines: lines[:-1] + [lines[-1][:50]],
    lambda lines: lines[:10] + [lines[10].replace("e", "g", 1)] + lines[11:],
    lambda lines: [" ".join(line.split()[:14]) for line in lines],
    lambda lines: lines[:3],
    lambda lines: [],
], ids=["cut", "token", "columns", "short", "empty"])
def test_garbled_file_fails(tmp_path, damage):
    frequency = sweep()
    path = write(tmp_path / "lg.dat", frequency, poles(frequency, 1000, 1e3))
    path.write_text("\n".join(damage(path.read_text().splitlines())))
    with pytest.raises(wrdata.InputError):
        loopgain.measure(path)


def test_swapped_columns_fail(tmp_path):
    frequency = sweep()
    path = write(tmp_path / "lg.dat", frequency, poles(frequency, 1000, 1e3))
    lines = []
    for line in path.read_text().splitlines():
        tokens = line.split()
        tokens[1], tokens[5] = tokens[5], tokens[1]
        lines.append(" ".join(tokens))
    path.write_text("\n".join(lines))
    with pytest.raises(wrdata.InputError, match="not 1"):
        loopgain.measure(path)


def test_probe_left_on_in_second_sweep_fails(tmp_path):
    frequency = sweep()
    path = write(tmp_path / "lg.dat", frequency, poles(frequency, 1000, 1e3))
    lines = []
    for line in path.read_text().splitlines():
        tokens = line.split()
        tokens[13] = "1.00000000e+00"
        lines.append(" ".join(tokens))
    path.write_text("\n".join(lines))
    with pytest.raises(wrdata.InputError, match="second sweep"):
        loopgain.measure(path)


# COMMAND LINE
def run(*paths):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "loopgain.py"), *map(str, paths)],
                          capture_output=True, text=True)


def figures_of(stdout):
    return [line.split(" = ") for line in stdout.splitlines() if " = " in line]


def test_command_prints_each_file(tmp_path):
    frequency = sweep()
    good = write(tmp_path / "good.dat", frequency, poles(frequency, 1000, 1e3, 1e6))
    inverted = write(tmp_path / "inverted.dat", frequency, -poles(frequency, 1000, 1e3, 1e6))
    result = run(good, inverted)
    assert result.returncode == 0
    margins = [float(value) for name, value in figures_of(result.stdout) if name == "pm_deg"]
    assert margins[1] == -180
    assert margins[0] == pytest.approx(two_pole_crossing(1000, 1e3, 1e6)[1], abs=0.2)


def test_command_prints_nothing_when_one_file_is_missing(tmp_path):
    frequency = sweep()
    good = write(tmp_path / "good.dat", frequency, poles(frequency, 1000, 1e3))
    result = run(good, tmp_path / "absent.dat")
    assert result.returncode != 0
    assert not figures_of(result.stdout)
    assert "absent.dat" in result.stderr


# TOY DECK
def test_toy_deck_matches_its_analytic_loop_gain(tmp_path):
    # Needs ngspice on the path. Any failure to run it fails the test.
    assert shutil.which("ngspice"), "ngspice is not installed"
    shutil.copy(ROOT / "tests" / "cases" / "tian_toy.sp", tmp_path)
    subprocess.run(["ngspice", "-b", "tian_toy.sp"], cwd=tmp_path, capture_output=True, check=True, timeout=60)

    frequency, values = wrdata.read(tmp_path / "tian_toy.dat", 8)
    drive, load, current = (values[:, 2 * k] + 1j * values[:, 2 * k + 1] for k in range(3))
    measured = loopgain.loop_gain(drive, load, current)
    s = 2j * np.pi * frequency
    load_impedance = 1 / (1 / 40e3 + s * 39.79e-12)
    expected = 100 / (1 + s * 1e3 * 15.9155e-9) * load_impedance / (load_impedance + 10e3)
    band = frequency < 1e7
    assert np.max(np.abs(measured[band] / expected[band] - 1)) < 1e-5

    figures, _ = loopgain.measure(tmp_path / "tian_toy.dat")
    assert figures["pm_deg"] == pytest.approx(43.74, abs=0.05)
    assert figures["dc_loop_gain_db"] == pytest.approx(20 * math.log10(abs(expected[0])), abs=0.01)
