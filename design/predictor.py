#!/usr/bin/env python3
import argparse
import csv
import math
import sys
from pathlib import Path

import numpy as np

import kit
import uicm

BITS = 6
CODES = 1 << BITS
MSB_CODE = CODES // 2
IREF_A = 10e-6
DEVICE = "sg13_lv_nmos"
TARGET_DNL_LSB = 0.10
LIFT = "lift"
OUT = "out"  # IOUTL and DUMPL, both held at VX


class LadderError(ValueError):
    pass


# LADDER TOPOLOGY

def ladder_units():
    """Units as (name, source node, drain node); the source is the side toward LIFT."""
    units = []
    for k in range(BITS - 1, -1, -1):
        above = LIFT if k == BITS - 1 else f"n{k + 1}"
        units.append((f"series{k}", above, f"n{k}"))
        units.append((f"shunt{k}", f"n{k}", f"m{k}"))
        units.append((f"out{k}", f"m{k}", OUT))
        units.append((f"dump{k}", f"m{k}", OUT))
    units.append(("term_upper", "n0", "t"))
    units.append(("term_lower", "t", OUT))
    return units


def steering_position(name):
    """Position of a unit in the conducting network: a steering unit takes its pair's place."""
    for prefix in ("out", "dump"):
        if name.startswith(prefix):
            return "steer" + name[len(prefix):]
    return name


def active_units(code):
    units = []
    for name, source, drain in ladder_units():
        if name.startswith("out") and not (code >> int(name[3:])) & 1:
            continue
        if name.startswith("dump") and (code >> int(name[4:])) & 1:
            continue
        units.append((name, source, drain))
    return units


def solve_network(level_lift, level_out, injections=None, code=0):
    """Node inversion levels and unit currents (in units of the unit I_S) of the conducting ladder.

    With equal gates and thresholds every unit conducts I_S (i_source - i_drain), so the
    ladder is a linear network in the inversion levels. injections maps a unit name to an
    extra current (also in units of I_S) in parallel with that unit, flowing drain to source.
    """
    injections = injections or {}
    units = active_units(code)
    nodes = sorted({node for _, s, d in units for node in (s, d)} - {LIFT, OUT})
    index = {node: k for k, node in enumerate(nodes)}
    fixed = {LIFT: level_lift, OUT: level_out}
    matrix = np.zeros((len(nodes), len(nodes)))
    rhs = np.zeros(len(nodes))

    # KCL: current arriving through units whose source is the node leaves through units whose drain it is
    for name, source, drain in units:
        extra = injections.get(name, 0.0)
        for node, sign in ((source, 1.0), (drain, -1.0)):
            if node not in index:
                continue
            row = index[node]
            for other, weight in ((source, 1.0), (drain, -1.0)):
                if other in index:
                    matrix[row, index[other]] += sign * weight
                else:
                    rhs[row] -= sign * weight * fixed[other]
            rhs[row] -= sign * extra
    levels = dict(fixed)
    levels.update(zip(nodes, np.linalg.solve(matrix, rhs)))
    currents = {name: levels[s] - levels[d] + injections.get(name, 0.0) for name, s, d in units}
    return levels, currents


def sensitivities(level_lift, level_out=0.0):
    """Nominal unit levels and dI_steer_k/d(epsilon_p) for every position p, in units of I_S.

    epsilon_p is the relative current error of the unit at position p at fixed terminal voltages.
    """
    levels, nominal = solve_network(level_lift, level_out)
    positions = [steering_position(name) for name, _, _ in active_units(0)]
    nominal_by_position = {steering_position(name): value for name, value in nominal.items()}
    position_unit = {steering_position(name): name for name, _, _ in active_units(0)}
    gain = np.zeros((BITS, len(positions)))
    for column, position in enumerate(positions):
        unit = position_unit[position]
        _, perturbed = solve_network(level_lift, level_out, {unit: nominal_by_position[position]})
        for k in range(BITS):
            steer = f"dump{k}"
            gain[k, column] = perturbed[steer] - nominal[steer]
    branch = np.array([nominal[f"dump{k}"] for k in range(BITS)])
    return levels, positions, gain, branch


