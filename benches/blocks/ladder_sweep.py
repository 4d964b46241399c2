#!/usr/bin/env python3
"""Systematic DNL of the ladder alone over unit length, inversion level, corner and temperature."""

import argparse
import math
import os
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
KIT_INIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/.spiceinit")
SPECIFIC_CURRENT = 0.184e-6  # A per square, sg13_lv_nmos at tt and 27 C, from a gm/ID sweep
IREF = 10e-6
THERMAL_VOLTAGE = 8.617e-5

CASES = {
    "typ": ("tt", 1.2, 27),
    "typ_cold": ("tt", 1.2, -40),
    "typ_hot": ("tt", 1.2, 125),
    "slow_cold": ("ss", 1.08, -40),
    "fast_hot": ("ff", 1.32, 125),
    "slow_hot": ("ss", 1.08, 125),
    "fast_cold": ("ff", 1.32, -40),
}


def unit_size(length, inversion):
    """Width for the two-unit equivalent to carry IREF at the given forward inversion level."""
    ratio = 2 * IREF / (inversion * SPECIFIC_CURRENT)
    width = ratio * length
    fingers = max(1, math.ceil(width / 8.0))
    return width, fingers


def run(length, inversion, case, headroom, lift):
    process, vdd, temp = CASES[case]
    width, fingers = unit_size(length, inversion)
    ut = THERMAL_VOLTAGE * (273.15 + temp)
    vx = lift + ut * (math.sqrt(1 + inversion) + 3) + headroom
    work = tempfile.mkdtemp(prefix="ladder_")
    try:
        subprocess.run([sys.executable, os.path.join(ROOT, "circuits/gen_ladder.py"), "--width", f"{width:.3f}",
                        "--length", f"{length}", "--fingers", str(fingers), "-o", os.path.join(work, "ladder.sp")],
                       check=True)
        deck = open(os.path.join(ROOT, "benches/blocks/ladder.sp")).read()
        deck = deck.replace("../../circuits/kowl_ladder.sp", "ladder.sp")
        deck = deck.replace("mos_tt", f"mos_{process}")
        deck = deck.replace(".param vdd=1.2 vlift=0.13 vx=0.42 wunit=16u lunit=8u ngunit=2",
                            f".param vdd={vdd} vlift={lift} vx={vx:.4f} wunit={width:.3f}u lunit={length}u ngunit={fingers}\n"
                            f".temp {temp}")
        with open(os.path.join(work, "run.sp"), "w") as handle:
            handle.write(deck)
        shutil.copy(KIT_INIT, work)
        env = dict(os.environ, PDK="ihp-sg13g2")
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=env, capture_output=True, text=True)
        data_path = os.path.join(work, "ladder.dat")
        if result.returncode != 0 or not os.path.exists(data_path):
            raise RuntimeError(f"ngspice failed for L={length} if={inversion} {case}:\n{result.stdout[-2000:]}")
        data = np.loadtxt(data_path)
    finally:
        shutil.rmtree(work, ignore_errors=True)
    if data.shape != (64, 4):
        raise RuntimeError(f"ladder.dat has shape {data.shape}")
    iout = data[:, 1]
    total = data[:, 1] + data[:, 3]
    lsb = (iout[63] - iout[0]) / 63
    dnl = np.diff(iout) / lsb - 1
    inl = (iout - iout[0]) / lsb - np.arange(64)
    worst = int(np.argmax(abs(dnl))) + 1
    return dict(length=length, inversion=inversion, case=case, width=width, fingers=fingers, vx=vx,
                dnl=abs(dnl).max(), dnl_code=worst, dnl_msb=dnl[31], inl=abs(inl).max(),
                ladder_ua=total.mean() * 1e6, gain_pct=(iout[63] / (63 / 64 * IREF) - 1) * 100)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--lengths", default="4,8")
    parser.add_argument("--inversions", default="30,60")
    parser.add_argument("--cases", default="typ,slow_cold,fast_hot,typ_cold,typ_hot")
    parser.add_argument("--headroom", type=float, default=0.05, help="V above LIFT + Ut(sqrt(1+if)+3)")
    parser.add_argument("--lift", type=float, default=0.13)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    jobs = [(float(l), float(i), c) for l in args.lengths.split(",") for i in args.inversions.split(",")
            for c in args.cases.split(",")]
    with ThreadPoolExecutor(args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, args.headroom, args.lift), jobs))
    print(f"{'L um':>5} {'if':>4} {'case':>10} {'W um':>6} {'VX':>6} {'dnl':>6} {'at':>3} {'msb':>7} {'inl':>6} "
          f"{'I uA':>6} {'gain %':>7}")
    for r in results:
        print(f"{r['length']:5g} {r['inversion']:4g} {r['case']:>10} {r['width']:6.2f} {r['vx']:6.3f} {r['dnl']:6.3f} "
              f"{r['dnl_code']:3d} {r['dnl_msb']:7.3f} {r['inl']:6.3f} {r['ladder_ua']:6.3f} {r['gain_pct']:7.2f}")


if __name__ == "__main__":
    main()
