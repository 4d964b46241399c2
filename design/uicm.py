import csv
import math
from pathlib import Path

import numpy as np

from kit import CHARGE

TABLE_COLUMNS = ("vgs_v", "id_a", "gm_id_per_v", "i_f", "i_f_gm", "s_w", "s_l")
SUMMARY_COLUMNS = ("device", "corner", "temp_c", "w_um", "l_um", "n", "vt0_v", "isq_a", "gm_id_max_per_v")


class TableError(ValueError):
    pass


# UICM RELATIONS

def pinch_off_function(level):
    """(VP - V)/Ut for an inversion level at that terminal."""
    level = np.asarray(level, dtype=float)
    if np.any(level <= 0):
        raise ValueError("inversion level must be positive")
    root = np.sqrt(1.0 + level)
    return root - 2.0 + np.log(root - 1.0)


def inversion_level(potential):
    """Inverse of pinch_off_function: inversion level from (VP - V)/Ut."""
    x = np.asarray(potential, dtype=float)

    # Newton on z = ln(sqrt(1+i) - 1), where x = exp(z) + z - 1 is monotonic
    z = np.where(x < 0.0, x + 1.0, np.log(np.maximum(x, 0.0) + 1.0))
    for _ in range(60):
        step = (np.exp(z) + z - 1.0 - x) / (np.exp(z) + 1.0)
        z = z - step
        if np.all(np.abs(step) < 1e-13):
            break
    root_minus_one = np.exp(z)
    return root_minus_one * (root_minus_one + 2.0)


def gm_id_normalised(i_f):
    """gm n Ut / ID of a saturated device."""
    return 2.0 / (1.0 + np.sqrt(1.0 + np.asarray(i_f, dtype=float)))


def level_from_gm_id(normalised):
    """Inversion level from gm n Ut / ID, saturated."""
    g = np.asarray(normalised, dtype=float)
    if np.any(g <= 0) or np.any(g > 1.0 + 1e-9):
        raise ValueError("gm n Ut / ID must lie in (0, 1]")
    return np.maximum((2.0 / g - 1.0) ** 2 - 1.0, 0.0)


def carrier_density_at_pinch_off(n, cox, ut):
    """N* = n C'ox Ut / q, per m2."""
    return n * cox * ut / CHARGE


# MISMATCH EQUATION

def level_term(i_f, i_r):
    """ln((1+if)/(1+ir)) / (if - ir), which tends to 1 in weak inversion."""
    i_f = np.asarray(i_f, dtype=float)
    i_r = np.asarray(i_r, dtype=float)
    if np.any(i_f < 0) or np.any(i_r < 0):
        raise ValueError("inversion levels must not be negative")
    difference = i_f - i_r
    close = np.abs(difference) < 1e-9 * (1.0 + i_f)
    safe = np.where(close, 1.0, difference)
    exact = np.log((1.0 + i_f) / (1.0 + i_r)) / safe
    return np.where(close, 1.0 / (1.0 + 0.5 * (i_f + i_r)), exact)


def current_variance(w_um, l_um, i_f, i_r, noi_coefficient_um2, b_squared_um2,
                     sigma_w_um=0.0, sigma_l_um=0.0, s_w=1.0, s_l=-1.0):
    """Relative drain current variance (sigma_ID/ID)^2 of one device.

    noi_coefficient_um2 is N_oi/N*^2 in um2 and b_squared_um2 is B^2 in um2. B^2 may
    be a fitted negative value (see fit_mismatch), but the area term must stay positive.
    The width and length spreads are absolute sigmas that do not shrink with area,
    weighted by the sensitivities s_w = dln ID/dln W and s_l = dln ID/dln L.
    """
    w_um = np.asarray(w_um, dtype=float)
    l_um = np.asarray(l_um, dtype=float)
    if np.any(w_um <= 0) or np.any(l_um <= 0):
        raise ValueError("width and length must be positive")
    if noi_coefficient_um2 <= 0:
        raise ValueError("N_oi must be positive")
    area = w_um * l_um
    numerator = noi_coefficient_um2 * level_term(i_f, i_r) + b_squared_um2
    if np.any(numerator <= 0):
        raise ValueError("mismatch equation is negative at this inversion level, outside its fitted range")
    fixed_part = (s_w * sigma_w_um / w_um) ** 2 + (s_l * sigma_l_um / l_um) ** 2
    return numerator / area + fixed_part


