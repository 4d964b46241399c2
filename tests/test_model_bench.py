import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import model_bench  # noqa: E402
import wrdata  # noqa: E402

IREF = 10e-6
PIN_VOLTAGE = 0.58


def write_columns(path, scale, *columns):
    with open(path, "w") as handle:
        for n, point in enumerate(scale):
            handle.write(" ".join(f"{point:.10e} {column[n]:.10e}" for column in columns) + "\n")
    return path


def ladder_file(path, weights, total=IREF, leak=2e-12, rows=None):
    codes = np.array(model_bench.LADDER_CODES)
    bits = (codes[:, None] >> np.arange(6)) & 1
    ioutl = bits @ np.asarray(weights) * total + leak
    dumpl = total - ioutl
    steps = np.arange(len(codes))[:rows]
    return write_columns(
        path, steps, ioutl, dumpl, np.full(len(codes), IREF), np.full(len(codes), PIN_VOLTAGE), np.full(len(codes), 0.45)
    )


def mirror_file(path, full, gain, own):
    shares = np.array(model_bench.MIRROR_SHARES)
    iout = own + gain * full * shares
    return write_columns(path, shares, iout, np.full(len(shares), 0.45), np.full(len(shares), 0.45))


BINARY = [2**k / 64 for k in range(6)]


# FIT
def test_fit_of_an_ideal_ladder(tmp_path):
    ladder = model_bench.fit_ladder(model_bench.read_ladder(ladder_file(tmp_path / "ladder.dat", BINARY)))
    mirror = model_bench.fit_mirror(
        model_bench.read_mirror(mirror_file(tmp_path / "mirror.dat", ladder["ioutl63"], 0.98, 3e-9)),
        ladder["ioutl63"],
    )
    parameters = model_bench.fit(ladder, mirror, 100e-9)

    for k in range(6):
        assert parameters[f"w{k}"] == pytest.approx(BINARY[k], rel=1e-6)
    assert parameters["gain"] == pytest.approx(0.98, rel=1e-6)
    assert parameters["ileak"] == pytest.approx(0.98 * 2e-12 + 3e-9, rel=1e-6)
    assert parameters["rpin"] == pytest.approx(PIN_VOLTAGE / IREF, rel=1e-6)
    assert ladder["superposition"] == pytest.approx(0, abs=1e-15)
    assert mirror["bow"] == pytest.approx(0, abs=1e-9)


def test_fit_follows_a_heavy_msb(tmp_path):
    weights = BINARY[:5] + [0.51]
    ladder = model_bench.fit_ladder(model_bench.read_ladder(ladder_file(tmp_path / "ladder.dat", weights)))
    assert ladder["weights"][5] == pytest.approx(0.51, rel=1e-6)
    assert ladder["weights"][4] == pytest.approx(0.25, rel=1e-6)


def test_model_card_holds_every_parameter():
    parameters = {f"w{k}": BINARY[k] for k in range(6)}
    parameters.update(gain=1.0, ileak=5e-9, tau=50e-9, rpin=58e3)
    card = model_bench.model_card(parameters)
    assert card.startswith(".model kowl_fit kowl_model ")
    assert "w5=0.5 " in card and "ileak=5e-09" in card and card.endswith("rpin=58000\n")


def test_model_card_refuses_a_nan():
    with pytest.raises(wrdata.InputError):
        model_bench.model_card({"gain": math.nan})


# DNL DIFFERENCE
def ladder_currents(weights, unit=IREF / 64):
    codes = np.arange(64)
    bits = (codes[:, None] >> np.arange(6)) & 1
    return bits @ (np.asarray(weights) * unit)


def test_dnl_difference_of_a_heavy_msb():
    ideal = ladder_currents([1, 2, 4, 8, 16, 32])
    heavy = ladder_currents([1, 2, 4, 8, 16, 32.32])
    difference, code, signed = model_bench.dnl_difference(ideal, heavy)
    # Full scale is 63.32 units, so the step into code 32 is 1.32 units of 63.32/63.
    assert code == 32
    assert signed == pytest.approx(-(1.32 * 63 / 63.32 - 1), abs=1e-9)
    assert difference == pytest.approx(abs(signed))


