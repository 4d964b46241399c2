import os
import shutil
import subprocess
import tempfile
from pathlib import Path

import numpy as np

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
EPSILON_0 = 8.8541878128e-12

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
LENGTHS_UM = (1.0, 2.0, 4.0, 6.0, 8.0, 10.0)
TABLE_WIDTH_UM = 10.0
DRAIN_V = 0.6

# CORNERS
# name: (model section, temperature in C)
CORNERS = {
    "tt_27": ("mos_tt", 27.0),
    "ss_m40": ("mos_ss", -40.0),
    "ff_125": ("mos_ff", 125.0),
    "tt_m40": ("mos_tt", -40.0),
    "tt_125": ("mos_tt", 125.0),
}

# The kit scales the oxide thickness per corner (2.2404 nm NMOS and
# 1.9704 nm PMOS at typical, times 1.04 slow and 0.96 fast).
OXIDE_NM = {"sg13_lv_nmos": 2.2404, "sg13_lv_pmos": 1.9704}
OXIDE_SCALE = {"mos_tt": 1.0, "mos_ss": 1.04, "mos_ff": 0.96}
OXIDE_PERMITTIVITY = 3.9

# Per-instance mismatch of the kit (sg13g2_moslv_mismatch.lib), one sigma
KIT_DELVTO_V_UM = {"sg13_lv_nmos": 3.9e-3, "sg13_lv_pmos": 2.2e-3}
KIT_FACTUO_UM = {"sg13_lv_nmos": 5.0e-3, "sg13_lv_pmos": 3.3e-3}
KIT_SIGMA_W_UM = 4e-3
KIT_SIGMA_L_UM = 2e-3

DESIGN_DIR = Path(__file__).resolve().parent
TABLE_DIR = DESIGN_DIR / "tables"


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def oxide_capacitance(device, section="mos_tt"):
    """Gate oxide capacitance per area in F/m2."""
    process = section.replace("_mismatch", "")
    tox = OXIDE_NM[device] * 1e-9 * OXIDE_SCALE[process]
    return OXIDE_PERMITTIVITY * EPSILON_0 / tox


def instance(name, device, drain, gate, source, w_um, l_um, extra="", bulk="0"):
    """One single-finger kit device with its junction areas."""
    diffusion = 0.29
    area = w_um * diffusion
    perimeter = 2 * (w_um + diffusion)
    line = (f"{name} {drain} {gate} {source} {bulk} {device} w={w_um:.6g}u l={l_um:.6g}u ng=1 "
            f"as={area:.6g}p ad={area:.6g}p ps={perimeter:.6g}u pd={perimeter:.6g}u")
    return line + (" " + extra if extra else "")


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    init = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not init.is_file():
        raise RuntimeError(f"kit init file missing: {init}")
    return Path(root)


def make_run_dir(run_dir=None):
    if run_dir is None:
        return Path(tempfile.mkdtemp(prefix="kowl_design_"))
    path = Path(run_dir)
    path.mkdir(parents=True, exist_ok=True)
    return path


def run_deck(deck, run_dir, name, timeout_s=180, columns=True):
    """Run one batch deck in run_dir and return its wrdata columns (x, y1, y2, ...)."""
    if shutil.which("ngspice") is None:
        raise RuntimeError("ngspice not found")
    root = pdk_root()
    run_dir = make_run_dir(run_dir)
    init = run_dir / ".spiceinit"
    if not init.exists():
        text = (root / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit").read_text()
        init.write_text(text + "\nset num_threads=1\n")
    deck_path = run_dir / f"{name}.sp"
    data_path = run_dir / f"{name}.dat"
    log_path = run_dir / f"{name}.log"
    if data_path.exists():
        data_path.unlink()
    deck_path.write_text(deck.replace("@DATA@", data_path.name))

    env = dict(os.environ, PDK="ihp-sg13g2", PDK_ROOT=str(root))
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=run_dir, env=env,
                                stdout=log, stderr=subprocess.STDOUT, timeout=timeout_s)
    log_text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck_path} (exit {result.returncode}), see {log_path}")
    # gmin and source stepping may recover a singular first pivot, but when they all
    # fail ngspice falls back to a transient operating point, which is refused
    for marker in ("Error", "error:", "Transient op", "Timestep too small"):
        if marker in log_text:
            raise RuntimeError(f"ngspice log {log_path} reports '{marker}'")
    if not columns:
        return None
    if not data_path.exists():
        raise RuntimeError(f"ngspice wrote no data for {deck_path}")

    data = np.loadtxt(data_path, ndmin=2)
    # wrdata repeats the scale before every vector
    return np.column_stack([data[:, 0]] + [data[:, k] for k in range(1, data.shape[1], 2)])
