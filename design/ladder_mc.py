#!/usr/bin/env python3
import argparse
import math
import sys

import numpy as np

import kit
import predictor

CHECK_CODES = (31, 32, 63)
LADDERS = 60
SEEDS = (5, 6, 7, 8)
VX_V = 0.5


def unit(name, drain, gate, source, w_um, l_um, extra=""):
    fingers = max(1, math.ceil(w_um / 10.0 - 1e-9))
    diffusion = 0.29
    area = w_um * diffusion
    perimeter = 2 * (w_um + fingers * diffusion)
    line = (f"{name} {drain} {gate} {source} 0 sg13_lv_nmos w={w_um:.6g}u l={l_um:.6g}u ng={fingers} "
            f"as={area:.6g}p ad={area:.6g}p ps={perimeter:.6g}u pd={perimeter:.6g}u")
    return line + (" " + extra if extra else "")


def ladder(prefix, w_um, l_um, extra=""):
    lines = []
    for name, source, drain in predictor.ladder_units():
        def node(label):
            if label == predictor.LIFT:
                return "0"
            if label == predictor.OUT:
                return None
            return f"{prefix}_{label}"
        s = node(source)
        if name.startswith("out"):
            d, gate = f"{prefix}_io", f"ga{name[3:]}"
        elif name.startswith("dump"):
            d, gate = "vx", f"gb{name[4:]}"
        else:
            d, gate = node(drain) or "vx", "vg"
        lines.append(unit(f"x{prefix}_{name}", d, gate, s, w_um, l_um, extra))
    lines.append(f"v{prefix} vx {prefix}_io 0")
    return lines


def deck(w_um, l_um, seed):
    lines = [f"* M-2M ladder Monte Carlo, w={w_um:.4g}u l={l_um:g}u seed {seed}",
             ".lib cornerMOSlv.lib mos_tt_mismatch",
             f".option seed={seed} reltol=1e-6",
             ".temp 27",
             f"vvx vx 0 {VX_V}",
             f"iref 0 vg {predictor.IREF_A}"]

    # replica without mismatch, diode connected, source at LIFT = 0
    lines.append(unit("xrep_upper", "vg", "vg", "rep_mid", w_um, l_um, "mm_ok=0"))
    lines.append(unit("xrep_lower", "rep_mid", "vg", "0", w_um, l_um, "mm_ok=0"))

    # the code is altered on control sources so the mismatch draws stay put
    for k in range(predictor.BITS):
        lines.append(f"vc{k} c{k} 0 0")
        lines.append(f"ba{k} ga{k} 0 v = v(vg) * v(c{k})")
        lines.append(f"bb{k} gb{k} 0 v = v(vg) * (1 - v(c{k}))")
    lines += ladder("nom", w_um, l_um, "mm_ok=0")
    for j in range(LADDERS):
        lines += ladder(f"l{j}", w_um, l_um)

    probes = ["i(vnom)"] + [f"i(vl{j})" for j in range(LADDERS)]
    lines.append(".control")
    for code in CHECK_CODES:
        for k in range(predictor.BITS):
            lines.append(f"alter vc{k} dc = {(code >> k) & 1}")
        lines += ["op", f"print {' '.join(probes)} > @DATA@.{code}"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse_print(path):
    values = {}
    for line in path.read_text().splitlines():
        if "=" in line:
            key, value = line.split("=")
            values[key.strip()] = float(value)
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="kit Monte Carlo of the ladder at codes 31, 32 and 63")
    parser.add_argument("--length", type=float, default=8.0)
    parser.add_argument("--inversion", type=float, default=30.0)
    parser.add_argument("--run-dir")
    args = parser.parse_args(argv)
    run_dir = kit.make_run_dir(args.run_dir)
    prediction = predictor.predict(args.length, args.inversion, "tt_27")
    w_um = prediction["w_um"]

    currents = {code: [] for code in CHECK_CODES}
    nominal = {}
    for seed in SEEDS:
        name = f"ladder_s{seed}"
        kit.run_deck(deck(w_um, args.length, seed), run_dir, name, columns=False)
        for code in CHECK_CODES:
            values = parse_print(run_dir / f"{name}.dat.{code}")
            if len(values) != LADDERS + 1:
                raise RuntimeError(f"{name}: {len(values)} values at code {code}")
            nominal[code] = values["i(vnom)"]
            currents[code] += [values[f"i(vl{j})"] for j in range(LADDERS)]

    i31, i32, i63 = (np.array(currents[c]) for c in CHECK_CODES)
    lsb = i63 / 63
    dnl = (i32 - i31) / lsb - 1
    inl = (i32 - 32 * lsb) / lsb
    nominal_dnl = (nominal[32] - nominal[31]) / (nominal[63] / 63) - 1
    samples = i31.size
    print(f"unit W {w_um:.3f} um, L {args.length:g} um, i_f {args.inversion:g}, {samples} ladders, "
          f"seeds {' '.join(map(str, SEEDS))}")
    print(f"nominal ladder: MSB-step DNL {nominal_dnl:+.4f} LSB, full scale {nominal[63] * 1e6:.4f} uA")
    print(f"kit sigma of DNL at the MSB step {np.std(dnl, ddof=1):.4f} LSB "
          f"(predicted {prediction['sigma_dnl_msb_lsb']:.4f}), sampling error {1 / math.sqrt(2 * (samples - 1)):.0%}")
    print(f"kit sigma of INL at code 32 {np.std(inl, ddof=1):.4f} LSB "
          f"(predicted {math.sqrt((prediction['inl_rows'][32] ** 2) @ (prediction['unit_sigma'] ** 2)):.4f})")
    return 0


if __name__ == "__main__":
    sys.exit(main())
