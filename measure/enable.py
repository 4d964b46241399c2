#!/usr/bin/env python3

import argparse

import numpy as np

import wrdata

FULL_SCALE_CODE = 63
BAND_LSB = 0.5
FINAL_SPAN = 0.05   # share of the record after the event averaged for the final value
CHECK_SPAN = 0.10   # share that must already sit within CHECK_LSB
CHECK_LSB = 0.25
RAMP_START = 1e-3   # share of the final supply that marks the start of the ramp
IDLE_SPAN = 0.25    # share of the time before the event over which the pin must be still
IDLE_DRIFT_V = 5e-3
VECTORS = ("iout_enable", "en", "pin_enable", "iout_ramp", "vdd_ramp", "pin_ramp")


def rising_edge(time, signal, what):
    """Time where signal crosses half its high level once, upwards, after starting low."""
    high = np.max(signal)
    if not high > 0:
        raise wrdata.InputError(f"{what} never rises above 0 V")
    above = signal > high / 2
    if above[0]:
        raise wrdata.InputError(f"{what} starts high")
    crossings = np.nonzero(np.diff(above.astype(int)))[0]
    if len(crossings) != 1:
        raise wrdata.InputError(f"{what} crosses half its high level {len(crossings)} times, expected one rise")
    index = crossings[0]
    fraction = (high / 2 - signal[index]) / (signal[index + 1] - signal[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def ramp_start(time, supply):
    final = supply[-1]
    if not final > 0:
        raise wrdata.InputError(f"supply ends at {final:.4g} V")
    if supply[0] > RAMP_START * final:
        raise wrdata.InputError(f"supply starts at {supply[0]:.4g} V, not from 0")
    rising_edge(time, supply, "the supply")
    index = np.nonzero(supply > RAMP_START * final)[0][0]
    fraction = (RAMP_START * final - supply[index - 1]) / (supply[index] - supply[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def idle_level(time, pin, event, what):
    """Pin voltage at the event, after checking that it was still over the end of the idle time."""
    start = event - IDLE_SPAN * (event - time[0])
    inside = (time >= start) & (time <= event)
    if np.count_nonzero(inside) < 2:
        raise wrdata.InputError(f"too few samples before the {what}")
    drift = np.ptp(pin[inside])
    if drift > IDLE_DRIFT_V:
        raise wrdata.InputError(f"IREF pin moves {drift * 1e3:.3g} mV before the {what}: idle time too short")
    return np.interp(event, time, pin)


def response(time, iout, event, what):
    """Peak above the final value in % of full scale and the time to stay within 0.5 LSB of it."""
    if not time[0] < event < time[-1]:
        raise wrdata.InputError(f"{what} at {event:.4g} s is outside the record")
    span = time[-1] - event

    # FINAL VALUE
    final = wrdata.window_mean(time, iout, time[-1] - FINAL_SPAN * span, time[-1])
    if not final > 0:
        raise wrdata.InputError(f"final IOUT after the {what} is not positive ({final:.4g} A)")
    lsb = final / FULL_SCALE_CODE
    error = (iout - final) / lsb
    after = time >= event
    if abs(np.interp(event, time, error)) <= BAND_LSB:
        raise wrdata.InputError(f"IOUT is already within {BAND_LSB} LSB of its final value at the {what}")

    # RECORD LENGTH
    tail = time >= time[-1] - CHECK_SPAN * span
    if np.count_nonzero(tail) < 2:
        raise wrdata.InputError(f"too few samples at the end of the record after the {what}")
    if np.max(np.abs(error[tail])) > CHECK_LSB:
        raise wrdata.InputError(f"IOUT moves {np.max(np.abs(error[tail])):.3g} LSB in the last {CHECK_SPAN:.0%} "
                                f"of the record after the {what}, too short to judge settling")

    # LAST EXIT FROM THE BAND
    last = np.nonzero(after & (np.abs(error) > BAND_LSB))[0][-1]
    target = np.sign(error[last]) * BAND_LSB
    fraction = (error[last] - target) / (error[last] - error[last + 1])
    settled = time[last] + fraction * (time[last + 1] - time[last])

    # PEAK
    # A response that never passes its final value has no overshoot, so the figure stops at zero. It is
    # rounded to 0.001% (0.1 nA), since a residue of 1e-7% would read as a figure without its prefix.
    peak = np.max(iout[after])
    peak_pct = round(max(0.0, 100 * (peak - final) / final), 3)
    return final, peak, peak_pct, (settled - event) * 1e6


def measure(path):
    time, values = wrdata.read(path, len(VECTORS), strict=False, min_rows=10)
    signals = dict(zip(VECTORS, values.T))

    edge = rising_edge(time, signals["en"], "EN")
    start = ramp_start(time, signals["vdd_ramp"])
    pin_enable = idle_level(time, signals["pin_enable"], edge, "EN edge")
    pin_ramp = idle_level(time, signals["pin_ramp"], start, "supply ramp")

    figures, notes = {}, []
    for name, iout, event, pin in (("enable", signals["iout_enable"], edge, pin_enable),
                                   ("ramp", signals["iout_ramp"], start, pin_ramp)):
        final, peak, peak_pct, settle_us = response(time, iout, event, f"{name} event")
        notes.append(f"{name}: event at {event * 1e6:.4g} us, IREF pin {pin:.4g} V before it, "
                     f"final IOUT {final * 1e6:.5g} uA, peak {peak * 1e6:.5g} uA")
        figures[f"{name}_peak_pct"] = peak_pct
        figures[f"{name}_settle_us"] = settle_us
        figures[f"{name}_pin_v"] = pin
    return figures, notes


def main():
    parser = argparse.ArgumentParser(
        description="Enable and supply-ramp response at code 63: the peak of IOUT above its final value (the mean "
        "over the last 5% of the record after the event) in % of that value, and the time until IOUT stays within "
        "0.5 LSB of it. The enable event is EN crossing half its high level, the ramp starts where VDD passes 0.1% of "
        "its final value. The IREF pin level before each event is printed and must be still."
    )
    parser.add_argument("path", help="output of 'wrdata FILE " + " ".join(VECTORS) + "' from a transient")
    arguments = parser.parse_args()
    wrdata.run(lambda: measure(arguments.path))


if __name__ == "__main__":
    main()
