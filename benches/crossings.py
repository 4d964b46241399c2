#!/usr/bin/env python3
"""Each block's shortest bench at the crossings of the specification's ranges, outside CI."""

import argparse
import os
import re
import shlex
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT_INIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"

# CROSSINGS
# name: (MOS section, resistor and capacitor section, VDD, temperature in C)
CROSSINGS = {
    "ss_1p08V_m40C": ("ss", "wcs", 1.08, -40),
    "ss_1p08V_125C": ("ss", "wcs", 1.08, 125),
    "ff_1p08V_125C": ("ff", "bcs", 1.08, 125),
    "ff_1p32V_m40C": ("ff", "bcs", 1.32, -40),
    "ss_rc_bcs_1p08V_m40C": ("ss", "bcs", 1.08, -40),
    "ff_rc_wcs_1p32V_125C": ("ff", "wcs", 1.32, 125),
}

# BENCHES
# Block benches carry their own model lines, which are replaced. Row benches take the models,
# VDD and temperature from the sign-off tool, so they are given them here, with the post
# script of their [[bench]] entry in the configuration.
BLOCK_BENCHES = {
    "bias": "benches/blocks/bias.sp",
    "ota": "benches/blocks/ota.sp",
}
ROW_BENCHES = {
    "ladder": "signoff/kowl_ladder.toml",
    "stability": "signoff/kowl.toml",
    "settling": "signoff/kowl.toml",
    "linearity": "signoff/kowl.toml",
}

FIGURE = re.compile(r"^\s*([A-Za-z_][\w()]*)\s*=\s*([-+0-9.eE]+)\s*$")
RESULT = re.compile(r"^RESULT (.*)$")


def model_lines(process, passives, vdd, temp):
    return (f".param vdd={vdd}\n.temp {temp}\n"
            f".lib cornerMOSlv.lib mos_{process}\n"
            f".lib cornerRES.lib res_{passives}\n.lib cornerCAP.lib cap_{passives}\n")


def block_deck(text, process, passives, vdd, temp):
    text = re.sub(r"(?m)^\.lib cornerMOSlv\.lib mos_\w+", f".lib cornerMOSlv.lib mos_{process}", text)
    text = re.sub(r"(?m)^\.lib cornerCAP\.lib cap_\w+", f".lib cornerCAP.lib cap_{passives}", text)
    text = re.sub(r"(?m)^\.lib cornerRES\.lib res_\w+", f".lib cornerRES.lib res_{passives}", text)
    text = re.sub(r"(?m)^\.param vdd=[\d.]+", f".param vdd={vdd}", text)
    text = re.sub(r"(?m)^\.temp .*$", f".temp {temp}", text)
    # The bias bench sweeps temperature itself: hold it at the crossing's.
    text = re.sub(r"(?m)^dc temp .*$", f"dc temp {temp} {temp} 1", text)
    return text.replace("../../circuits/", f"{ROOT}/circuits/")


def row_deck(text, process, passives, vdd, temp, options):
    title, _, body = text.partition("\n")
    body = body.replace("../circuits/", f"{ROOT}/circuits/")
    return f"{title}\n{model_lines(process, passives, vdd, temp)}.option {options}\n{body}"


def bench_entry(config, bench):
    """Deck, post script and simulator options of a bench in a sign-off configuration."""
    with open(ROOT / config, "rb") as handle:
        settings = tomllib.load(handle)
    for entry in settings.get("bench", []):
        if entry["name"] == bench:
            return entry["deck"], entry.get("post"), settings.get("spice", {}).get("options", "")
    raise SystemExit(f"crossings: no bench {bench} in {config}")


def run(crossing, bench, out):
    process, passives, vdd, temp = CROSSINGS[crossing]
    work = out / crossing / bench
    shutil.rmtree(work, ignore_errors=True)
    work.mkdir(parents=True)
    shutil.copy(KIT_INIT, work / ".spiceinit")

    if bench in BLOCK_BENCHES:
        deck, post = BLOCK_BENCHES[bench], None
        text = block_deck((ROOT / deck).read_text(), process, passives, vdd, temp)
    else:
        deck, post, options = bench_entry(ROW_BENCHES[bench], bench)
        text = row_deck((ROOT / deck).read_text(), process, passives, vdd, temp, options)
        text = text.replace(".control", ".control\nset num_threads=1\nset numdgt=10", 1)
    (work / "run.sp").write_text(text)

    env = dict(os.environ, PDK="ihp-sg13g2", SIGNOFF_DIR=str(work))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=work, env=env, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (work / "run.log").write_text(log)
    failed = result.returncode != 0 or re.search(r"(?im)^\s*error", log) is not None
    figures = {}
    for line in log.splitlines():
        match = RESULT.match(line.strip())
        if match:
            words = match.group(1).split()
            label = "_".join(words[:2])
            for name, value in zip(words[2::2], words[3::2]):
                figures.setdefault(f"{label}.{name}", []).append(value)
        else:
            match = FIGURE.match(line)
            if match and bench in BLOCK_BENCHES:
                figures.setdefault(match.group(1), []).append(match.group(2))

    if post and not failed:
        command = post.replace("$SIGNOFF_DIR", str(work))
        post_result = subprocess.run(shlex.split(command), cwd=ROOT, capture_output=True, text=True)
        (work / "post.log").write_text(post_result.stdout + post_result.stderr)
        if post_result.returncode != 0:
            failed = True
        for line in post_result.stdout.splitlines():
            match = FIGURE.match(line)
            if match:
                figures.setdefault(match.group(1), []).append(match.group(2))
    if not figures:
        failed = True
    return crossing, bench, failed, figures


def main():
    parser = argparse.ArgumentParser(description="Block and loop benches at the crossings of process, "
                                     "supply, temperature and passives; writes a table and exits 1 on any failed run.")
    parser.add_argument("--out", default="build/crossings")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--crossings", default=",".join(CROSSINGS))
    parser.add_argument("--benches", default=",".join(list(BLOCK_BENCHES) + list(ROW_BENCHES)))
    arguments = parser.parse_args()
    out = (ROOT / arguments.out).resolve()
    jobs = [(crossing, bench) for crossing in arguments.crossings.split(",")
            for bench in arguments.benches.split(",")]
    for crossing, bench in jobs:
        if crossing not in CROSSINGS or bench not in {**BLOCK_BENCHES, **ROW_BENCHES}:
            raise SystemExit(f"crossings: unknown crossing or bench {crossing} {bench}")

    with ThreadPoolExecutor(arguments.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, out), jobs))

    lines = []
    for crossing, bench, failed, figures in results:
        state = "FAILED" if failed else "ran"
        text = ", ".join(f"{name} {'/'.join(values)}" for name, values in figures.items())
        lines.append(f"{crossing:22s} {bench:10s} {state:6s} {text}")
    report = "\n".join(lines) + "\n"
    (out / "table.txt").write_text(report)
    sys.stdout.write(report)
    sys.exit(1 if any(failed for _, _, failed, _ in results) else 0)


if __name__ == "__main__":
    main()
