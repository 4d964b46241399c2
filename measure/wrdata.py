import math
import sys

import numpy as np


class InputError(Exception):
    pass


def read(path, vectors, strict=True, min_rows=2):
    """Read an ngspice wrdata file of `vectors` (scale, value) column pairs.

    Returns the scale and an array of shape (rows, vectors). The scale must be
    the same in every pair and rise along the file (strictly, unless strict is
    False, which lets a transient repeat a time point).
    """
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise InputError(f"cannot read {path}: {error.strerror}")

    # Trailing blank lines are harmless, blank lines inside the data are not.
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise InputError(f"{path} is empty")

    columns = 2 * vectors
    rows = []
    for number, line in enumerate(lines, 1):
        tokens = line.split()
        if len(tokens) != columns:
            raise InputError(f"{path} line {number}: {len(tokens)} columns, expected {columns}")
        try:
            row = [float(token) for token in tokens]
        except ValueError:
            raise InputError(f"{path} line {number}: non-numeric token in '{line.strip()}'")
        if not all(math.isfinite(value) for value in row):
            raise InputError(f"{path} line {number}: value is not finite")
        rows.append(row)

    if len(rows) < min_rows:
        raise InputError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    data = np.array(rows)
    scale = data[:, 0]
    for pair in range(1, vectors):
        other = data[:, 2 * pair]
        tolerance = 1e-9 * np.maximum(np.abs(scale), 1e-30)
        bad = np.nonzero(np.abs(other - scale) > tolerance)[0]
        if bad.size:
            raise InputError(f"{path} line {bad[0] + 1}: scale of vector {pair + 1} differs from the first")

    steps = np.diff(scale)
    bad = np.nonzero(steps <= 0 if strict else steps < 0)[0]
    if bad.size:
        raise InputError(f"{path} line {bad[0] + 2}: scale does not rise")

    return scale, data[:, 1::2]


def window_mean(time, values, start, stop):
    """Time-weighted mean of a sampled signal between start and stop."""
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    area = np.sum(np.diff(grid) * (samples[1:] + samples[:-1]) / 2)
    return area / (stop - start)


def report(figures, notes=()):
    for note in notes:
        print(note)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(measure):
    """Call measure(), print its figures, and turn an InputError into exit code 2.

    measure() returns (figures, notes) or a list of them. Nothing is printed
    before every input has been read, so a bad file leaves no figure behind.
    """
    try:
        blocks = measure()
    except InputError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
    if isinstance(blocks, tuple):
        blocks = [blocks]
    for figures, notes in blocks:
        report(figures, notes)