def noi_from_coefficient(coefficient_um2, n, cox, ut):
    """N_oi in cm^-2 from N_oi/N*^2 in um2."""
    nstar = carrier_density_at_pinch_off(n, cox, ut)
    return coefficient_um2 * 1e-12 * nstar ** 2 * 1e-4


def coefficient_from_noi(noi_per_cm2, n, cox, ut):
    nstar = carrier_density_at_pinch_off(n, cox, ut)
    return noi_per_cm2 * 1e4 / nstar ** 2 * 1e12


def threshold_sigma_equivalent(coefficient_um2, n, ut):
    """Pelgrom A_VT in V um that gives the same weak-inversion mismatch."""
    return math.sqrt(coefficient_um2) * n * ut


def fit_mismatch(area_um2, i_f, i_r, variance, fixed_variance, relative_error):
    """Weighted least squares of N_oi/N*^2 and B^2 to measured relative variances.

    Returns (coefficient_um2, b_squared_um2, residual_rms) where the residual is the
    rms of ln(measured/fitted sigma). B^2 is free to come out negative, which flags
    a shape error of the equation against the data.
    """
    area = np.asarray(area_um2, dtype=float)
    variance = np.asarray(variance, dtype=float)
    fixed = np.asarray(fixed_variance, dtype=float)
    weight = 1.0 / np.asarray(relative_error, dtype=float)
    if area.size < 3:
        raise ValueError("at least three points are needed")
    if np.any(~np.isfinite(variance)) or np.any(variance <= 0) or np.any(area <= 0):
        raise ValueError("variances and areas must be positive and finite")
    reduced = (variance - fixed) * area
    basis = np.column_stack([level_term(i_f, i_r), np.ones_like(area)])

    # relative weighting on the variance, not on the area-scaled value
    scale = weight / (variance * area)
    solution, *_ = np.linalg.lstsq(basis * scale[:, None], reduced * scale, rcond=None)
    coefficient, b_squared = solution
    fitted = basis @ solution / area + fixed
    ok = fitted > 0
    residual = np.sqrt(np.mean((0.5 * np.log(variance[ok] / fitted[ok])) ** 2)) if ok.all() else math.inf
    return float(coefficient), float(b_squared), float(residual)


def fit_mismatch_fixed_b(area_um2, i_f, i_r, variance, fixed_variance, relative_error, b_um):
    """As fit_mismatch with B held, fitting N_oi/N*^2 alone."""
    area = np.asarray(area_um2, dtype=float)
    variance = np.asarray(variance, dtype=float)
    fixed = np.asarray(fixed_variance, dtype=float) + b_um ** 2 / area
    weight = 1.0 / np.asarray(relative_error, dtype=float)
    basis = level_term(i_f, i_r) / area
    scale = weight / variance
    coefficient = float(np.sum(basis * (variance - fixed) * scale ** 2) / np.sum((basis * scale) ** 2))
    fitted = coefficient * basis + fixed
    residual = float(np.sqrt(np.mean((0.5 * np.log(variance / fitted)) ** 2)))
    return coefficient, residual


# EXTRACTION FROM A SWEEP

