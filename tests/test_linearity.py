import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import linearity  # noqa: E402
import wrdata  # noqa: E402

UNIT = 10e-6 / 64
IREF = 10e-6


def ladder(weights, offset=0.0):
    codes = np.arange(64)
    bits = (codes[:, None] >> np.arange(6)) & 1
    return bits @ (np.asarray(weights) * UNIT) + offset


def write(path, iout, iref=None, codes=None):
    codes = np.arange(len(iout)) if codes is None else codes
    iref = np.full(len(iout), IREF) if iref is None else iref
    with open(path, "w") as handle:
        for code, current, reference in zip(codes, iout, iref):
            handle.write(f" {code:.8e} {current:.8e} {code:.8e} {reference:.8e} \n")
    return path


def measure(tmp_path, iout, **keywords):
    return linearity.measure(write(tmp_path / "lin.dat", iout, **keywords))[0]


# KNOWN LADDERS
def test_ideal_ladder(tmp_path):
    figures = measure(tmp_path, ladder([1, 2, 4, 8, 16, 32]))
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["lsb_na"] == pytest.approx(156.25, rel=1e-6)
    assert figures["iout0_na"] == pytest.approx(0, abs=1e-9)


def test_msb_one_percent_heavy(tmp_path):
    figures = measure(tmp_path, ladder([1, 2, 4, 8, 16, 32.32]))
    # Full scale is 63.32 units, so the step into code 32 is 1.32 units of 63.32/63.
    assert figures["dnl_lsb"] == pytest.approx(1.32 * 63 / 63.32 - 1, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(31 * 0.32 / 63.32, abs=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(0.32 / 63 * 100, abs=1e-6)


def test_bits_3_and_4_swapped(tmp_path):
    # Code 16 carries 8 units and code 15 carries 23, a step of -15 units.
    figures = measure(tmp_path, ladder([1, 2, 4, 16, 8, 32]))
    assert figures["dnl_lsb"] == pytest.approx(16, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(8, abs=1e-6)


def test_offset_shows_in_gain_only(tmp_path):
    figures = measure(tmp_path, ladder([1, 2, 4, 8, 16, 32], offset=1e-6))
    assert figures["dnl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(0, abs=1e-6)
    assert figures["gain_error_pct"] == pytest.approx(1e-6 / (63 * UNIT) * 100, abs=1e-6)
    assert figures["iout0_na"] == pytest.approx(1000, rel=1e-6)


def test_gain_uses_iref_at_code_63(tmp_path):
    iref = np.full(64, 20e-6)
    iref[-1] = 10e-6
    figures = measure(tmp_path, ladder([1, 2, 4, 8, 16, 32]) * 1.02, iref=iref)
    assert figures["gain_error_pct"] == pytest.approx(2, abs=1e-6)


# WORST OF UNEQUAL ERRORS
@pytest.mark.parametrize("errors, dnl, inl", [
    ({5: 0.4, 20: -0.15, 50: -0.25}, 0.4, 0.4),
    ({5: -0.25, 20: -0.15, 50: 0.4}, 0.4, 0.4),
    ({5: -0.4, 20: 0.15, 50: 0.25}, 0.4, 0.4),
    ({5: 0.25, 20: 0.15, 50: -0.4}, 0.4, 0.4),
    ({5: 0.1, 20: 0.5, 50: -0.6}, 0.6, 0.6),
    ({5: -0.6, 20: 0.5, 50: 0.1}, 0.6, 0.6),
])
def test_worst_of_unequal_errors(tmp_path, errors, dnl, inl):
    steps = np.ones(63)
    for code, error in errors.items():
        steps[code - 1] += error
    iout = np.concatenate(([0.0], np.cumsum(steps))) * UNIT
    figures = measure(tmp_path, iout)
    assert figures["dnl_lsb"] == pytest.approx(dnl, abs=1e-6)
    assert figures["inl_lsb"] == pytest.approx(inl, abs=1e-6)


# BAD INPUT
def test_truncated_sweep_fails(tmp_path):
    with pytest.raises(wrdata.InputError, match="63 codes"):
        measure(tmp_path, ladder([1, 2, 4, 8, 16, 32])[:63])


def test_codes_out_of_order_fail(tmp_path):
    codes = np.arange(64.0)
    codes[[10, 11]] = codes[[11, 10]]
    with pytest.raises(wrdata.InputError):
        measure(tmp_path, ladder([1, 2, 4, 8, 16, 32]), codes=codes)


def test_codes_not_from_zero_fail(tmp_path):
    with pytest.raises(wrdata.InputError, match="codes 0 to 63"):
        measure(tmp_path, ladder([1, 2, 4, 8, 16, 32]), codes=np.arange(1.0, 65.0))


def test_reversed_full_scale_fails(tmp_path):
    with pytest.raises(wrdata.InputError, match="not positive"):
        measure(tmp_path, -ladder([1, 2, 4, 8, 16, 32]))


def edit(line, column, token):
    tokens = line.split()
    tokens[column] = token
    return " ".join(tokens)


@pytest.mark.parametrize("damage", [
    lambda lines: lines[:40] + [edit(lines[40], 1, "6.25x-06")] + lines[41:],
    lambda lines: lines[:40] + [" ".join(lines[40].split()[:3])] + lines[41:],
    lambda lines: lines[:-1] + [lines[-1][:20]],
    lambda lines: lines[:30] + [edit(lines[30], 2, "3.10000000e+01")] + lines[31:],
    lambda lines: lines[:30] + [edit(lines[30], 1, "nan")] + lines[31:],
    lambda lines: lines[:30] + [""] + lines[30:],
    lambda lines: [],
], ids=["token", "columns", "cut", "scale", "nan", "blank", "empty"])
def test_garbled_file_fails(tmp_path, damage):
    path = write(tmp_path / "lin.dat", ladder([1, 2, 4, 8, 16, 32]))
    path.write_text("\n".join(damage(path.read_text().splitlines())))
    with pytest.raises(wrdata.InputError):
        linearity.measure(path)


# FALLBACK COUNT
def log(path, before, after, marks=(linearity.OP_MARK, linearity.SWEEP_MARK)):
    gmin = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
    lines = (["Circuit: * KOWL linearity", marks[0]] + gmin * before + [marks[1]] + gmin * min(after, 1)
             + [linearity.INITIAL_SOLUTION] + gmin * max(after - 1, 0))
    path.write_text("\n".join(lines) + "\n")
    return path


@pytest.mark.parametrize("before, after, expected", [(0, 0, 0), (1, 1, 0), (0, 2, 2), (1, 4, 3), (2, 1, 0)])
def test_fallbacks_past_the_first_point(tmp_path, before, after, expected):
    assert linearity.fallbacks(log(tmp_path / "run.log", before, after)) == expected


def test_every_kind_of_fallback_counts(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("\n".join([linearity.OP_MARK, linearity.SWEEP_MARK, "Note: Starting true gmin stepping",
                               "Note: Starting source stepping", "Transient op started",
                               "Note: Starting spice3 gmin stepping", "Note: True gmin stepping completed"]))
    assert linearity.fallbacks(path) == 4


@pytest.mark.parametrize("marks", [(), (linearity.SWEEP_MARK,), (linearity.SWEEP_MARK, linearity.OP_MARK),
                                   (linearity.OP_MARK, linearity.SWEEP_MARK, linearity.SWEEP_MARK)],
                         ids=["none", "sweep only", "reversed", "twice"])
def test_log_without_its_marks_fails(tmp_path, marks):
    path = tmp_path / "run.log"
    path.write_text("\n".join(("Note: Starting dynamic gmin stepping",) + marks))
    with pytest.raises(wrdata.InputError):
        linearity.fallbacks(path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(wrdata.InputError, match="cannot read"):
        linearity.fallbacks(tmp_path / "absent.log")


# FIRST POINT
SOURCE = ["Note: Starting source stepping", "Note: Source stepping completed"]
TRANSIENT = ["Note: Transient op started", "Note: Transient op finished successfully"]


def first_log(path, operating_point, initial, sweep=()):
    lines = ([linearity.OP_MARK] + list(operating_point) + [linearity.SWEEP_MARK] + list(initial)
             + [linearity.INITIAL_SOLUTION, "Node  Voltage"] + list(sweep))
    path.write_text("\n".join(lines) + "\n")
    return path


def test_first_point_counts_source_and_transient(tmp_path):
    gmin = ["Note: Starting dynamic gmin stepping", "Warning: Dynamic gmin stepping failed",
            "Note: Starting true gmin stepping", "Warning: True gmin stepping failed"]
    initial = gmin + ["Note: Starting source stepping", "Warning: source stepping failed"] + TRANSIENT
    path = first_log(tmp_path / "run.log", gmin + SOURCE, initial, sweep=SOURCE + TRANSIENT)
    assert linearity.first_point_fallbacks(path) == 3


def test_gmin_stepping_alone_is_no_first_point_fallback(tmp_path):
    gmin = ["Note: Starting dynamic gmin stepping", "Note: Dynamic gmin stepping completed"]
    assert linearity.first_point_fallbacks(first_log(tmp_path / "run.log", gmin, gmin)) == 0


def test_source_stepping_counts_in_both_figures(tmp_path):
    path = first_log(tmp_path / "run.log", [], [], sweep=SOURCE)
    assert linearity.first_point_fallbacks(path) == 0
    assert linearity.fallbacks(path) == 1
    path = first_log(tmp_path / "run.log", SOURCE, SOURCE, sweep=SOURCE)
    assert linearity.first_point_fallbacks(path) == 2
    assert linearity.fallbacks(path) == 1


@pytest.mark.parametrize("lines", [
    [linearity.SWEEP_MARK, linearity.INITIAL_SOLUTION],
    [linearity.OP_MARK, linearity.INITIAL_SOLUTION],
    [linearity.OP_MARK, linearity.SWEEP_MARK] + SOURCE,
    [linearity.OP_MARK, linearity.INITIAL_SOLUTION, linearity.SWEEP_MARK],
], ids=["no operating point mark", "no sweep mark", "no initial solution", "initial solution before the sweep"])
def test_first_point_needs_its_marks(tmp_path, lines):
    path = tmp_path / "run.log"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(wrdata.InputError):
        linearity.first_point_fallbacks(path)


# COMMAND LINE
def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "measure" / "linearity.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_command_prints_figures(tmp_path):
    result = run(write(tmp_path / "lin.dat", ladder([1, 2, 4, 8, 16, 32.32])))
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert set(figures) == {"dnl_lsb", "inl_lsb", "gain_error_pct", "iout0_na", "lsb_na"}
    assert float(figures["dnl_lsb"]) == pytest.approx(1.32 * 63 / 63.32 - 1, rel=1e-5)


def test_command_prints_fallbacks_with_a_log(tmp_path):
    result = run(write(tmp_path / "lin.dat", ladder([1, 2, 4, 8, 16, 32])), "--log", log(tmp_path / "run.log", 1, 3))
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert figures["fallbacks"] == "2"
    assert figures["first_point_fallbacks"] == "0"


def test_command_fails_on_missing_file(tmp_path):
    result = run(tmp_path / "absent.dat")
    assert result.returncode != 0
    assert " = " not in result.stdout
    assert "cannot read" in result.stderr