def code_coefficients(gain, positions):
    """Linear coefficients of IOUT(code) on every unit's relative error, in units of I_S."""
    names = [name for name, _, _ in ladder_units()]
    column = {position: k for k, position in enumerate(positions)}
    table = np.zeros((CODES, len(names)))
    for code in range(CODES):
        for unit, name in enumerate(names):
            if name.startswith("out") and not (code >> int(name[3:])) & 1:
                continue
            if name.startswith("dump") and (code >> int(name[4:])) & 1:
                continue
            p = column[steering_position(name)]
            table[code, unit] = sum(gain[k, p] for k in range(BITS) if (code >> k) & 1)
    return names, table


def linearity_coefficients(table, lsb):
    """DNL rows for codes 1..63 and INL rows for codes 0..63, end-point, per unit error."""
    full = table[CODES - 1]
    dnl = (table[1:] - table[:-1] - full / (CODES - 1)) / lsb
    codes = np.arange(CODES)[:, None]
    inl = (table - codes * full / (CODES - 1)) / lsb
    return dnl, inl


# KIT DATA

def read_fit(path, device):
    path = Path(path)
    if not path.is_file():
        raise uicm.TableError(f"fit missing: {path}")
    lines = path.read_text().splitlines()
    if not lines or not lines[0].startswith("# generated"):
        raise uicm.TableError(f"{path}: first line must say the file is generated")
    rows = list(csv.DictReader(lines[1:]))
    for row in rows:
        if row.get("device") == device:
            try:
                return {key: float(value) for key, value in row.items() if key != "device"}
            except (TypeError, ValueError) as error:
                raise uicm.TableError(f"{path}: unparsed value ({error})") from None
    raise uicm.TableError(f"{path}: no fit for {device}")


def interpolate_in_length(l_um, lengths, values):
    lengths = np.asarray(lengths)
    if l_um < lengths.min() - 1e-9 or l_um > lengths.max() + 1e-9:
        raise LadderError(f"L = {l_um} um lies outside the tabulated {lengths.min():g} to {lengths.max():g} um")
    return float(np.interp(l_um, lengths, values))


class Corner:
    def __init__(self, corner, tables=kit.TABLE_DIR, device=DEVICE):
        if corner not in kit.CORNERS:
            raise LadderError(f"unknown corner {corner}")
        self.name = corner
        self.section, self.temp_c = kit.CORNERS[corner]
        self.ut = kit.thermal_voltage(self.temp_c)
        tables = Path(tables)
        rows = [r for r in uicm.read_summary(tables / "summary.csv") if r["device"] == device and r["corner"] == corner]
        if not rows:
            raise uicm.TableError(f"summary has no rows for {device} at {corner}")
        rows.sort(key=lambda r: r["l_um"])
        self.lengths = [r["l_um"] for r in rows]
        self.n = [r["n"] for r in rows]
        self.isq = [r["isq_a"] for r in rows]
        self.curves = {r["l_um"]: uicm.read_table(tables / uicm.table_name(device, corner, r["l_um"])) for r in rows}

        # N_oi is held over corners, so N_oi/N*^2 scales with (n C'ox Ut)^-2
        fit = read_fit(tables / "mismatch_fit.csv", device)
        reference = fit["n"] * kit.oxide_capacitance(device, "mos_tt") * kit.thermal_voltage(27.0)
        self.fit_n = fit["n"]
        self.reference = reference
        self.coefficient_tt = fit["coefficient_um2"]
        self.b_squared = fit["b_squared_um2"]
        self.device = device

    def slope(self, l_um):
        return interpolate_in_length(l_um, self.lengths, self.n)

    def isq_a(self, l_um):
        return math.exp(interpolate_in_length(l_um, self.lengths, np.log(self.isq)))

    def coefficient(self, l_um):
        here = self.slope(l_um) * kit.oxide_capacitance(self.device, self.section) * self.ut
        return self.coefficient_tt * (self.reference / here) ** 2

    def spread_sensitivity(self, l_um, level):
        """s_w and s_l of a saturated device at an inversion level, interpolated in L."""
        level = np.asarray(level, dtype=float)
        results = []
        for column in ("s_w", "s_l"):
            per_length = []
            for length in self.lengths:
                curve = self.curves[length]
                per_length.append(np.interp(np.log(level), np.log(curve["i_f"]), curve[column]))
            per_length = np.array(per_length)
            results.append(np.array([interpolate_in_length(l_um, self.lengths, per_length[:, k])
                                     for k in range(level.size)]))
        return results


