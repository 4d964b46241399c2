#!/usr/bin/env python3

import argparse
import re

import numpy as np

import settling
import wrdata

FULL_SCALE_CODE = 63
STEP_TOLERANCE_LSB = 1.0   # measured step against its codes, catches a schedule that does not match the deck


def parse_step(text):
    match = re.fullmatch(r"(\d+):(\d+)@([-+0-9.eE]+)", text)
    if not match:
        raise wrdata.InputError(f"step '{text}' is not FROM:TO@TIME")
    start, stop = int(match[1]), int(match[2])
    if not (0 <= start <= FULL_SCALE_CODE and 0 <= stop <= FULL_SCALE_CODE) or start == stop:
        raise wrdata.InputError(f"step '{text}' needs two different codes from 0 to {FULL_SCALE_CODE}")
    return start, stop, float(match[3])


def window(time, values, start, stop):
    inside = (time >= start) & (time <= stop)
    return time[inside], [column[inside] for column in values]


def full_scale(time, iout, start, stop):
    """Mean IOUT over the end of a code-63 hold, which must be flat within settling.CHECK_LSB."""
    t, (i,) = window(time, [iout], start, stop)
    if t.size < 10:
        raise wrdata.InputError("too few samples in the code-63 hold")
    level = settling.final_value(t, i, start)
    if not level > 0:
        raise wrdata.InputError(f"IOUT at code 63 is not positive ({level:.4g} A)")
    lsb = level / FULL_SCALE_CODE
    tail = t >= stop - settling.CHECK_SPAN * (stop - start)
    drift = np.max(np.abs(i[tail] - level)) / lsb
    if drift > settling.CHECK_LSB:
        raise wrdata.InputError(f"IOUT moves {drift:.3g} LSB at the end of the code-63 hold, not settled")
    return level


def glitch(time, iout, edge, initial, final, direction, lsb):
    """Overshoot past the final value, move behind the initial value, and net area against an ideal step."""
    after = time > edge
    grid = np.concatenate(([edge], time[after]))
    error = (np.interp(grid, time, iout) - final) / lsb
    impulse = np.sum(np.diff(grid) * (error[1:] + error[:-1]) / 2)
    overshoot = max(0.0, np.max(direction * (iout[after] - final)) / lsb)
    wrong_way = max(0.0, np.max(-direction * (iout[after] - initial)) / lsb)
    return overshoot, wrong_way, impulse * 1e6


def carries(time, iout, vg, steps):
    steps = sorted(steps, key=lambda step: step[2])
    edges = [edge for _, _, edge in steps]
    if not time[0] < edges[0] or not edges[-1] < time[-1]:
        raise wrdata.InputError(f"edges from {edges[0]:.4g} to {edges[-1]:.4g} s lie outside the record "
                                f"({time[0]:.4g} to {time[-1]:.4g} s)")
    if len(set(edges)) < len(edges):
        raise wrdata.InputError("two steps share one edge")
    for first, second in zip(steps, steps[1:]):
        if first[1] != second[0]:
            raise wrdata.InputError(f"step {first[0]} to {first[1]} is followed by one from {second[0]}")

    # FULL SCALE
    bounds = [time[0]] + edges + [time[-1]]
    codes = [steps[0][0]] + [stop for _, stop, _ in steps]
    if FULL_SCALE_CODE not in codes:
        raise wrdata.InputError(f"no hold at code {FULL_SCALE_CODE} to take the full scale from")
    hold = codes.index(FULL_SCALE_CODE)
    level = full_scale(time, iout, bounds[hold], bounds[hold + 1])
    lsb = level / FULL_SCALE_CODE

    # EACH STEP
    figures = {}
    notes = [f"full scale {level * 1e6:.5g} uA, LSB {lsb * 1e9:.5g} nA"]
    for index, (start, stop, edge) in enumerate(steps):
        t, (i, v) = window(time, [iout, vg], bounds[index], bounds[index + 2])
        results, _ = settling.settle(t, i, v, edge, lsb=lsb)
        initial = wrdata.window_mean(t, i, edge - settling.FINAL_SPAN * (edge - t[0]), edge)
        final = settling.final_value(t, i, edge)
        measured = (final - initial) / lsb
        if abs(measured - (stop - start)) > STEP_TOLERANCE_LSB:
            raise wrdata.InputError(f"step {start} to {stop} at {edge:.4g} s measures {measured:.3g} LSB, "
                                    f"expected {stop - start}")
        overshoot, wrong_way, impulse = glitch(t, i, edge, initial, final, np.sign(stop - start), lsb)
        name = f"{start}_{stop}"
        figures[f"settle_{name}_us"] = results["settle_us"]
        # Past the final value on one side and behind the initial value on the other, so outside the span
        # of the two settled levels. The datasheet calls the same figure the glitch peak.
        figures[f"excursion_{name}_lsb"] = max(overshoot, wrong_way)
        figures[f"glitch_peak_{name}_lsb"] = figures[f"excursion_{name}_lsb"]
        figures[f"wrong_way_{name}_lsb"] = wrong_way
        figures[f"glitch_impulse_{name}_lsb_us"] = impulse
        figures[f"vg_dip_{name}_mv"] = results["vg_dip_mv"]
        notes.append(f"step {start} to {stop}: {measured:.4g} LSB, overshoot {overshoot:.3g} LSB, "
                     f"wrong way {wrong_way:.3g} LSB")
    return figures, notes


def measure(path, steps):
    steps = [parse_step(text) for text in steps]
    time, values = wrdata.read(path, 2, strict=False, min_rows=10)
    return carries(time, values[:, 0], values[:, 1], steps)


def main():
    parser = argparse.ArgumentParser(
        description="For each code step: the time until IOUT stays within 0.5 LSB of its final value, the "
        "largest excursion above the higher or below the lower of the two settled levels (excursion, also "
        "printed as the glitch peak), the part of it behind the initial value against the step (wrong way), "
        "the area of IOUT against an ideal step at the edge, and the drop of VG. One LSB is the code-63 level "
        "of the same record over 63."
    )
    parser.add_argument("path", help="output of 'wrdata FILE iout vg' from a transient, IOUT in A and VG in V")
    parser.add_argument("--steps", nargs="+", required=True, metavar="FROM:TO@TIME",
                        help="code steps and their edges in s, each held until the next edge")
    arguments = parser.parse_args()
    wrdata.run(lambda: measure(arguments.path, arguments.steps))


if __name__ == "__main__":
    main()