def extract_acm(vgs, current, temp_c, floor=1e-5):
    """Slope factor, threshold and specific current of a saturated sweep.

    n comes from the weak-inversion peak of gm/ID, and the threshold is the gate
    voltage where gm/ID falls to 2/3 of that peak, which is i_f = 3 in the UICM.
    The specific current is ID/3 there. PMOS sweeps are passed with negative vgs
    and are handled by magnitude. Points below floor times the largest current
    (near i_f = 0.005 for a sweep to 1.2 V) are left out of the peak search,
    because gate tunnelling, gmin and the deep-subthreshold tail bend gm/ID there.
    """
    from kit import thermal_voltage
    vgs = np.asarray(vgs, dtype=float)
    current = np.abs(np.asarray(current, dtype=float))
    sign = 1.0 if vgs[-1] > vgs[0] else -1.0
    drive = sign * vgs
    if np.any(np.diff(drive) <= 0) or np.any(current <= 0) or not np.all(np.isfinite(current)):
        raise TableError("sweep must be monotonic with positive finite currents")
    ut = thermal_voltage(temp_c)
    gm_id = np.gradient(np.log(current), drive)
    valid = current >= floor * current.max()
    if valid.sum() < 10:
        raise TableError("too few points above the current floor")
    peak_index = int(np.argmax(np.where(valid, gm_id, -np.inf)))
    if peak_index >= len(drive) - 2:
        raise TableError("gm/ID peak lies at the sweep edge")
    peak = gm_id[peak_index]
    n = 1.0 / (ut * peak)
    target = peak * 2.0 / 3.0
    above = np.nonzero(gm_id[peak_index:] < target)[0]
    if above.size == 0:
        raise TableError("gm/ID never falls to 2/3 of its peak")
    k = peak_index + int(above[0])
    fraction = (gm_id[k - 1] - target) / (gm_id[k - 1] - gm_id[k])
    vt = drive[k - 1] + fraction * (drive[k] - drive[k - 1])
    log_current = np.log(current[k - 1]) + fraction * (np.log(current[k]) - np.log(current[k - 1]))
    specific = math.exp(log_current) / 3.0
    return {"n": n, "vt": sign * vt, "i_s": specific, "gm_id": gm_id, "gm_id_max": peak}


# TABLE FILES

def _data_rows(path):
    path = Path(path)
    if not path.is_file():
        raise TableError(f"table missing: {path}")
    with open(path, newline="") as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("# generated"):
        raise TableError(f"{path}: first line must say the table is generated")
    rows = list(csv.reader(line for line in lines[1:] if line.strip()))
    if len(rows) < 2:
        raise TableError(f"{path}: no data")
    return rows[0], rows[1:]


def read_table(path):
    """One device, corner and length: columns of TABLE_COLUMNS as arrays."""
    header, rows = _data_rows(path)
    if tuple(header) != TABLE_COLUMNS:
        raise TableError(f"{path}: unexpected header {header}")
    try:
        values = np.array([[float(cell) for cell in row] for row in rows])
    except ValueError as error:
        raise TableError(f"{path}: unparsed value ({error})") from None
    if values.ndim != 2 or values.shape[1] != len(TABLE_COLUMNS) or not np.all(np.isfinite(values)):
        raise TableError(f"{path}: ragged or non-finite rows")
    table = {name: values[:, k] for k, name in enumerate(TABLE_COLUMNS)}
    if np.any(np.diff(table["i_f"]) <= 0) or np.any(table["id_a"] <= 0):
        raise TableError(f"{path}: i_f must rise monotonically and currents be positive")
    return table


def read_summary(path):
    header, rows = _data_rows(path)
    if tuple(header) != SUMMARY_COLUMNS:
        raise TableError(f"{path}: unexpected header {header}")
    summary = []
    for row in rows:
        if len(row) != len(SUMMARY_COLUMNS):
            raise TableError(f"{path}: ragged row {row}")
        entry = {"device": row[0], "corner": row[1]}
        try:
            for name, cell in zip(SUMMARY_COLUMNS[2:], row[2:]):
                entry[name] = float(cell)
        except ValueError as error:
            raise TableError(f"{path}: unparsed value ({error})") from None
        if entry["n"] <= 1.0 or entry["isq_a"] <= 0 or entry["l_um"] <= 0:
            raise TableError(f"{path}: implausible row {row}")
        summary.append(entry)
    return summary


def table_name(device, corner, l_um):
    return f"{device}_{corner}_l{l_um:g}.csv"
