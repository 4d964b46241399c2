#!/usr/bin/env python3

import argparse

import numpy as np

import wrdata

FULL_SCALE_CODE = 63
BAND_LSB = 0.5
FINAL_SPAN = 0.05   # share of the record after the edge averaged for the final value
CHECK_SPAN = 0.10   # share that must already sit within CHECK_LSB
CHECK_LSB = 0.25


def final_value(time, values, edge):
    """Time-weighted mean over the last FINAL_SPAN of the record after the edge."""
    span = time[-1] - edge
    return wrdata.window_mean(time, values, time[-1] - FINAL_SPAN * span, time[-1])


def check_length(time, error, edge):
    """Raise unless the error, in LSB, ends inside the band and stays near zero over the last CHECK_SPAN."""
    span = time[-1] - edge
    tail = time >= time[-1] - CHECK_SPAN * span
    if np.count_nonzero(tail) < 2:
        raise wrdata.InputError("too few samples at the end of the record to judge settling")
    if abs(error[-1]) > BAND_LSB:
        raise wrdata.InputError(f"IOUT never enters the {BAND_LSB} LSB band before the end of the record")
    if np.max(np.abs(error[tail])) > CHECK_LSB:
        raise wrdata.InputError(f"error is {np.max(np.abs(error[tail])):.3g} LSB in the last "
                                f"{CHECK_SPAN:.0%} of the record, too short to judge settling")


def last_exit(time, error, edge):
    """Time of the last crossing into the band after the edge, interpolated between samples."""
    after = time >= edge
    outside = np.nonzero(after & (np.abs(error) > BAND_LSB))[0]
    if not outside.size:
        return time[after][0]
    last = outside[-1]
    target = np.sign(error[last]) * BAND_LSB
    fraction = (error[last] - target) / (error[last] - error[last + 1])
    return time[last] + fraction * (time[last + 1] - time[last])


def settle(time, iout, vg, edge, lsb=None):
    if not time[0] < edge < time[-1]:
        raise wrdata.InputError(f"edge at {edge:.4g} s is outside the record ({time[0]:.4g} to {time[-1]:.4g} s)")

    # FINAL VALUE
    final = final_value(time, iout, edge)
    if lsb is None:
        if not final > 0:
            raise wrdata.InputError(f"final IOUT is not positive ({final:.4g} A)")
        lsb = final / FULL_SCALE_CODE
    error = (iout - final) / lsb
    after = time >= edge

    before = np.interp(edge, time, iout)
    if abs(before - final) <= BAND_LSB * lsb:
        raise wrdata.InputError(f"IOUT at the edge is already within {BAND_LSB} LSB of its final value, no step found")

    # RECORD LENGTH AND LAST EXIT FROM THE BAND
    check_length(time, error, edge)
    settled = last_exit(time, error, edge)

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
