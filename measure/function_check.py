#!/usr/bin/env python3

import argparse
import os

import numpy as np

import wrdata

# POWER-DOWN LIMITS
# Above 27 C the off output devices leak, so the datasheet states 20 nA and 5 uA there.
HOT_IOUT_OFF_A = 20e-9
HOT_IDD_OFF_A = 5e-6

COLD_IOUT_OFF_A = 1e-9
COLD_IDD_OFF_A = 1e-6
FAILING_ERROR = 99.0
SETTLED_SHARE = 0.3
VECTORS = ("iout", "idd", "vdiff", "en", "d0", "d1", "d2", "d3", "d4", "d5")


def segment(time, en, code, min_step):
    """Split the record into runs of one (en, code) state, dropping runs shorter than min_step."""
    state = en * 64 + code
    starts = np.concatenate(([0], np.nonzero(np.diff(state))[0] + 1))
    stops = np.concatenate((starts[1:], [len(time)]))
    steps = []
    for start, stop in zip(starts, stops):
        if time[stop - 1] - time[start] >= min_step:
            steps.append((start, stop, bool(en[start]), int(code[start])))
    return steps


def check(time, signals, vdd, temp, min_step=10e-9):
    iout, idd, vdiff = signals[:, 0], signals[:, 1], signals[:, 2]
    logic = signals[:, 3:] > vdd / 2
    en = logic[:, 0].astype(int)
    code = logic[:, 1:].astype(int) @ (1 << np.arange(6))

    # SETTLED STEPS
    high, low = [], []
    first_high = last_high = None
    for number, (start, stop, enabled, value) in enumerate(segment(time, en, code, min_step)):
        begin, end = time[start], time[stop - 1]
        window_start = end - SETTLED_SHARE * (end - begin)
        if np.count_nonzero(time[start:stop] >= window_start) < 2:
            raise wrdata.InputError(f"step at {begin:.4g} s has too few samples in its settled part")
        means = [wrdata.window_mean(time, signal, window_start, end) for signal in (iout, idd, vdiff)]
        step = (value, begin, *means)
        if enabled:
            high.append(step)
            first_high = number if first_high is None else first_high
            last_high = number
        else:
            low.append((number, *step))

    # WALK CONTENT
    if not high:
        raise wrdata.InputError("no step with EN high")
    codes = {step[0] for step in high}
    for needed in (0, 63):
        if needed not in codes:
            raise wrdata.InputError(f"the walk has no settled step at code {needed} with EN high")
    if not any(step[0] < first_high for step in low):
        raise wrdata.InputError("the walk has no EN-low step before EN rises")
    if not any(step[0] > last_high for step in low):
        raise wrdata.InputError("the walk has no EN-low step after EN falls")

    # ERROR AGAINST THE END-POINT LINE
    full_scale = np.mean([step[2] for step in high if step[0] == 63])
    if not full_scale > 0:
        raise wrdata.InputError(f"IOUT at code 63 is not positive ({full_scale:.4g} A)")
    lsb = full_scale / 63
    errors = [abs(current - value * lsb) / lsb for value, _, current, _, _ in high]
    worst = int(np.argmax(errors))
    node_difference = max(abs(step[4]) for step in high)

    # POWER DOWN
    iout_off = max(abs(step[3]) for step in low)
    idd_off = max(abs(step[4]) for step in low)
    hot = temp > 27
    iout_limit = HOT_IOUT_OFF_A if hot else COLD_IOUT_OFF_A
    idd_limit = HOT_IDD_OFF_A if hot else COLD_IDD_OFF_A

    notes = [f"{len(high)} settled steps with EN high, {len(low)} with EN low",
             f"worst error {errors[worst]:.4f} LSB at code {high[worst][0]}, step at {high[worst][1]:.4g} s"]
    error_lsb = errors[worst]
    if iout_off > iout_limit:
        notes.append(f"power-down IOUT {iout_off * 1e9:.4g} nA exceeds the {iout_limit * 1e9:.4g} nA limit at {temp:g} C")
        error_lsb = FAILING_ERROR
    if idd_off > idd_limit:
        notes.append(f"power-down IDD {idd_off * 1e6:.4g} uA exceeds the {idd_limit * 1e6:.4g} uA limit at {temp:g} C")
        error_lsb = FAILING_ERROR

    results = {
        "error_lsb": error_lsb,
        "node_difference_mv": node_difference * 1e3,
        "iout_off_na": iout_off * 1e9,
        "idd_off_ua": idd_off * 1e6,
    }
    return results, notes


def setting(value, variable, what):
    if value is not None:
        return value
    text = os.environ.get(variable)
    if text is None:
        raise wrdata.InputError(f"{what} not given: set {variable} or pass the option")
    try:
        return float(text)
    except ValueError:
        raise wrdata.InputError(f"{variable} is not a number ('{text}')")


def measure(path, vdd=None, temp=None, min_step=10e-9):
    vdd = setting(vdd, "SIGNOFF_VDD", "supply")
    temp = setting(temp, "SIGNOFF_TEMP", "temperature")
    if not vdd > 0:
        raise wrdata.InputError(f"supply {vdd} V is not positive")
    time, signals = wrdata.read(path, len(VECTORS), strict=False, min_rows=10)
    return check(time, signals, vdd, temp, min_step)


def main():
    parser = argparse.ArgumentParser(
        description="Worst settled error of a code walk against the line from zero to the measured code-63 "
        "current, the IOUTL to DUMPL difference, and the power-down currents. Each (EN, code) step is "
        "judged on the mean of its last 30%."
    )
    parser.add_argument("path", help="output of 'wrdata FILE " + " ".join(VECTORS) + "' from a transient")
    parser.add_argument("--vdd", type=float, help="supply in V for the logic threshold (default SIGNOFF_VDD)")
    parser.add_argument("--temp", type=float, help="temperature in C for the power-down limits (default SIGNOFF_TEMP)")
    parser.add_argument("--min-step", type=float, default=10e-9,
                        help="shorter (EN, code) runs are edges between steps and are not judged (default 10 ns)")
    arguments = parser.parse_args()
    wrdata.run(lambda: measure(arguments.path, arguments.vdd, arguments.temp, arguments.min_step))


if __name__ == "__main__":
    main()
