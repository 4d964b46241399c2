#!/usr/bin/env python3

import argparse
import re

import numpy as np

import wrdata

CODES = 64

# Marks that the linearity deck echoes before its code-0 operating point and before its sweep
OP_MARK = "linearity: operating point at code 0"
SWEEP_MARK = "linearity: code sweep"
FALLBACK = re.compile(r"Starting (dynamic gmin|true gmin|spice3 gmin|source) stepping|Transient op started")
# Gmin stepping is the usual way into this circuit's first point and is not counted there
FIRST_FALLBACK = re.compile(r"Starting (\S+ )?source stepping|Transient op started")
# ngspice prints this table once the transient's own initial point has converged
INITIAL_SOLUTION = "Initial Transient Solution"


def curves(iout):
    """LSB, DNL of codes 1 to 63 and INL of codes 0 to 63, against the end-point line."""
    lsb = (iout[-1] - iout[0]) / (CODES - 1)
    if not lsb > 0:
        raise wrdata.InputError(f"full scale is not positive (I63 - I0 is {iout[-1] - iout[0]:.4g} A)")
    return lsb, np.diff(iout) / lsb - 1, (iout - iout[0]) / lsb - np.arange(CODES)


def figures(iout, iref):
    lsb, dnl, inl = curves(iout)
    if not iref[-1] > 0:
        raise wrdata.InputError(f"IREF at code 63 is not positive ({iref[-1]:.4g} A)")

    dnl_code = int(np.argmax(np.abs(dnl))) + 1
    inl_code = int(np.argmax(np.abs(inl)))
    gain = iout[-1] / ((CODES - 1) / CODES * iref[-1]) - 1

    results = {
        "dnl_lsb": abs(dnl[dnl_code - 1]),
        "inl_lsb": abs(inl[inl_code]),
        "gain_error_pct": abs(gain) * 100,
        "iout0_na": iout[0] * 1e9,
        "lsb_na": lsb * 1e9,
    }
    notes = [
        f"worst DNL {dnl[dnl_code - 1]:+.4f} LSB at code {dnl_code}",
        f"worst INL {inl[inl_code]:+.4f} LSB at code {inl_code}",
    ]
    return results, notes


def read_sweep(path):
    """IOUT and IREF of a sweep over the codes 0 to 63."""
    codes, values = wrdata.read(path, 2)
    if len(codes) != CODES:
        raise wrdata.InputError(f"{path}: {len(codes)} codes, expected {CODES}")
    if np.any(np.abs(codes - np.arange(CODES)) > 1e-6):
        raise wrdata.InputError(f"{path}: scale is not the codes 0 to {CODES - 1} in order")
    return values[:, 0], values[:, 1]


def marked(path):
    """Lines of the log, and the line numbers of the operating-point and sweep marks."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise wrdata.InputError(f"cannot read {path}: {error.strerror}")
    marks = [number for number, line in enumerate(lines) if line.strip() in (OP_MARK, SWEEP_MARK)]
    if [lines[number].strip() for number in marks] != [OP_MARK, SWEEP_MARK]:
        raise wrdata.InputError(f"{path}: expected the marks '{OP_MARK}' and '{SWEEP_MARK}' once each, in order")
    return lines, marks


def fallbacks(path):
    """Fallbacks that the sweep started beyond those of its first point.

    The sweep's first point starts from nothing, as the separate operating point before it does, so
    it may take the same fallbacks. Every other point must converge from the one before.
    """
    lines, (start, sweep) = marked(path)
    first = sum(bool(FALLBACK.search(line)) for line in lines[start:sweep])
    later = sum(bool(FALLBACK.search(line)) for line in lines[sweep:])
    return max(later - first, 0)


def first_point_fallbacks(path):
    """Source stepping and transient operating points taken to reach the first point.

    Both the separate operating point and the transient's own initial point count, since each
    starts from nothing. A well-defined start needs at most gmin stepping.
    """
    lines, (start, sweep) = marked(path)
    initial = next((number for number in range(sweep, len(lines)) if INITIAL_SOLUTION in lines[number]), None)
    if initial is None:
        raise wrdata.InputError(f"{path}: no '{INITIAL_SOLUTION}' after the sweep mark")
    return sum(bool(FIRST_FALLBACK.search(line)) for line in lines[start:initial])


def measure(path, log=None):
    results, notes = figures(*read_sweep(path))
    if log is not None:
        results["fallbacks"] = fallbacks(log)
        results["first_point_fallbacks"] = first_point_fallbacks(log)
    return results, notes


def main():
    parser = argparse.ArgumentParser(
        description="End-point DNL and INL in LSB of the measured full scale over 63, and gain error of "
        "IOUT at code 63 (offset included) against 63/64 of the IREF pin current at that code."
    )
    parser.add_argument("path", help="output of 'wrdata FILE iout iref' over the codes 0 to 63, currents in A")
    parser.add_argument("--log", help="ngspice log of the run; prints the fallbacks of the sweep past its first point, "
                        "and the source stepping and transient operating points of the first point")
    arguments = parser.parse_args()
    wrdata.run(lambda: measure(arguments.path, arguments.log))


if __name__ == "__main__":
    main()
