#!/usr/bin/env python3

import math
import os
import re
import subprocess
import sys
import time
from pathlib import Path
from string import Template

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
import linearity  # noqa: E402
import wrdata  # noqa: E402

TEMPLATES = ROOT / "benches" / "model"
TOP = ROOT / "circuits" / "kowl.sp"
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

LADDER_CODES = (0, 1, 2, 4, 8, 16, 32, 63)
MIRROR_SHARES = (0, 0.25, 0.5, 0.75, 1)
STEP_TIME = 200.5e-9  # middle of the code edge in step.sp
SETTLED_WINDOW = 0.5e-6  # end of the step run taken as the final value

# ngspice warns of a singular matrix on the first try of an operating point and then converges by gmin
# stepping, so that warning alone is no failure. The transient op fallback is, since it can leave nodes unsettled.
FAILURES = re.compile(r"\berror\b|aborted|timestep too small|iteration limit|transient op", re.IGNORECASE)
PLACEHOLDER = re.compile(r"\$[A-Z][A-Z_]*")


# DECKS
def top_subcircuit(path=TOP):
    """The top subcircuit kowl from circuits/kowl.sp, with the ladder's instance moved to the front."""
    lines = Path(path).read_text().splitlines()
    try:
        start = next(n for n, line in enumerate(lines) if line.split()[:2] == [".subckt", "kowl"])
        stop = next(n for n in range(start, len(lines)) if lines[n].split()[:2] == [".ends", "kowl"])
    except StopIteration:
        raise wrdata.InputError(f"{path}: no .subckt kowl ... .ends kowl block")
    body = lines[start + 1 : stop]
    ladder = [line for line in body if line.lower().startswith("xladder ")]
    if len(ladder) != 1:
        raise wrdata.InputError(f"{path}: expected one Xladder instance in kowl, found {len(ladder)}")

    # Mismatch draws follow the order of devices in the flattened netlist, so the ladder goes first
    # to draw the same units as in the ladder run.
    others = [line for line in body if line not in ladder]
    return "\n".join([lines[start]] + ladder + others + [lines[stop]])


def write_deck(name, directory, values):
    text = Template((TEMPLATES / f"{name}.sp").read_text()).safe_substitute(values)
    left = sorted(set(PLACEHOLDER.findall(text)))
    if left:
        raise wrdata.InputError(f"benches/model/{name}.sp: no value for {', '.join(left)}")
    deck = Path(directory) / f"{name}.sp"
    deck.write_text(text)
    return deck


def check_log(text, name):
    """Raise on an ngspice log that reports an error, a convergence failure or an abort."""
    for line in text.splitlines():
        if FAILURES.search(line):
            raise wrdata.InputError(f"{name} run failed: {line.strip()}")


def simulate(name, directory, values):
    deck = write_deck(name, directory, values)
    log = Path(directory) / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=directory, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        raise wrdata.InputError(f"{name} run failed: ngspice exit code {result.returncode}, see {log}")
    check_log(text, name)


# LADDER RUN
def read_ladder(path):
    """IOUTL, DUMPL, IREF and the IREF pin voltage at code 0, each bit alone and code 63."""
    steps, values = wrdata.read(path, 5)
    if len(steps) != len(LADDER_CODES) or np.any(np.abs(steps - np.arange(len(LADDER_CODES))) > 1e-6):
        raise wrdata.InputError(f"{path}: {len(steps)} points, expected the steps 0 to {len(LADDER_CODES) - 1}")
    return {code: values[n] for n, code in enumerate(LADDER_CODES)}


def fit_ladder(points):
    ioutl = {code: row[0] for code, row in points.items()}
    total = {code: row[0] + row[1] for code, row in points.items()}
    iref = points[63][2]
    if not (iref > 0 and total[63] > 0):
        raise wrdata.InputError(f"ladder run: IREF {iref:.4g} A and ladder current {total[63]:.4g} A at code 63")
    weights = [(ioutl[1 << k] - ioutl[0]) / total[1 << k] for k in range(6)]
    return {
        "weights": weights,
        "ratio": total[63] / iref,
        "ioutl0": ioutl[0],
        "ioutl63": ioutl[63],
        "total63": total[63],
        "rpin": points[63][3] / iref,
        "superposition": sum(ioutl[1 << k] - ioutl[0] for k in range(6)) - (ioutl[63] - ioutl[0]),
    }


# MIRROR RUN
def read_mirror(path):
    """IOUT at each share of the full-scale current drawn from IOUTL."""
    shares, values = wrdata.read(path, 3)
    if len(shares) != len(MIRROR_SHARES) or np.any(np.abs(shares - np.array(MIRROR_SHARES)) > 1e-6):
        raise wrdata.InputError(f"{path}: {len(shares)} points, expected the shares {MIRROR_SHARES}")
    return values[:, 0]


def fit_mirror(iout, full):
    gain = (iout[-1] - iout[0]) / full
    if not gain > 0:
        raise wrdata.InputError(f"mirror run: gain {gain:.4g} is not positive")
    line = iout[0] + gain * full * np.array(MIRROR_SHARES)
    return {"gain": gain, "iout0": iout[0], "bow": np.max(np.abs(iout - line)) / gain / full}


# STEP RUN
def read_step(path):
    time_points, values = wrdata.read(path, 1, strict=False, min_rows=20)
    return time_points, values[:, 0]


