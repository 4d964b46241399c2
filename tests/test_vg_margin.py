import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests"))

from test_loopgain import write  # noqa: E402

SCRIPT = ROOT / "measure" / "vg_margin.py"


def single_pole(frequency, dc_gain, pole_hz):
    return dc_gain / (1 + 1j * frequency / pole_hz)


def run(*paths):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines() if " = " in line)


def test_bus_and_heavy_bus_get_their_own_names(tmp_path):
    frequency = np.logspace(0, 9, 451)
    bus = write(tmp_path / "vg_0.dat", frequency, single_pole(frequency, 300, 3e3))
    heavy = write(tmp_path / "vg_184p.dat", frequency, single_pole(frequency, 300, 5e2))
    result = run(bus, heavy)
    assert result.returncode == 0, result.stderr
    found = figures(result.stdout)
    assert abs(float(found["pm_deg"]) - 90) < 1
    assert abs(float(found["pm_220p_deg"]) - 90) < 1
    assert float(found["ugf_hz"]) > 5 * float(found["ugf_220p_hz"])


def test_missing_heavy_run_fails(tmp_path):
    frequency = np.logspace(0, 9, 451)
    bus = write(tmp_path / "vg_0.dat", frequency, single_pole(frequency, 300, 3e3))
    result = run(bus, tmp_path / "vg_184p.dat")
    assert result.returncode != 0
    assert "pm_220p_deg" not in result.stdout
    assert "pm_deg" not in result.stdout
