#!/usr/bin/env python3
"""Largest difference between the linearity staircase and each code's own operating point."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "measure"))
import linearity  # noqa: E402
import wrdata  # noqa: E402

CODES = linearity.CODES
LIMIT_LSB = 1e-3

CODE_MARK = re.compile(r"^linearity_dc: code (\d+)")
TRANSIENT_OP = "Transient op started"


def difference(staircase_path, dc_path):
    """Largest |staircase - DC| in LSB of the DC deck (code-63 current over 63), and its code."""
    staircase = linearity.read_sweep(staircase_path)[0]
    dc = linearity.read_sweep(dc_path)[0]
    lsb = dc[-1] / (CODES - 1)
    if not lsb > 0:
        raise wrdata.InputError(f"{dc_path}: IOUT at code 63 is not positive ({dc[-1]:.4g} A)")
    error = np.abs(staircase - dc) / lsb
    code = int(np.argmax(error))
    return error[code], code


def transient_codes(log_path):
    """Codes of the DC log whose operating point came from a transient, which may not have settled."""
    try:
        lines = Path(log_path).read_text().splitlines()
    except OSError as error:
        raise wrdata.InputError(f"cannot read {log_path}: {error.strerror}")
    codes, code = [], None
    for line in lines:
        mark = CODE_MARK.match(line.strip())
        if mark:
            code = int(mark.group(1))
        elif TRANSIENT_OP in line and code is not None and code not in codes:
            codes.append(code)
    if code != CODES - 1:
        raise wrdata.InputError(f"{log_path}: the DC log does not reach code {CODES - 1}")
    return codes


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("staircase", help="lin.dat of the linearity staircase")
    parser.add_argument("dc", help="lin.dat of benches/blocks/linearity_dc.sp")
    parser.add_argument("--dc-log", help="run.log of the DC deck; codes solved by a transient operating point fail")
    parser.add_argument("--limit", type=float, default=LIMIT_LSB, help="largest difference allowed, LSB")
    parser.add_argument("--label", default="", help="printed in front of the result, for example the corner")
    arguments = parser.parse_args()

    try:
        worst, code = difference(arguments.staircase, arguments.dc)
        unsettled = transient_codes(arguments.dc_log) if arguments.dc_log else []
    except wrdata.InputError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)

    prefix = f"{arguments.label}: " if arguments.label else ""
    print(f"{prefix}largest |staircase - DC| {worst:.3g} LSB at code {code} (limit {arguments.limit:g} LSB)")
    failed = not worst <= arguments.limit
    if unsettled:
        print(f"{prefix}DC points from a transient operating point at codes {unsettled}")
        failed = True
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
