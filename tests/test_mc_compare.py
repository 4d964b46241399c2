import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "design"))

import mc_compare  # noqa: E402

UNIT = 10e-6 / 64


def write_sample(folder, msb_error):
    codes = np.arange(64)
    weights = np.array([1, 2, 4, 8, 16, 32 + msb_error]) * UNIT
    iout = ((codes[:, None] >> np.arange(6)) & 1) @ weights
    folder.mkdir(parents=True)
    with open(folder / "lin.dat", "w") as handle:
        for code, current in zip(codes, iout):
            handle.write(f" {code:.8e} {current:.8e} {code:.8e} {10e-6:.8e} \n")
    return folder / "lin.dat"


# KNOWN SPREAD
def test_msb_spread_from_samples(tmp_path):
    errors = [-0.2, 0.0, 0.2, 0.1, -0.1]
    paths = [write_sample(tmp_path / f"s_sample_{n}", error) for n, error in enumerate(errors)]
    dnl, inl = mc_compare.sample_curves(paths)
    # With the end-point line, an MSB weight error e gives DNL(32) of about e and INL(32) of about e/2.
    assert np.std(dnl[:, 31], ddof=1) == pytest.approx(np.std(errors, ddof=1), rel=0.05)
    assert np.std(inl[:, 32], ddof=1) == pytest.approx(np.std(errors, ddof=1) / 2, rel=0.05)
    assert np.std(dnl[:, 15], ddof=1) < 0.01


# BAD INPUT
def test_too_few_samples(tmp_path):
    paths = [write_sample(tmp_path / f"s_sample_{n}", 0.1) for n in range(2)]
    with pytest.raises(ValueError):
        mc_compare.sample_curves(paths)


def test_garbled_sample(tmp_path):
    paths = [write_sample(tmp_path / f"s_sample_{n}", 0.1) for n in range(3)]
    paths[1].write_text("not a number\n")
    with pytest.raises(mc_compare.wrdata.InputError):
        mc_compare.sample_curves(paths)


def test_missing_run_fails(tmp_path):
    assert mc_compare.main([str(tmp_path / "absent")]) == 1
