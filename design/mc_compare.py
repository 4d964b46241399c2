#!/usr/bin/env python3
"""Spread of DNL and INL over the samples of a linearity mismatch run, beside the UICM prediction."""

import argparse
import sys
from pathlib import Path

import numpy as np

import predictor

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
import linearity  # noqa: E402
import wrdata  # noqa: E402

CODES = linearity.CODES


def sample_curves(paths):
    if len(paths) < 3:
        raise ValueError(f"{len(paths)} samples, at least 3 are needed for a spread")
    dnl, inl = [], []
    for path in paths:
        _, sample_dnl, sample_inl = linearity.curves(linearity.read_sweep(path)[0])
        dnl.append(sample_dnl)
        inl.append(sample_inl)
    return np.array(dnl), np.array(inl)


def compare(paths, l_um, inversion):
    dnl, inl = sample_curves(paths)
    result = predictor.predict(l_um, inversion)
    msb = CODES // 2
    return {
        "samples": len(paths),
        "sigma_dnl_msb_lsb": float(np.std(dnl[:, msb - 1], ddof=1)),
        "mean_dnl_msb_lsb": float(np.mean(dnl[:, msb - 1])),
        "sigma_inl_worst_lsb": float(np.max(np.std(inl, axis=0, ddof=1))),
        "worst_dnl_lsb": float(np.max(np.abs(dnl))),
        "worst_inl_lsb": float(np.max(np.abs(inl))),
        "predicted_sigma_dnl_msb_lsb": result["sigma_dnl_msb_lsb"],
        "predicted_sigma_inl_lsb": result["sigma_inl_lsb"],
        "unit_w_um": result["w_um"],
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="folder of the run's samples, each holding lin.dat")
    parser.add_argument("--length", type=float, default=8.0, help="unit L in um")
    parser.add_argument("--inversion", type=float, default=54.3, help="i_f of the drawn unit (W 14.4 um)")
    parser.add_argument("--corner", default="typ_1p20V_27C", help="corner of the samples, as in the run folders")
    args = parser.parse_args(argv)
    paths = sorted(Path(args.run).glob(f"{args.corner}_sample_*/lin.dat"))
    try:
        figures = compare(paths, args.length, args.inversion)
    except (ValueError, wrdata.InputError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
