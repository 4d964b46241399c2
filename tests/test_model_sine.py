import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import model_card  # noqa: E402
import model_sine  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
SAMPLES = model_sine.SAMPLES
CYCLES = model_sine.CYCLES


def tone(harmonics=(), samples=SAMPLES, cycles=CYCLES):
    """Unit sine plus harmonics given as (order, amplitude), offset so it looks like a current."""
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    values = 5.0 + np.sin(phase)
    for order, amplitude in harmonics:
        values += amplitude * np.sin(order * phase + 0.3)
    return values


# KNOWN SPECTRA
def test_third_harmonic_at_minus_40_dbc():
    figures = model_sine.figures(tone([(3, 0.01)]))
    assert figures["sfdr_dbc"] == pytest.approx(40.0, abs=1e-6)
    assert figures["thd_dbc"] == pytest.approx(-40.0, abs=1e-6)
    assert figures["sinad_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["enob_bits"] == pytest.approx((40.0 - 1.76) / 6.02, abs=1e-6)
    assert figures["spur_order"] == 3


def test_largest_spur_is_picked_in_both_orders():
    first = model_sine.figures(tone([(3, 0.01), (5, 0.003)]))
    second = model_sine.figures(tone([(3, 0.003), (5, 0.01)]))
    assert (first["spur_order"], second["spur_order"]) == (3, 5)
    assert first["sfdr_dbc"] == pytest.approx(40.0, abs=1e-6)
    assert second["sfdr_dbc"] == pytest.approx(40.0, abs=1e-6)
    total = 10 * np.log10(0.01 ** 2 + 0.003 ** 2)
    assert first["thd_dbc"] == pytest.approx(total, abs=1e-6)
    assert second["thd_dbc"] == pytest.approx(total, abs=1e-6)


def test_harmonic_outside_thd_counts_in_sinad_only():
    figures = model_sine.figures(tone([(12, 0.01)]))
    assert figures["spur_order"] == 12
    assert figures["sinad_db"] == pytest.approx(40.0, abs=1e-6)
    assert figures["thd_dbc"] < -200


def test_folded_harmonic_bin():
    assert model_sine.harmonic_bin(1, 7, 255) == 7
    assert model_sine.harmonic_bin(2, 100, 255) == 55
    assert model_sine.harmonic_bin(60, 7, 255) == 90


def test_ideal_quantiser_is_six_bits():
    codes = model_sine.quantise()
    assert codes.size == SAMPLES
    assert codes.min() == 0 and codes.max() == 63
    figures = model_sine.figures(codes)
    assert figures["sinad_db"] == pytest.approx(6.02 * 6 + 1.76, abs=0.3)
    assert figures["enob_bits"] == pytest.approx(6.0, abs=0.05)


def test_msb_error_gives_third_harmonic():
    codes = model_sine.quantise()
    bits = (codes[:, None] >> np.arange(6)) & 1
    figures = model_sine.figures(bits @ np.array([1, 2, 4, 8, 16, 35.2]))

    # A 3.2 LSB MSB error is a square wave of 1.6 LSB peak riding on the 31.5 LSB sine.
    square_third = 4 / (3 * np.pi) * 1.6
    assert figures["spur_order"] == 3
    assert figures["sfdr_dbc"] == pytest.approx(20 * np.log10(31.5 / square_third), abs=1.5)


# BAD RECORDS
@pytest.mark.parametrize("values, cycles", [
    (tone(), 15),
    (tone().reshape(15, 17), CYCLES),
    (tone(cycles=5), 5),
    (np.full(SAMPLES, 1.0), CYCLES),
    (np.where(np.arange(SAMPLES) == 9, np.nan, tone()), CYCLES),
    (tone()[:15], CYCLES),
])
def test_bad_record_fails(values, cycles):
    with pytest.raises(model_sine.SpectrumError):
        model_sine.figures(values, cycles=cycles)


# CODE SOURCES
def test_code_edges():
    text = model_sine.pwl([0, 1, 1, 0], 0, 1.2)
    numbers = [float(token) for token in text.replace("+", " ").split()]
    period = model_sine.PERIOD_S
    edge = model_sine.EDGE_S
    expected = [0, 0, period, 0, period + edge, 1.2, 3 * period, 1.2, 3 * period + edge, 0, 4 * period, 0]
    assert numbers == pytest.approx(expected)


# CARDS
def test_card_reads_nominal_weights():
    card = model_card.read_card(CASES / "typ_1p20V_27C" / "kowl_fit.mod")
    assert card.weights == pytest.approx(model_card.IDEAL_WEIGHTS)
    assert card.values["rpin"] == pytest.approx(62e3)
    line = card.line("kowl_s1", w5=0.51)
    assert line.startswith(".model kowl_s1 kowl_model w0=0.015625")
    assert "w5=0.51 " in line


def test_card_units_and_continuation(tmp_path):
    path = tmp_path / "kowl_fit.mod"
    path.write_text("* fitted\n.model kowl_fit kowl_model (w0=0.0156 w1=0.0312 w2=0.0625 w3=0.125\n"
                    "+ w4=0.25 w5=0.5 gain=0.99 ileak=8n tau=200n rpin=62k)\n")
    card = model_card.read_card(path)
    assert card.values["ileak"] == pytest.approx(8e-9)
    assert card.values["rpin"] == pytest.approx(62e3)
    assert card.values["tau"] == pytest.approx(2e-7)


@pytest.mark.parametrize("text", [
    "",
    ".model kowl_fit kowl_model w0=0.0156 w1=0.0312 w2=0.0625 w4=0.25 w5=0.5 gain=1 ileak=0 tau=2e-7 rpin=6e4\n",
    ".model kowl_fit kowl_model w0=0.0156 w1=0.0312 w2=0.0625 w3=x w4=0.25 w5=0.5 gain=1 ileak=0 tau=2e-7 rpin=6e4\n",
    ".model other kowl_model w0=0.0156 w1=0.0312 w2=0.0625 w3=0.125 w4=0.25 w5=0.5 gain=1 ileak=0 tau=2e-7 rpin=6e4\n",
    ".model kowl_fit kowl_model w0=0.0156 w1=0.0312 w2=0.0625 w3=0.125 w4=0.25 w5=0.9 gain=1 ileak=0 tau=2e-7 rpin=6e4\n",
    ".model kowl_fit kowl_model w0=0.0156 w1=0.0312 w2=0.0625 w3=0.125 w4=0.25 w5=0.5 gain=1 ileak=0 tau=2e-7 rpin=6e4\n"
    ".model kowl_fit kowl_model w0=0.0156 w1=0.0312 w2=0.0625 w3=0.125 w4=0.25 w5=0.5 gain=1 ileak=0 tau=2e-7 rpin=6e4\n",
])
def test_garbled_card_fails(tmp_path, text):
    path = tmp_path / "kowl_fit.mod"
    path.write_text(text)
    with pytest.raises(model_card.CardError):
        model_card.read_card(path)


def test_corner_conditions():
    assert model_card.corner_conditions("slow_1p08V_m40C") == (1.08, -40.0)
    assert model_card.corner_conditions("fast_1p32V_125C") == (1.32, 125.0)
    with pytest.raises(model_card.CardError):
        model_card.corner_conditions("typical")


def test_missing_card_fails_the_record(tmp_path):
    record = tmp_path / "sine.txt"
    missing = tmp_path / "fast_1p32V_125C" / "kowl_fit.mod"
    code = model_sine.main([str(missing), "--record", str(record), "--work", str(tmp_path / "runs")])
    assert code != 0
    text = record.read_text()
    assert "FAILED" in text and "parameter file missing" in text
