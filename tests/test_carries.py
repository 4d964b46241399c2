import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import carries  # noqa: E402
import wrdata  # noqa: E402

FULL_SCALE = 9.8e-6
LSB = FULL_SCALE / 63
VG = 0.58
TAU = 10e-9
WIDTH = 0.4e-6
STEPS = ["63:32@6e-6", "32:31@16e-6", "31:32@26e-6"]
EDGES = {"63_32": 6e-6, "32_31": 16e-6, "31_32": 26e-6}


def bump(after, width=WIDTH):
    """Zero at the edge, peak 1 at one width, area e times the width."""
    shifted = after / width
    return shifted * np.exp(1 - shifted)


def band_exit(size, width=WIDTH):
    """Time after the edge at which size * bump falls back to 0.5 on its tail."""
    low, high = width, 40 * width
    for _ in range(100):
        middle = (low + high) / 2
        low, high = (middle, high) if size * bump(middle, width) > 0.5 else (low, middle)
    return low


# Each step: (from, to, bump in LSB, VG dip in V); a negative bump moves IOUT down.
SHAPES = {"63_32": (63, 32, 40.0, 0.098), "32_31": (32, 31, -11.0, 0.127), "31_32": (31, 32, -8.0, 0.060)}


def record(shapes=SHAPES, stop=36e-6, step=2e-9, full_scale=FULL_SCALE):
    time = np.arange(0, stop + step / 2, step)
    lsb = full_scale / 63
    iout = np.full_like(time, full_scale)
    vg = np.full_like(time, VG)
    for name, edge in EDGES.items():
        start, end, size, dip = shapes[name]
        after = np.maximum(time - edge, 0)
        inside = time > edge
        iout[inside] = lsb * (end + (start - end) * np.exp(-after[inside] / TAU) + size * bump(after[inside]))
        vg[inside] = VG - dip * bump(after[inside], 0.1e-6)
    return time, iout, vg


def write(path, time, iout, vg):
    with open(path, "w") as handle:
        for row in zip(time, iout, time, vg):
            handle.write("".join(f" {value:.10e}" for value in row) + " \n")
    return path


def measure(tmp_path, steps=STEPS, **keywords):
    return carries.measure(write(tmp_path / "carries.dat", *record(**keywords)), steps)


# KNOWN RESPONSES
def test_known_steps(tmp_path):
    figures, _ = measure(tmp_path)

    # 63 to 32 rises to 72, 9 LSB above where it started
    assert figures["wrong_way_63_32_lsb"] == pytest.approx(9, abs=0.05)
    assert figures["glitch_peak_63_32_lsb"] == pytest.approx(9, abs=0.05)
    assert figures["excursion_63_32_lsb"] == figures["glitch_peak_63_32_lsb"]
    assert figures["settle_63_32_us"] == pytest.approx(band_exit(40) * 1e6, rel=2e-3)
    assert figures["glitch_impulse_63_32_lsb_us"] == pytest.approx((40 * np.e * WIDTH + 31 * TAU) * 1e6, rel=2e-3)

    # 32 to 31 undershoots its final value by 11 LSB and never moves up
    assert figures["glitch_peak_32_31_lsb"] == pytest.approx(11, abs=0.05)
    assert figures["excursion_32_31_lsb"] == figures["glitch_peak_32_31_lsb"]
    assert figures["wrong_way_32_31_lsb"] == 0
    assert figures["settle_32_31_us"] == pytest.approx(band_exit(11) * 1e6, rel=2e-3)
    assert figures["glitch_impulse_32_31_lsb_us"] == pytest.approx((-11 * np.e * WIDTH + TAU) * 1e6, rel=2e-3)

    # 31 to 32 falls 8 LSB below its final value, 7 below code 31
    assert figures["wrong_way_31_32_lsb"] == pytest.approx(7, abs=0.05)
    assert figures["glitch_peak_31_32_lsb"] == pytest.approx(7, abs=0.05)
    assert figures["excursion_31_32_lsb"] == figures["glitch_peak_31_32_lsb"]
    assert figures["settle_31_32_us"] == pytest.approx(band_exit(8) * 1e6, rel=2e-3)
    assert figures["glitch_impulse_31_32_lsb_us"] == pytest.approx((-8 * np.e * WIDTH - TAU) * 1e6, rel=2e-3)

    assert figures["vg_dip_63_32_mv"] == pytest.approx(98, abs=0.05)
    assert figures["vg_dip_32_31_mv"] == pytest.approx(127, abs=0.05)
    assert figures["vg_dip_31_32_mv"] == pytest.approx(60, abs=0.05)


def test_bump_inside_the_span_is_no_glitch(tmp_path):
    shapes = dict(SHAPES, **{"63_32": (63, 32, 20.0, 0.098)})
    figures, _ = measure(tmp_path, shapes=shapes)
    assert figures["glitch_peak_63_32_lsb"] == pytest.approx(0, abs=1e-3)
    assert figures["settle_63_32_us"] == pytest.approx(band_exit(20) * 1e6, rel=2e-3)


def test_lsb_follows_the_full_scale(tmp_path):
    half = dict(SHAPES, **{"31_32": (31, 32, -16.0, 0.060)})
    figures, _ = measure(tmp_path, shapes=half, full_scale=FULL_SCALE / 2)
    assert figures["wrong_way_31_32_lsb"] == pytest.approx(15, abs=0.05)


