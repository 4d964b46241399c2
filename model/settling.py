#!/usr/bin/env python3

import argparse

import numpy as np

import wrdata

FULL_SCALE_CODE = 63
BAND_LSB = 0.5
FINAL_SPAN = 0.05   # share of the record after the edge averaged for the final value
CHECK_SPAN = 0.10   # share that must already sit within CHECK_LSB
CHECK_LSB = 0.25


def settle(time, iout, vg, edge):
    if not time[0] < edge < time[-1]:
        raise wrdata.InputError(f"edge at {edge:.4g} s is outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")
    span = time[-1] - edge

    # FINAL VALUE
    final = wrdata.window_mean(time, iout, time[-1] - FINAL_SPAN * span, time[-1])
    if not final > 0:
        raise wrdata.InputError(f"final IOUT is not positive ({final:.4g} A)")
    lsb = final / FULL_SCALE_CODE
    error = (iout - final) / lsb
    after = time >= edge

    before = np.interp(edge, time, iout)
    if abs(before - final) <= BAND_LSB * lsb:
        raise wrdata.InputError(f"IOUT at the edge is already within {BAND_LSB} LSB of its final value, no step found")

    # RECORD LENGTH
    tail = time >= time[-1] - CHECK_SPAN * span
    if np.count_nonzero(tail) < 2:
        raise wrdata.InputError("too few samples at the end of the record to judge settling")
    if abs(error[-1]) > BAND_LSB:
        raise wrdata.InputError(f"IOUT never enters the {BAND_LSB} LSB band before the end of the record")
    if np.max(np.abs(error[tail])) > CHECK_LSB:
        raise wrdata.InputError(f"error is {np.max(np.abs(error[tail])):.3g} LSB in the last "
                                f"{CHECK_SPAN:.0%} of the record, too short to judge settling")

    # LAST EXIT FROM THE BAND
    outside = np.nonzero(after & (np.abs(error) > BAND_LSB))[0]
    if not outside.size:
        settled = time[after][0]
    else:
        last = outside[-1]
        target = np.sign(error[last]) * BAND_LSB
        fraction = (error[last] - target) / (error[last] - error[last + 1])
        settled = time[last] + fraction * (time[last + 1] - time[last])

    # VG DIP
    vg_before = np.interp(edge, time, vg)
    dip = max(0.0, vg_before - np.min(vg[after]))

    results = {"settle_us": (settled - edge) * 1e6, "vg_dip_mv": dip * 1e3}
    notes = [f"final IOUT {final * 1e6:.5g} uA, LSB {lsb * 1e9:.5g} nA, VG before the edge {vg_before:.5g} V"]
    return results, notes


def measure(path, edge):
    time, values = wrdata.read(path, 2, strict=False, min_rows=10)
    return settle(time, values[:, 0], values[:, 1], edge)


def main():
    parser = argparse.ArgumentParser(
        description="Time after a code step 0 to 63 until IOUT stays within 0.5 LSB of its final value "
        "(the mean over the last 5% of the record after the edge, one LSB being final/63), and the largest "
        "drop of VG below its value at the edge."
    )
    parser.add_argument("path", help="output of 'wrdata FILE iout vg' from a transient, IOUT in A and VG in V")
    parser.add_argument("--edge", type=float, required=True, help="time of the step 0 to 63 in s")
    arguments = parser.parse_args()
    wrdata.run(lambda: measure(arguments.path, arguments.edge))


if __name__ == "__main__":
    main()
