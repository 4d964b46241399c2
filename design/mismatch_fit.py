#!/usr/bin/env python3
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import kit
import uicm

SIZES_UM = ((1, 1), (4, 1), (2, 2), (5, 4), (2, 10), (4, 8), (10, 8), (8, 10))
SEEDS = (11, 23)
INSTANCES = 200
LEVELS = (0.1, 0.2, 0.5, 1, 2, 5, 10, 20, 50, 100)
WEAK_LIMIT = 0.3  # highest i_f of the weak-inversion check
DELVTO_TOLERANCE = 0.15
PERTURBATION = 0.01


def deck(device, w_um, l_um, seed):
    polarity = "n" if device.endswith("nmos") else "p"
    sign = 1 if polarity == "n" else -1
    lines = [f"* single-device mismatch, {device} w={w_um}u l={l_um}u seed {seed}",
             ".lib cornerMOSlv.lib mos_tt_mismatch",
             f".option seed={seed}",
             ".temp 27",
             ".option reltol=1e-6",
             "vg gate 0 0",
             f"eg g 0 gate 0 {sign}",
             f"vd d 0 {sign * kit.DRAIN_V}"]
    probes = []

    # every instance draws its own delvto, factuo, dw and dl
    for k in range(INSTANCES):
        lines.append(f"vm{k} s{k} 0 0")
        lines.append(kit.instance(f"xm{k}", device, "d", "g", f"s{k}", w_um, l_um))
        probes.append(f"i(vm{k})")

    # nominal and perturbed references without mismatch
    for tag, w_scale, l_scale in (("nom", 1, 1), ("wp", 1 + PERTURBATION, 1), ("wm", 1 - PERTURBATION, 1),
                                  ("lp", 1, 1 + PERTURBATION), ("lm", 1, 1 - PERTURBATION)):
        lines.append(f"vm{tag} s{tag} 0 0")
        lines.append(kit.instance(f"xm{tag}", device, "d", "g", f"s{tag}", w_um * w_scale, l_um * l_scale,
                                  extra="mm_ok=0"))
        probes.append(f"i(vm{tag})")
    lines += [".control", "dc vg -0.3 1.2 0.01", "wrdata @DATA@ " + " ".join(probes), ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(job):
    device, w_um, l_um, seed, run_dir = job
    name = f"mc_{device}_w{w_um}_l{l_um}_s{seed}"
    data = kit.run_deck(deck(device, w_um, l_um, seed), run_dir, name)
    return job, data


def log_ratio(plus, minus):
    return np.log(np.abs(plus) / np.abs(minus)) / math.log((1 + PERTURBATION) / (1 - PERTURBATION))


def analyse(device, w_um, l_um, runs):
    """Relative current sigma at the chosen inversion levels, pooled over seeds."""
    gate = runs[0][:, 0]
    nominal = np.abs(runs[0][:, INSTANCES + 1])
    for data in runs[1:]:
        if not np.allclose(np.abs(data[:, INSTANCES + 1]), nominal, rtol=1e-9):
            raise RuntimeError("nominal device differs between seeds")
    samples = np.hstack([np.abs(data[:, 1:INSTANCES + 1]) for data in runs])

    # separate instances and separate seeds must draw separately
    first = samples[len(gate) // 3]
    if np.unique(np.round(first / first.mean(), 12)).size != samples.shape[1]:
        raise RuntimeError(f"{device} w={w_um} l={l_um}: instances share mismatch draws")

    sign = 1.0 if device.endswith("nmos") else -1.0
    extraction = uicm.extract_acm(gate, nominal, 27.0)
    i_f = nominal / extraction["i_s"]
    ratio = np.log(samples / nominal[:, None])
    s_w = log_ratio(runs[0][:, INSTANCES + 2], runs[0][:, INSTANCES + 3])
    s_l = log_ratio(runs[0][:, INSTANCES + 4], runs[0][:, INSTANCES + 5])
    points = []
    for level in LEVELS:
        k = int(np.argmin(np.abs(np.log(i_f / level))))
        if abs(math.log(i_f[k] / level)) > 0.5:
            raise RuntimeError(f"{device} w={w_um} l={l_um}: sweep misses i_f = {level}")
        variance = float(np.var(ratio[k], ddof=1))
        fixed = (s_w[k] * kit.KIT_SIGMA_W_UM / w_um) ** 2 + (s_l[k] * kit.KIT_SIGMA_L_UM / l_um) ** 2
        points.append({"device": device, "w_um": w_um, "l_um": l_um, "vgs_v": sign * gate[k],
                       "i_f": float(i_f[k]), "sigma": math.sqrt(variance), "fixed_sigma": math.sqrt(fixed),
                       "s_w": float(s_w[k]), "s_l": float(s_l[k]), "samples": samples.shape[1],
                       "n": extraction["n"]})
    return points


def fit_device(points, device):
    chosen = [p for p in points if p["device"] == device]
    area = np.array([p["w_um"] * p["l_um"] for p in chosen])
    i_f = np.array([p["i_f"] for p in chosen])
    variance = np.array([p["sigma"] ** 2 for p in chosen])
    fixed = np.array([p["fixed_sigma"] ** 2 for p in chosen])
    error = np.array([math.sqrt(2.0 / (p["samples"] - 1)) for p in chosen])
    zero = np.zeros_like(i_f)

    coefficient, b_squared, residual = uicm.fit_mismatch(area, i_f, zero, variance, fixed, error)
    weak = i_f <= WEAK_LIMIT
    weak_coefficient, weak_residual = uicm.fit_mismatch_fixed_b(
        area[weak], i_f[weak], zero[weak], variance[weak], fixed[weak], error[weak], kit.KIT_FACTUO_UM[device])
    held_coefficient, held_residual = uicm.fit_mismatch_fixed_b(
        area, i_f, zero, variance, fixed, error, kit.KIT_FACTUO_UM[device])

    n = float(np.mean([p["n"] for p in chosen]))
    ut = kit.thermal_voltage(27.0)
    cox = kit.oxide_capacitance(device)
    result = {"device": device, "points": len(chosen), "n": n, "cox_f_per_m2": cox}
    result["coefficient_um2"] = coefficient
    result["b_squared_um2"] = b_squared
    result["residual"] = residual
    result["held_coefficient_um2"] = held_coefficient
    result["held_residual"] = held_residual
    result["weak_avt_mv_um"] = 1e3 * uicm.threshold_sigma_equivalent(weak_coefficient, n, ut)
    result["weak_residual"] = weak_residual
    result["noi_per_cm2"] = uicm.noi_from_coefficient(coefficient, n, cox, ut)
    result["held_noi_per_cm2"] = uicm.noi_from_coefficient(held_coefficient, n, cox, ut)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="fit of the UICM mismatch equation to kit Monte Carlo")
    parser.add_argument("--run-dir", help="folder for decks and logs")
    parser.add_argument("--jobs", type=int, default=2, choices=(1, 2))
    args = parser.parse_args(argv)
    run_dir = kit.make_run_dir(args.run_dir)
    command = "python3 design/mismatch_fit.py"

    jobs = [(device, w, l, seed, run_dir) for device in kit.DEVICES for w, l in SIZES_UM for seed in SEEDS]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(simulate, jobs))
    grouped = {}
    for job, data in results:
        grouped.setdefault(job[:3], []).append(data)

    points = []
    for (device, w, l), runs in grouped.items():
        points += analyse(device, w, l, runs)
    fits = [fit_device(points, device) for device in kit.DEVICES]

    # POINTS
    seeds = " ".join(str(s) for s in SEEDS)
    with open(kit.TABLE_DIR / "mismatch_points.csv", "w") as handle:
        handle.write(f"# generated by {command}; mos_tt_mismatch at 27 C, {INSTANCES} instances per seed, "
                     f"seeds {seeds}, sigma of ln(ID) against the nominal device\n")
        handle.write("device,w_um,l_um,vgs_v,i_f,sigma_rel,fixed_sigma_rel,s_w,s_l,samples\n")
        for p in points:
            handle.write(f"{p['device']},{p['w_um']:g},{p['l_um']:g},{p['vgs_v']:.3f},{p['i_f']:.4g},"
                         f"{p['sigma']:.5e},{p['fixed_sigma']:.3e},{p['s_w']:.4f},{p['s_l']:.4f},{p['samples']}\n")

    # FIT
    names = ("device", "points", "n", "cox_f_per_m2", "coefficient_um2", "b_squared_um2", "residual",
             "noi_per_cm2", "held_coefficient_um2", "held_noi_per_cm2", "held_residual",
             "weak_avt_mv_um", "weak_residual")
    with open(kit.TABLE_DIR / "mismatch_fit.csv", "w") as handle:
        handle.write(f"# generated by {command}; coefficient is N_oi/N*^2, held fits keep B at the kit's factuo, "
                     f"residual is the rms of ln(sigma measured/fitted)\n")
        handle.write(",".join(names) + "\n")
        for fit in fits:
            handle.write(",".join(str(fit[k]) if isinstance(fit[k], str) else f"{fit[k]:.5g}" for k in names) + "\n")

    failed = False
    for fit in fits:
        b_text = f"{math.sqrt(fit['b_squared_um2']) * 100:.2f} %um" if fit["b_squared_um2"] >= 0 \
            else f"B^2 negative ({fit['b_squared_um2']:.2e} um2)"
        print(f"{fit['device']}: N_oi {fit['noi_per_cm2']:.3e} cm^-2 (N_oi/N*^2 {fit['coefficient_um2']:.4e} um2), "
              f"{b_text}, residual {fit['residual'] * 100:.1f} %")
        print(f"  B held at kit factuo: N_oi {fit['held_noi_per_cm2']:.3e} cm^-2, residual "
              f"{fit['held_residual'] * 100:.1f} %")
        kit_avt = kit.KIT_DELVTO_V_UM[fit["device"]] * 1e3
        print(f"  weak inversion (i_f <= {WEAK_LIMIT}): A_VT {fit['weak_avt_mv_um']:.2f} mV um "
              f"against kit delvto {kit_avt:.2f} mV um, residual {fit['weak_residual'] * 100:.1f} %")
        if abs(fit["weak_avt_mv_um"] / kit_avt - 1) > DELVTO_TOLERANCE:
            print(f"  FAIL: weak-inversion fit is off the kit's delvto by more than {DELVTO_TOLERANCE:.0%}")
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
