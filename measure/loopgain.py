#!/usr/bin/env python3
"""Phase margin of a feedback loop from a Tian probe.

The method is that of Tian, Visvanathan, Hantgan and Kundert, "Striving for
small-signal stability" (IEEE Circuits and Devices Magazine, 2001). The probe
is placed in series with the loop, between the driver node gc_drv (the OTA
output) and the load node gc (the gate of MNC):

    Vtian gc gc_drv dc 0 ac 1
    Itian 0 gc_drv dc 0 ac 0

The deck runs a voltage-injection sweep, then a current-injection sweep over
the same frequencies, and writes both to one file:

    ac dec 50 1 10g
    set tian_plot = $curplot
    alter vtian acmag=0
    alter itian acmag=1
    ac dec 50 1 10g
    wrdata lg.dat real({$tian_plot}.v(gc_drv)) imag({$tian_plot}.v(gc_drv))
    + real({$tian_plot}.v(gc)) imag({$tian_plot}.v(gc)) real(i(vtian)) imag(i(vtian))
    + real(v(gc,gc_drv)) imag(v(gc,gc_drv))

A deck that repeats the pair (for several codes) must set vtian back to
acmag=1 and itian to acmag=0 before each voltage-injection sweep.

From the first sweep Tv = -v(gc_drv)/v(gc). In the second, 1 A enters gc_drv,
-i(vtian) of it flows on into the load and the rest into the driver, so
Ti = (1 + i(vtian))/(-i(vtian)). The loop gain is
T = (Tv Ti - 1)/(Tv + Ti + 2), positive at low frequency for negative feedback.
"""

import argparse

import numpy as np

import wrdata

FAILING_PM = -180.0


def loop_gain(drive, load, current):
    if np.any(load == 0) or np.any(current == 0):
        raise wrdata.InputError("probe voltage or current is exactly zero, the probe is not in the loop")
    voltage_ratio = -drive / load
    current_ratio = (1 + current) / -current
    return (voltage_ratio * current_ratio - 1) / (voltage_ratio + current_ratio + 2)


def margin(frequency, gain):
    magnitude = np.abs(gain)
    notes = []

    ugf = None
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if below.size:
        index = below[0]
        log_frequency = np.log10(frequency[index:index + 2])
        log_magnitude = np.log10(magnitude[index:index + 2])
        fraction = log_magnitude[0] / (log_magnitude[0] - log_magnitude[1])
        ugf = 10 ** (log_frequency[0] + fraction * (log_frequency[1] - log_frequency[0]))
        phase = np.degrees(np.unwrap(np.angle(gain)))
        pm = 180 + phase[index] + fraction * (phase[index + 1] - phase[index])

    if not gain[0].real > 1:
        notes.append(f"loop gain at {frequency[0]:.4g} Hz is {gain[0].real:.4g}{gain[0].imag:+.4g}j, "
                     "not negative feedback above unity, so the margin is printed as failing")
        pm = FAILING_PM
    elif ugf is None:
        notes.append(f"|T| does not fall through unity below {frequency[-1]:.4g} Hz, "
                     "so the margin is printed as failing")
        pm = FAILING_PM

    results = {"pm_deg": pm}
    if ugf is not None:
        results["ugf_hz"] = ugf
    results["dc_loop_gain_db"] = 20 * np.log10(magnitude[0])
    return results, notes


def measure(path):
    frequency, values = wrdata.read(path, 8, min_rows=5)
    if not frequency[0] > 0:
        raise wrdata.InputError(f"{path}: lowest frequency is not positive")
    drive, load, current, difference = (values[:, 2 * k] + 1j * values[:, 2 * k + 1] for k in range(4))

    # Check that the alter took effect: 1 V across Vtian in the first sweep, none in the second.
    if np.max(np.abs(load - drive - 1)) > 1e-4:
        raise wrdata.InputError(f"{path}: v(gc) - v(gc_drv) of the first sweep is not 1, columns out of order")
    if np.max(np.abs(difference)) > 1e-6:
        raise wrdata.InputError(f"{path}: Vtian is not at zero in the second sweep")

    return margin(frequency, loop_gain(drive, load, current))


def main():
    parser = argparse.ArgumentParser(
        description="Phase margin at the lowest unity crossing of a Tian loop gain, -180 when the loop "
        "is not negative feedback above unity at the lowest frequency or never crosses unity."
    )
    parser.add_argument("paths", nargs="+", metavar="path", help="wrdata file of the probe, one per operating point")
    arguments = parser.parse_args()

    def measure_all():
        blocks = []
        for path in arguments.paths:
            results, notes = measure(path)
            blocks.append((results, [f"loop {path}"] + notes))
        return blocks

    wrdata.run(measure_all)


if __name__ == "__main__":
    main()
