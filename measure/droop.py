#!/usr/bin/env python3

import argparse
import re

import numpy as np

import settling
import wrdata

FULL_SCALE_CODE = 63
DIRECTIONS = ("down", "up")


def parse_event(text):
    match = re.fullmatch(r"(\d+):(down|up)@([-+0-9.eE]+)", text)
    if not match:
        raise wrdata.InputError(f"event '{text}' is not CODE:down@TIME or CODE:up@TIME")
    code = int(match[1])
    if not 0 < code <= FULL_SCALE_CODE:
        raise wrdata.InputError(f"event '{text}' needs a code from 1 to {FULL_SCALE_CODE}")
    return code, match[2], float(match[3])


def level(time, iout, start, stop):
    """Mean over the last FINAL_SPAN of [start, stop], and the largest move from it over the last CHECK_SPAN."""
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise wrdata.InputError(f"too few samples from {start:.4g} to {stop:.4g} s")
    mean = wrdata.window_mean(time, iout, stop - settling.FINAL_SPAN * (stop - start), stop)
    tail = inside & (time >= stop - settling.CHECK_SPAN * (stop - start))
    return mean, np.max(np.abs(iout[tail] - mean))


def droop(time, iout, events, hold):
    events = sorted(events, key=lambda event: event[2])
    if not hold > 0:
        raise wrdata.InputError("the hold must be positive")
    slack = 1e-6 * hold
    if not time[0] <= events[0][2] - hold + slack or not events[-1][2] + hold - slack <= time[-1]:
        raise wrdata.InputError(f"a hold of {hold:.4g} s around the events from {events[0][2]:.4g} to "
                                f"{events[-1][2]:.4g} s does not fit in the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    for first, second in zip(events, events[1:]):
        if second[2] - first[2] < hold - slack:
            raise wrdata.InputError(f"events at {first[2]:.4g} and {second[2]:.4g} s are closer than the hold")
    names = [f"{code}_{direction}" for code, direction, _ in events]
    if len(set(names)) < len(names):
        raise wrdata.InputError("two events share a code and a direction")

    # FULL SCALE
    # Taken before the first event at code 63, where the supply has been still for a whole hold.
    first = next((edge for code, _, edge in events if code == FULL_SCALE_CODE), None)
    if first is None:
        raise wrdata.InputError(f"no event at code {FULL_SCALE_CODE} to take the full scale from")
    full, drift = level(time, iout, first - hold, first)
    if not full > 0:
        raise wrdata.InputError(f"IOUT at code 63 is not positive ({full:.4g} A)")
    lsb = full / FULL_SCALE_CODE
    if drift / lsb > settling.CHECK_LSB:
        raise wrdata.InputError(f"IOUT moves {drift / lsb:.3g} LSB before the first supply step, not settled")

    # EACH SUPPLY STEP
    figures = {}
    notes = [f"full scale {full * 1e6:.5g} uA, LSB {lsb * 1e9:.5g} nA"]
    for (code, direction, edge), name in zip(events, names):
        before, drift = level(time, iout, edge - hold, edge)
        if drift / lsb > settling.CHECK_LSB:
            raise wrdata.InputError(f"IOUT moves {drift / lsb:.3g} LSB before the step {name}, not settled")
        inside = (time >= edge - hold) & (time <= edge + hold)
        t, i = time[inside], iout[inside]
        final = settling.final_value(t, i, edge)
        error = (i - final) / lsb
        settling.check_length(t, error, edge)
        after = t > edge
        peak = error[after][np.argmax(np.abs(error[after]))]
        figures[f"deviation_{name}_lsb"] = peak
        figures[f"swing_{name}_lsb"] = abs(peak)
        figures[f"recovery_{name}_us"] = (settling.last_exit(t, error, edge) - edge) * 1e6
        notes.append(f"code {code}, supply {direction}: level {before * 1e6:.5g} to {final * 1e6:.5g} uA "
                     f"({(final - before) / lsb:+.3g} LSB)")
    return figures, notes


def measure(path, events, hold):
    events = [parse_event(text) for text in events]
    time, values = wrdata.read(path, 1, strict=False, min_rows=10)
    return droop(time, values[:, 0], events, hold)


def main():
    parser = argparse.ArgumentParser(
        description="For each supply step: the largest deviation of IOUT from its final value after the step, "
        "signed and as a magnitude (swing), and the time from the start of the step until IOUT stays within 0.5 LSB of that value. "
        "The final value is the mean over the last 5% of the hold after the step, and one LSB is the "
        "code-63 level before the first code-63 step over 63."
    )
    parser.add_argument("path", help="output of 'wrdata FILE iout' from a transient, IOUT in A")
    parser.add_argument("--events", nargs="+", required=True, metavar="CODE:down|up@TIME",
                        help="supply steps, the code held and the start of the step in s")
    parser.add_argument("--hold", type=float, required=True,
                        help="time in s that the supply is still before and after each step")
    arguments = parser.parse_args()
    wrdata.run(lambda: measure(arguments.path, arguments.events, arguments.hold))


if __name__ == "__main__":
    main()
