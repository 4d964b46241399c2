#!/usr/bin/env python3
"""Datasheet curves from the run folders of signoff (ladder extracted, other blocks schematic)."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

import function_check  # noqa: E402
import linearity  # noqa: E402
import loopgain  # noqa: E402
import wrdata  # noqa: E402

CODES = linearity.CODES
TYPICAL = "typ_1p20V_27C"
STYLE = {"figure.figsize": (6.4, 3.6), "figure.dpi": 100, "font.size": 9}


def linearity_curves(path):
    _, dnl, inl = linearity.curves(linearity.read_sweep(path)[0])
    return dnl, inl


def save(figure, axes, path, which="major"):
    for axis in axes:
        axis.grid(alpha=0.3, which=which)
    figure.tight_layout()
    figure.savefig(path)


CORNERS = {TYPICAL: ("typical", "k"), "slow_1p08V_m40C": ("slow", "tab:blue"),
           "fast_1p32V_125C": ("fast", "tab:red")}


# TRANSFER
def plot_transfer(run, out):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True)
    for corner, (label, color) in CORNERS.items():
        iout, _ = linearity.read_sweep(run / "linearity" / corner / "lin.dat")
        top.plot(np.arange(CODES), iout * 1e6, color=color, linewidth=1.0, label=label)
        ideal = iout[0] + (iout[-1] - iout[0]) * np.arange(CODES) / (CODES - 1)
        bottom.plot(np.arange(CODES), (iout - ideal) * 1e9, color=color, linewidth=1.0)
    top.set_ylabel("IOUT (uA)")
    bottom.set_ylabel("from end-point line (nA)")
    bottom.set_xlabel("code")
    top.set_title("Transfer at the three corners")
    top.legend(fontsize=7)
    save(figure, (top, bottom), out / "transfer.png")


# LINEARITY
def plot_linearity(run, out):
    folders = sorted((run / "linearity").glob(f"{TYPICAL}_sample_*"))
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True)
    for folder in folders:
        dnl, inl = linearity_curves(folder / "lin.dat")
        top.plot(np.arange(1, CODES), dnl, color="0.75", linewidth=0.6)
        bottom.plot(np.arange(CODES), inl, color="0.75", linewidth=0.6)
    for corner, (label, color) in CORNERS.items():
        dnl, inl = linearity_curves(run / "linearity" / corner / "lin.dat")
        top.plot(np.arange(1, CODES), dnl, color=color, linewidth=1.0, label=label)
        bottom.plot(np.arange(CODES), inl, color=color, linewidth=1.0)
    top.set_ylabel("DNL (LSB)")
    bottom.set_ylabel("INL (LSB)")
    bottom.set_xlabel("code")
    top.set_title(f"Three corners (colours) and {len(folders)} mismatch samples at typical (grey)")
    top.legend(loc="lower right", fontsize=7)
    save(figure, (top, bottom), out / "linearity.png")


# SETTLING
def plot_settling(run, out):
    time, values = wrdata.read(run / "settling" / TYPICAL / "settle.dat", 2, strict=False, min_rows=10)
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True)
    top.plot(time * 1e6, values[:, 0] * 1e6, "k", linewidth=1.0)
    bottom.plot(time * 1e6, values[:, 1], "tab:blue", linewidth=1.0)
    top.set_ylabel("IOUT (uA)")
    bottom.set_ylabel("VG (V)")
    bottom.set_xlabel("time (us)")
    top.set_title("Code 63 to 0 and back to 63, typical corner")
    save(figure, (top, bottom), out / "settling.png")


# LOOP GAIN
def plot_loop_gain(run, out):
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True)
    for code in (0, 1, 32, 63):
        frequency, values = wrdata.read(run / "stability" / TYPICAL / f"lg_{code}.dat", 8, min_rows=5)
        drive, load, current = (values[:, 2 * k] + 1j * values[:, 2 * k + 1] for k in range(3))
        gain = loopgain.loop_gain(drive, load, current)
        top.semilogx(frequency, 20 * np.log10(np.abs(gain)), linewidth=1.0, label=f"code {code}")
        bottom.semilogx(frequency, np.degrees(np.unwrap(np.angle(gain))), linewidth=1.0)
    top.set_ylabel("loop gain (dB)")
    bottom.set_ylabel("phase (deg)")
    bottom.set_xlabel("frequency (Hz)")
    top.set_title("Output loop, typical corner")
    top.legend(fontsize=7)
    save(figure, (top, bottom), out / "loop_gain.png", which="both")


# CODE WALK
def plot_function(run, out):
    path = run / "function" / TYPICAL / "func.dat"
    time, values = wrdata.read(path, len(function_check.VECTORS), strict=False, min_rows=10)
    figure, axis = plt.subplots()
    axis.plot(time * 1e6, values[:, 0] * 1e6, "k", linewidth=1.0, label="IOUT (uA)")
    axis.plot(time * 1e6, values[:, 3] * 5, "tab:orange", linewidth=0.8, label="EN (x5)")
    axis.set_xlabel("time (us)")
    axis.set_title("Code walk with enable, typical corner")
    axis.legend(fontsize=7)
    save(figure, (axis,), out / "function.png")


# COMPLIANCE
def plot_compliance(run, out):
    figure, axis = plt.subplots()
    drawn = 0
    for corner, (label, color) in CORNERS.items():
        path = run / "compliance" / corner / "compliance.dat"
        if not path.exists():
            continue
        _, values = wrdata.read(path, 2, min_rows=10)
        vout, iout = values[:, 0], values[:, 1]
        axis.plot(vout, (iout - iout[0]) / (iout[0] / 63), color=color, linewidth=1.0, label=label)
        drawn += 1
    if not drawn:
        raise SystemExit(f"plots: no compliance.dat under {run / 'compliance'}")
    axis.axhspan(-0.25, 0.25, color="0.9")
    axis.set_xlabel("output voltage (V)")
    axis.set_ylabel("IOUT change at code 63 (LSB)")
    axis.set_title("Compliance, 0.3 V to VDD - 0.3 V")
    axis.legend(fontsize=7)
    save(figure, (axis,), out / "compliance.png")


# UPDATE HOLD AND FILTER
# The earlier design's runs are optional; without them only the present curves are drawn.
def plot_hold(run, out, before=None):
    runs = [(run, "with hold and filter", "k")]
    if before is not None:
        runs.insert(0, (before, "without", "tab:red"))
    figure, (left, right) = plt.subplots(1, 2, sharey=False)
    for folder, label, color in runs:
        time, values = wrdata.read(folder / "carries" / TYPICAL / "carries.dat", 2, strict=False, min_rows=10)
        inside = (time > 25.5e-6) & (time < 29e-6)
        lsb = values[time < 6e-6, 0][-1] / 63
        left.plot((time[inside] - 26e-6) * 1e6, values[inside, 0] / lsb, color=color, linewidth=1.0, label=label)
        time, values = wrdata.read(folder / "droop" / TYPICAL / "droop.dat", 1, strict=False, min_rows=10)
        inside = (time > 4.8e-6) & (time < 6e-6)
        lsb = values[time < 5e-6, 0][-1] / 63
        right.plot((time[inside] - 5e-6) * 1e6, values[inside, 0] / lsb, color=color, linewidth=1.0, label=label)
    left.set_ylim(24, 36)
    left.set_xlabel("time from the code edge (us)")
    left.set_ylabel("IOUT (LSB)")
    left.set_title("Code 31 to 32, typical")
    right.set_ylim(55, 69)
    right.set_xlabel("time from the supply edge (us)")
    right.set_title("VDD 1.32 to 1.08 V, code 63")
    left.legend(fontsize=7)
    save(figure, (left, right), out / "hold.png")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the spec folder of a signoff run, e.g. build/signoff/kowl/spec")
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "plots")
    parser.add_argument("--before", type=Path,
                        help="spec folder of a run of the design without update hold and filter, for the hold curves")
    args = parser.parse_args()
    args.out.mkdir(parents=True, exist_ok=True)
    plt.rcParams.update(STYLE)
    for plot in (plot_transfer, plot_linearity, plot_settling, plot_loop_gain, plot_function, plot_compliance):
        plot(args.run, args.out)
    plot_hold(args.run, args.out, args.before)


if __name__ == "__main__":
    main()