def fit_step(time_points, iout, lsb):
    """Time from the code edge to 63 % of the step, after checking that the end has settled."""
    if time_points[-1] < STEP_TIME + 2 * SETTLED_WINDOW:
        raise wrdata.InputError(f"step run stops at {time_points[-1]:.3g} s")
    before = iout[time_points < STEP_TIME - 10e-9]
    after = iout[time_points > time_points[-1] - SETTLED_WINDOW]
    if before.size == 0 or after.size == 0:
        raise wrdata.InputError("step run: no points before the edge or at the end")
    start, final = before[-1], np.mean(after)
    if np.ptp(after) > 0.5 * lsb:
        raise wrdata.InputError(f"step run: IOUT still moves {np.ptp(after) / lsb:.2f} LSB at the end")
    if not final - start > 32 * lsb:
        raise wrdata.InputError(f"step run: step of {(final - start) / lsb:.1f} LSB, expected about 63")

    level = start + (1 - math.exp(-1)) * (final - start)
    rising = np.nonzero((time_points > STEP_TIME) & (iout >= level))[0]
    if rising.size == 0:
        raise wrdata.InputError("step run: IOUT never reaches 63 % of the step")
    n = rising[0]
    crossing = time_points[n - 1] + (level - iout[n - 1]) * (time_points[n] - time_points[n - 1]) / (iout[n] - iout[n - 1])
    return crossing - STEP_TIME


# PARAMETERS
def fit(ladder, mirror, tau):
    return {
        **{f"w{k}": weight for k, weight in enumerate(ladder["weights"])},
        "gain": mirror["gain"] * ladder["ratio"],
        "ileak": mirror["gain"] * ladder["ioutl0"] + mirror["iout0"],
        "tau": tau,
        "rpin": ladder["rpin"],
    }


def model_card(parameters):
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise wrdata.InputError(f"fitted {name} is not finite")
    values = " ".join(f"{name}={value:.10g}" for name, value in parameters.items())
    return f".model kowl_fit kowl_model {values}\n"


# COMPARISON
def dnl_difference(model_iout, dac_iout):
    """Largest difference of end-point DNL between the model and the transistors, and its code."""
    _, model_dnl, _ = linearity.curves(np.asarray(model_iout))
    _, dac_dnl, _ = linearity.curves(np.asarray(dac_iout))
    difference = model_dnl - dac_dnl
    worst = int(np.argmax(np.abs(difference)))
    return abs(difference[worst]), worst + 1, difference[worst]


def environment():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise wrdata.InputError(f"{', '.join(missing)} not set; run through signoff")
    values = {name: os.environ[name] for name in names}
    values["STDCELLS"] = str(Path(values["PDK_ROOT"]) / STDCELLS)
    return values


def measure():
    values = environment()
    directory = values["SIGNOFF_DIR"]
    values["TOP"] = top_subcircuit()
    notes = []

    def timed(name, extra=None):
        started = time.monotonic()
        simulate(name, directory, {**values, **(extra or {})})
        notes.append(f"{name} run {time.monotonic() - started:.1f} s")

    # BLOCK RUNS
    timed("ladder")
    ladder = fit_ladder(read_ladder(Path(directory) / "ladder.dat"))

    timed("mirror", {"IFULL": f"{ladder['ioutl63']:.10g}", "ITOTAL": f"{ladder['total63']:.10g}"})
    mirror = fit_mirror(read_mirror(Path(directory) / "mirror.dat"), ladder["ioutl63"])

    timed("step")
    tau = fit_step(*read_step(Path(directory) / "step.dat"), lsb=mirror["gain"] * ladder["ioutl63"] / 63)

    parameters = fit(ladder, mirror, tau)
    (Path(directory) / "kowl_fit.mod").write_text(model_card(parameters))

    # MODEL AGAINST TRANSISTORS
    timed("model")
    model_iout, model_iref = linearity.read_sweep(Path(directory) / "model.dat")
    timed("dac")
    dac_iout, dac_iref = linearity.read_sweep(Path(directory) / "dac.dat")

    difference, code, signed = dnl_difference(model_iout, dac_iout)
    own, own_notes = linearity.figures(model_iout, model_iref)
    dac, _ = linearity.figures(dac_iout, dac_iref)

    figures = {
        "dnl_difference_lsb": difference,
        "dnl_lsb": own["dnl_lsb"],
        "inl_lsb": own["inl_lsb"],
        "gain_error_pct": own["gain_error_pct"],
        "transistor_dnl_lsb": dac["dnl_lsb"],
        "transistor_gain_error_pct": dac["gain_error_pct"],
        **{f"w{k}": parameters[f"w{k}"] for k in range(6)},
        "gain": parameters["gain"],
        "mirror_gain": mirror["gain"],
        "ileak_na": parameters["ileak"] * 1e9,
        "tau_ns": parameters["tau"] * 1e9,
        "rpin_kohm": parameters["rpin"] * 1e-3,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise wrdata.InputError(f"{name} is not finite")

    lsb = (dac_iout[-1] - dac_iout[0]) / 63
    notes += [
        f"worst DNL difference {signed:+.4f} LSB at code {code}",
        *(f"model {note}" for note in own_notes),
        f"ladder superposition error {ladder['superposition'] / lsb * mirror['gain']:+.4f} LSB at code 63",
        f"mirror bow {mirror['bow'] * 63:.4f} LSB against its two-point line",
    ]
    return figures, notes


def main():
    wrdata.run(measure)


if __name__ == "__main__":
    sys.exit(main())