# PREDICTION

def unit_sigmas(corner, w_um, l_um, levels, spreads=True):
    """Relative current sigma of every unit at its own source and drain levels."""
    names = []
    sigmas = []
    for name, source, drain in ladder_units():
        i_f = max(levels[source], 0.0)
        i_r = max(levels[drain], 0.0)
        if i_f > 100.0 * 1.5:
            raise LadderError(f"unit {name} sits at i_f = {i_f:.0f}, above the fitted range")
        if spreads:
            s_w, s_l = corner.spread_sensitivity(l_um, [max(i_f, 1e-3)])
            sigma_w, sigma_l = kit.KIT_SIGMA_W_UM, kit.KIT_SIGMA_L_UM
        else:
            s_w, s_l, sigma_w, sigma_l = [1.0], [-1.0], 0.0, 0.0
        variance = uicm.current_variance(w_um, l_um, i_f, i_r, corner.coefficient(l_um), corner.b_squared,
                                         sigma_w, sigma_l, s_w[0], s_l[0])
        names.append(name)
        sigmas.append(math.sqrt(float(variance)))
    return names, np.array(sigmas)


def ladder_sigmas(dnl, inl, sigma):
    sigma_dnl = np.sqrt((dnl ** 2) @ (sigma ** 2))
    sigma_inl = np.sqrt((inl ** 2) @ (sigma ** 2))
    return sigma_dnl, sigma_inl


def predict(l_um, inversion, corner="tt_27", tables=kit.TABLE_DIR, spreads=True, level_out=0.0):
    if not (l_um > 0 and inversion > 0):
        raise LadderError("length and inversion level must be positive")
    data = corner if isinstance(corner, Corner) else Corner(corner, tables)
    isq = data.isq_a(l_um)

    # two units in series carry IREF at the ladder's inversion level
    w_um = 2.0 * l_um * IREF_A / (inversion * isq)
    if w_um <= 0 or not math.isfinite(w_um):
        raise LadderError("no valid unit width")
    levels, positions, gain, branch = sensitivities(inversion, level_out)
    names, table = code_coefficients(gain, positions)
    lsb = branch.sum() / (CODES - 1)
    dnl, inl = linearity_coefficients(table, lsb)
    unit_names, sigma = unit_sigmas(data, w_um, l_um, levels, spreads)
    assert unit_names == names
    sigma_dnl, sigma_inl = ladder_sigmas(dnl, inl, sigma)

    # area for the target at the same inversion levels: area and fixed parts separate
    area = w_um * l_um
    _, sigma_area_only = unit_sigmas(data, w_um, l_um, levels, spreads=False)
    area_part = (dnl[MSB_CODE - 1] ** 2) @ (sigma_area_only ** 2) * area
    fixed_part = sigma_dnl[MSB_CODE - 1] ** 2 - area_part / area
    needed = area_part / (TARGET_DNL_LSB ** 2 - fixed_part) if TARGET_DNL_LSB ** 2 > fixed_part else math.inf
    return {"corner": data.name, "l_um": l_um, "inversion": inversion, "w_um": w_um, "area_um2": area,
            "isq_a": isq, "levels": levels, "unit_names": names, "unit_sigma": sigma,
            "sigma_dnl_lsb": sigma_dnl, "sigma_dnl_msb_lsb": float(sigma_dnl[MSB_CODE - 1]),
            "worst_dnl_code": int(np.argmax(sigma_dnl)) + 1,
            "sigma_inl_lsb": float(sigma_inl.max()), "worst_inl_code": int(np.argmax(sigma_inl)),
            "area_needed_um2": needed, "fixed_dnl_lsb": math.sqrt(max(fixed_part, 0.0)),
            "dnl_rows": dnl, "inl_rows": inl}


