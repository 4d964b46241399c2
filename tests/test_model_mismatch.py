import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "measure"))

import linearity  # noqa: E402
import model_mismatch  # noqa: E402

BINARY = np.array([1, 2, 4, 8, 16, 32], dtype=float)
UNIT = 10e-6 / 64


def ladder(weights, offset=0.0):
    return model_mismatch.bit_matrix() @ np.asarray(weights) + offset


def write_sample(folder, weights):
    folder.mkdir(parents=True)
    iout = ladder(np.asarray(weights) * UNIT, 8e-9)
    with open(folder / "lin.dat", "w") as handle:
        for code, current in enumerate(iout):
            handle.write(f" {code:.8e} {current:.8e} {code:.8e} {10e-6:.8e} \n")


# WEIGHT ERRORS
def test_binary_weights_have_no_error():
    assert model_mismatch.relative_errors(BINARY / 64) == pytest.approx(np.zeros((1, 6)), abs=1e-12)


def test_msb_error_keeps_full_scale():
    weights = BINARY.copy()
    weights[5] *= 1.01
    errors = model_mismatch.relative_errors(weights)[0]
    assert errors @ BINARY == pytest.approx(0, abs=1e-12)
    assert errors[5] == pytest.approx(63 * 1.01 / 63.32 - 1, rel=1e-9)
    assert errors[0] == pytest.approx(63 / 63.32 - 1, rel=1e-9)


def test_bit_fit_recovers_weights_and_residual():
    weights = BINARY * (1 + np.array([0.01, -0.02, 0.0, 0.005, -0.003, 0.002]))
    coefficients, residual = model_mismatch.bit_fit(ladder(weights, 3.0))
    assert coefficients == pytest.approx(weights, rel=1e-9)
    assert np.abs(residual).max() < 1e-9

    bend = ladder(BINARY) + 0.2 * np.sin(np.pi * np.arange(64) / 63)
    _, residual = model_mismatch.bit_fit(bend)
    assert np.abs(residual).max() > 0.05


# DRAWS
def test_correlated_draw_statistics():
    sigma = np.array([0.01, 0.008, 0.006, 0.004, 0.003, 0.002])
    correlation = np.full((6, 6), 0.3) + 0.7 * np.eye(6)
    covariance = correlation * np.outer(sigma, sigma)
    first = model_mismatch.draw_correlated(covariance, 20000, np.random.default_rng([1, 1]))
    second = model_mismatch.draw_correlated(covariance, 20000, np.random.default_rng([1, 1]))
    assert np.array_equal(first, second)
    assert first.std(axis=0) == pytest.approx(sigma, rel=0.03)
    assert np.corrcoef(first, rowvar=False)[0, 5] == pytest.approx(0.3, abs=0.03)
    assert np.abs(first.mean(axis=0)).max() < 3 * sigma.max() / np.sqrt(20000) * 1.5


def test_predictor_draw_matches_its_own_sigma():
    width, length = model_mismatch.ladder_sizes()
    source = model_mismatch.predictor_source(width, length)
    errors = model_mismatch.draw_predictor(source, 4000, np.random.default_rng([1, 0]))
    assert np.abs(errors @ BINARY).max() < 1e-9

    # Python ladders from the drawn weights
    msb = []
    for sample in errors:
        _, dnl, _ = linearity.curves(ladder(BINARY * (1 + sample)))
        msb.append(dnl[31])
    assert np.std(msb) == pytest.approx(source["carried_sigma_dnl_msb"], rel=0.05)
    assert source["carried_sigma_dnl_msb"] == pytest.approx(source["result"]["sigma_dnl_msb_lsb"], rel=0.05)

    # the MSB unit carries the smallest relative error, the LSB the largest
    sigma = errors.std(axis=0)
    assert sigma[0] > sigma[5]


# DAC RUN
def test_dac_run_spread_from_samples(tmp_path):
    msb_errors = [-0.004, 0.002, 0.0, 0.006, -0.002, 0.001, -0.003]
    for n, error in enumerate(msb_errors):
        weights = BINARY.copy()
        weights[5] *= 1 + error
        write_sample(tmp_path / f"typ_1p20V_27C_sample_{n + 1}", weights)
    write_sample(tmp_path / "typ_1p20V_27C", BINARY * [1, 1, 1, 1, 1, 1.5])

    source = model_mismatch.dac_run_source(model_mismatch.run_paths(tmp_path))
    assert source["samples"] == len(msb_errors)
    expected = np.array([model_mismatch.relative_errors(BINARY * [1, 1, 1, 1, 1, 1 + e])[0] for e in msb_errors])
    assert np.sqrt(np.diag(source["covariance"])) == pytest.approx(expected.std(axis=0, ddof=1), rel=1e-6)
    assert source["residual_worst_lsb"] < 1e-6


def test_dac_run_too_few_samples_fails(tmp_path):
    for n in range(3):
        write_sample(tmp_path / f"typ_1p20V_27C_sample_{n + 1}", BINARY)
    with pytest.raises(model_mismatch.SourceError):
        model_mismatch.dac_run_source(model_mismatch.run_paths(tmp_path))
    with pytest.raises(model_mismatch.SourceError):
        model_mismatch.dac_run_source(model_mismatch.run_paths(tmp_path / "absent"))


# STATISTICS
@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_sample_and_yield(order):
    steps = [BINARY.copy(), BINARY.copy()]
    steps[0][5] = 32 + 0.3 * 63 / 64
    steps[1][5] = 32 - 0.6 * 63 / 64
    currents = np.array([ladder(steps[k]) for k in order])
    figures = model_mismatch.statistics(currents)
    assert figures["worst_dnl"] == pytest.approx(max(abs(linearity.curves(c)[1]).max() for c in currents))
    assert figures["dnl_pass"] == 1
    assert figures["stretch_pass"] == 0
    assert figures["inl_pass"] == 2


def test_missing_card_fails(tmp_path):
    record = tmp_path / "mismatch.txt"
    code = model_mismatch.main([str(tmp_path / "typ_1p20V_27C" / "kowl_fit.mod"), "--record", str(record)])
    assert code != 0
    assert "FAILED" in record.read_text()
