import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))

import predictor  # noqa: E402


def coefficients(level=30.0):
    levels, positions, gain, branch = predictor.sensitivities(level)
    names, table = predictor.code_coefficients(gain, positions)
    dnl, inl = predictor.linearity_coefficients(table, branch.sum() / 63)
    return names, dnl, inl, branch, levels


# LADDER

def test_nominal_division_is_binary():
    _, _, _, branch, levels = coefficients()
    assert branch / branch[0] == pytest.approx([1, 2, 4, 8, 16, 32], rel=1e-12)
    assert levels["n5"] == pytest.approx(15.0)
    assert levels["m0"] == pytest.approx(30.0 / 128)


def test_single_unit_error_at_msb_step():
    # An error e in the IOUTL unit of cell 5 puts 3/8 of its extra current into the
    # MSB branch and takes 1/8 from the five lower bits, so the MSB step moves by
    # 32 e (3/8 - 65/16128) LSB against the measured full scale.
    names, dnl, inl, _, _ = coefficients()
    unit = names.index("out5")
    assert dnl[31, unit] == pytest.approx(32 * (3 / 8 - 65 / 16128), rel=1e-9)
    assert dnl[30, unit] == pytest.approx(-(32 * 65 / 256) / 63, rel=1e-9)
    assert inl[31, unit] == pytest.approx(-31 * 32 * 65 / 256 / 63, rel=1e-9)
    assert inl[32, unit] == pytest.approx(12.0 - 32 * 32 * 65 / 256 / 63, rel=1e-9)


def test_uniform_error_leaves_linearity():
    _, dnl, inl, _, _ = coefficients()
    assert np.abs(dnl.sum(axis=1)).max() < 1e-9
    assert np.abs(inl.sum(axis=1)).max() < 1e-9


def test_msb_step_is_worst_and_monte_carlo_agrees():
    result = predictor.predict(8.0, 30.0, "tt_27")
    assert result["worst_dnl_code"] == 32
    assert result["w_um"] * 30.0 * result["isq_a"] == pytest.approx(2 * 8.0 * 10e-6, rel=1e-9)
    check = predictor.monte_carlo(result, 20000, 1)
    assert check["sigma_dnl_msb_lsb"] == pytest.approx(result["sigma_dnl_msb_lsb"], rel=0.03)
    assert check["sigma_inl_lsb"] == pytest.approx(result["sigma_inl_lsb"], rel=0.03)


def test_area_scaling_without_spreads():
    short = predictor.predict(4.0, 30.0, "tt_27", spreads=False)
    long = predictor.predict(8.0, 30.0, "tt_27", spreads=False)
    ratio = (long["sigma_dnl_msb_lsb"] / short["sigma_dnl_msb_lsb"]) ** 2
    assert ratio == pytest.approx(short["area_um2"] / long["area_um2"], rel=0.05)


# GARBLED INPUT

def run(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "design" / "predictor.py"), *arguments],
                          capture_output=True, text=True, timeout=60)


def test_cli_prints_result():
    result = run("--length", "8", "--inversion", "30", "--corner", "tt")
    assert result.returncode == 0, result.stderr
    assert "sigma_dnl_lsb" in result.stdout and "sigma_inl_lsb" in result.stdout


@pytest.mark.parametrize("arguments", [
    ("--length", "-8", "--inversion", "30"),
    ("--length", "20", "--inversion", "30"),
    ("--length", "8", "--inversion", "0"),
    ("--length", "8", "--inversion", "30", "--corner", "nokit"),
])
def test_bad_arguments_fail(arguments):
    assert run(*arguments).returncode != 0


def test_malformed_summary_fails(tmp_path):
    shutil.copytree(ROOT / "design" / "tables", tmp_path / "tables")
    summary = tmp_path / "tables" / "summary.csv"
    lines = summary.read_text().splitlines()
    lines[2] = lines[2].replace(",", ";", 3)
    summary.write_text("\n".join(lines) + "\n")
    assert run("--length", "8", "--inversion", "30", "--tables", str(tmp_path / "tables")).returncode != 0


def test_missing_fit_fails(tmp_path):
    shutil.copytree(ROOT / "design" / "tables", tmp_path / "tables")
    (tmp_path / "tables" / "mismatch_fit.csv").unlink()
    assert run("--length", "8", "--inversion", "30", "--tables", str(tmp_path / "tables")).returncode != 0