@pytest.mark.parametrize("first, second", [(0.127, 0.030), (0.030, 0.127)])
def test_each_dip_stays_in_its_own_step(tmp_path, first, second):
    shapes = dict(SHAPES, **{"32_31": (32, 31, -11.0, first), "31_32": (31, 32, -8.0, second)})
    figures, _ = measure(tmp_path, shapes=shapes)
    assert figures["vg_dip_32_31_mv"] == pytest.approx(first * 1e3, abs=0.05)
    assert figures["vg_dip_31_32_mv"] == pytest.approx(second * 1e3, abs=0.05)


@pytest.mark.parametrize("first, second", [(-11.0, -3.0), (-3.0, -11.0)])
def test_each_glitch_stays_in_its_own_step(tmp_path, first, second):
    shapes = dict(SHAPES, **{"32_31": (32, 31, first, 0.1), "31_32": (31, 32, second, 0.1)})
    figures, _ = measure(tmp_path, shapes=shapes)
    assert figures["glitch_peak_32_31_lsb"] == pytest.approx(-first, abs=0.05)
    assert figures["wrong_way_31_32_lsb"] == pytest.approx(-second - 1, abs=0.05)


@pytest.mark.parametrize("behind, past", [(6.0, 2.0), (2.0, 6.0)])
def test_excursion_is_the_larger_side(tmp_path, behind, past):
    time, iout, vg = record(dict(SHAPES, **{"31_32": (31, 32, 0.0, 0.06)}))
    after = np.maximum(time - EDGES["31_32"], 0)
    iout -= (behind + 1) * LSB * bump(after, 0.05e-6)
    iout += past * LSB * bump(np.maximum(after - 1e-6, 0), 0.05e-6)
    figures, _ = carries.measure(write(tmp_path / "carries.dat", time, iout, vg), STEPS)
    assert figures["wrong_way_31_32_lsb"] == pytest.approx(behind, abs=0.05)
    assert figures["excursion_31_32_lsb"] == pytest.approx(max(behind, past), abs=0.05)


# UNJUDGED RECORDS
def test_steps_out_of_order_with_the_deck_fail(tmp_path):
    with pytest.raises(wrdata.InputError, match="measures"):
        measure(tmp_path, steps=["63:31@6e-6", "31:32@16e-6", "32:31@26e-6"])


def test_steps_that_do_not_chain_fail(tmp_path):
    with pytest.raises(wrdata.InputError, match="followed"):
        measure(tmp_path, steps=["63:32@6e-6", "31:32@16e-6", "32:31@26e-6"])


def test_without_a_code_63_hold_fails(tmp_path):
    with pytest.raises(wrdata.InputError, match="code 63"):
        measure(tmp_path, steps=["32:31@16e-6", "31:32@26e-6"])


def test_edge_outside_the_record_fails(tmp_path):
    with pytest.raises(wrdata.InputError, match="outside"):
        measure(tmp_path, steps=["63:32@6e-6", "32:31@16e-6", "31:32@40e-6"])


def test_step_that_has_not_settled_fails(tmp_path):
    shapes = dict(SHAPES, **{"31_32": (31, 32, -8.0, 0.06)})
    time, iout, vg = record(shapes)
    iout[time > 35e-6] += 2 * LSB
    with pytest.raises(wrdata.InputError):
        carries.measure(write(tmp_path / "carries.dat", time, iout, vg), STEPS)


def test_unsettled_full_scale_fails(tmp_path):
    time, iout, vg = record()
    iout[(time > 5.8e-6) & (time < 6e-6)] += 1 * LSB
    with pytest.raises(wrdata.InputError, match="code-63"):
        carries.measure(write(tmp_path / "carries.dat", time, iout, vg), STEPS)


@pytest.mark.parametrize("text", ["63-32@6e-6", "63:32", "63:63@6e-6", "64:32@6e-6"])
def test_garbled_step_fails(tmp_path, text):
    with pytest.raises(wrdata.InputError):
        measure(tmp_path, steps=[text])


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:500] + [lines[500].replace("e", "?", 2)] + lines[501:],
    lambda lines: lines[:500] + [" ".join(lines[500].split()[:3])] + lines[501:],
    lambda lines: lines[:500] + [lines[501], lines[500]] + lines[502:],
    lambda lines: [],
], ids=["token", "columns", "time", "empty"])
def test_garbled_file_fails(tmp_path, damage):
    path = write(tmp_path / "carries.dat", *record())
    path.write_text("\n".join(damage(path.read_text().splitlines())))
    with pytest.raises(wrdata.InputError):
        carries.measure(path, STEPS)


# COMMAND LINE
def run(*arguments, cwd=None):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "carries.py"), *map(str, arguments)],
                          capture_output=True, text=True, cwd=cwd)


def test_command_prints_figures(tmp_path):
    path = write(tmp_path / "carries.dat", *record())
    result = run(path, "--steps", *STEPS)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["wrong_way_31_32_lsb"]) == pytest.approx(7, abs=0.05)
    assert len(figures) == 18


@pytest.mark.parametrize("arguments", [["absent.dat", "--steps", *STEPS], ["carries.dat"]])
def test_command_fails_without_input(tmp_path, arguments):
    write(tmp_path / "carries.dat", *record())
    result = run(*arguments, cwd=tmp_path)
    assert result.returncode != 0
    assert " = " not in result.stdout