def test_dnl_difference_ignores_gain_and_offset():
    currents = ladder_currents([1, 2.01, 4, 8, 15.9, 32])
    difference, _, _ = model_bench.dnl_difference(currents, 1.02 * currents + 7e-9)
    assert difference == pytest.approx(0, abs=1e-9)


# STEP
def test_tau_of_a_single_pole():
    time_points = np.linspace(0, 3e-6, 3001)
    full = 9.9e-6
    iout = np.where(
        time_points < model_bench.STEP_TIME, 5e-9, 5e-9 + full * (1 - np.exp(-(time_points - model_bench.STEP_TIME) / 80e-9))
    )
    assert model_bench.fit_step(time_points, iout, full / 63) == pytest.approx(80e-9, rel=0.01)


def test_unsettled_step_raises():
    time_points = np.linspace(0, 3e-6, 3001)
    iout = np.where(time_points < model_bench.STEP_TIME, 0, 9.9e-6 * (time_points - model_bench.STEP_TIME) / 3e-6)
    with pytest.raises(wrdata.InputError, match="still moves"):
        model_bench.fit_step(time_points, iout, 9.9e-6 / 63)


# FAILED AND TRUNCATED RUNS
def test_truncated_ladder_run_raises(tmp_path):
    path = ladder_file(tmp_path / "ladder.dat", BINARY, rows=7)
    with pytest.raises(wrdata.InputError, match="7 points"):
        model_bench.read_ladder(path)


def test_empty_mirror_run_raises(tmp_path):
    (tmp_path / "mirror.dat").write_text("")
    with pytest.raises(wrdata.InputError, match="empty"):
        model_bench.read_mirror(tmp_path / "mirror.dat")


def test_error_line_in_log_raises():
    log = "Note: Dynamic gmin stepping completed\nError: no such vector ioutl\n"
    with pytest.raises(wrdata.InputError, match="no such vector"):
        model_bench.check_log(log, "ladder")


def test_clean_log_passes():
    model_bench.check_log("Note: Dynamic gmin stepping completed\nNo. of Data Rows : 8\n", "ladder")


def fake_ngspice(tmp_path, monkeypatch, script):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir()
    ngspice = bin_folder / "ngspice"
    ngspice.write_text("#!/bin/sh\n" + script)
    ngspice.chmod(0o755)
    monkeypatch.setenv("PATH", f"{bin_folder}{os.pathsep}{os.environ['PATH']}")


VALUES = {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice", "STDCELLS": "cells.spice", "TOP": ""}


def test_ngspice_exit_code_raises(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "exit 1\n")
    with pytest.raises(wrdata.InputError, match="exit code 1"):
        model_bench.simulate("dac", tmp_path, VALUES)


def test_aborted_run_raises(tmp_path, monkeypatch):
    fake_ngspice(tmp_path, monkeypatch, "echo 'doAnalyses: TRAN:  Timestep too small'\necho 'run simulation(s) aborted'\n")
    with pytest.raises(wrdata.InputError, match="step run failed"):
        model_bench.simulate("step", tmp_path, VALUES)


def test_missing_value_in_template_raises(tmp_path):
    with pytest.raises(wrdata.InputError, match=r"\$IFULL"):
        model_bench.write_deck("mirror", tmp_path, VALUES)


# DECKS
def test_top_subcircuit_puts_the_ladder_first():
    lines = model_bench.top_subcircuit().splitlines()
    assert lines[0].startswith(".subckt kowl ")
    assert lines[1].startswith("Xladder ")
    assert lines[-1].startswith(".ends kowl")
    assert not any(line.startswith(".include") for line in lines)
    text = Path(model_bench.TOP).read_text()
    block = text[text.index(".subckt kowl ") : text.index(".ends kowl")].splitlines() + [".ends kowl"]
    assert sorted(lines) == sorted(block)


def test_singular_matrix_before_gmin_stepping_passes():
    log = "Warning: singular matrix:  check nodes dumpl and vdumpl#branch\n\nNote: Starting dynamic gmin stepping\n"
    model_bench.check_log(log + "Note: Dynamic gmin stepping completed\nNo. of Data Rows : 8\n", "ladder")


def test_transient_op_fallback_raises():
    with pytest.raises(wrdata.InputError, match="Transient op"):
        model_bench.check_log("Note: Transient op started\nNote: Transient op finished successfully\n", "dac")