def monte_carlo(result, samples, seed):
    """Python Monte Carlo on the linear ladder with exact end-point ratios."""
    generator = np.random.default_rng(seed)
    sigma = result["unit_sigma"]
    inversion = result["inversion"]
    levels, positions, gain, branch = sensitivities(inversion)
    _, table = code_coefficients(gain, positions)
    codes = np.arange(CODES)
    ideal = np.array([sum(branch[k] for k in range(BITS) if (c >> k) & 1) for c in codes])
    epsilon = generator.standard_normal((samples, sigma.size)) * sigma
    current = ideal[None, :] + epsilon @ table.T
    lsb = (current[:, -1] - current[:, 0]) / (CODES - 1)
    dnl = np.diff(current, axis=1) / lsb[:, None] - 1
    inl = (current - current[:, :1] - codes[None, :] * lsb[:, None]) / lsb[:, None]
    return {"sigma_dnl_msb_lsb": float(np.std(dnl[:, MSB_CODE - 1])),
            "sigma_inl_lsb": float(np.std(inl, axis=0).max()),
            "worst_dnl_mean_lsb": float(np.mean(np.abs(dnl).max(axis=1))),
            "worst_inl_mean_lsb": float(np.mean(np.abs(inl).max(axis=1)))}


def main(argv=None):
    parser = argparse.ArgumentParser(description="M-2M ladder DNL and INL sigma against unit size")
    parser.add_argument("--length", type=float, required=True, help="unit L in um")
    parser.add_argument("--inversion", type=float, required=True, help="i_f of two units in series at IREF")
    parser.add_argument("--corner", default="tt_27", help="tt (tt_27) or one of " + ", ".join(kit.CORNERS))
    parser.add_argument("--tables", default=str(kit.TABLE_DIR))
    parser.add_argument("--no-spreads", action="store_true", help="leave out the fixed W and L spreads")
    parser.add_argument("--samples", type=int, default=0, help="also run a Python Monte Carlo")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--codes", action="store_true", help="print sigma of DNL at every code")
    args = parser.parse_args(argv)
    corner = "tt_27" if args.corner == "tt" else args.corner
    try:
        result = predict(args.length, args.inversion, corner, args.tables, spreads=not args.no_spreads)
    except (LadderError, uicm.TableError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2

    print(f"corner {result['corner']}, i_f {result['inversion']:g}, I_SQ {result['isq_a'] * 1e9:.1f} nA")
    print(f"unit W {result['w_um']:.3f} um, L {result['l_um']:g} um, area {result['area_um2']:.1f} um2")
    print(f"sigma_dnl_lsb {result['sigma_dnl_msb_lsb']:.4f} (MSB step, code 31 to 32; worst code "
          f"{result['worst_dnl_code']})")
    print(f"sigma_inl_lsb {result['sigma_inl_lsb']:.4f} (worst code {result['worst_inl_code']})")
    print(f"area for {TARGET_DNL_LSB:.2f} LSB at the MSB step at these inversion levels: "
          f"{result['area_needed_um2']:.1f} um2 (fixed W and L spreads alone {result['fixed_dnl_lsb']:.4f} LSB)")
    if args.codes:
        for code, value in enumerate(result["sigma_dnl_lsb"], start=1):
            print(f"  code {code:2d} sigma_dnl {value:.4f}")
    if args.samples > 0:
        check = monte_carlo(result, args.samples, args.seed)
        print(f"monte carlo ({args.samples} samples, seed {args.seed}): sigma_dnl_lsb "
              f"{check['sigma_dnl_msb_lsb']:.4f}, sigma_inl_lsb {check['sigma_inl_lsb']:.4f}, "
              f"mean worst |DNL| {check['worst_dnl_mean_lsb']:.3f}, mean worst |INL| {check['worst_inl_mean_lsb']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
