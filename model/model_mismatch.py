#!/usr/bin/env python3
"""Mismatch linearity of the KOWL model at typical, weights drawn from the UICM predictor and from the DAC's own run."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

import model_card

ROOT = model_card.ROOT
sys.path.insert(0, str(ROOT / "measure"))
import linearity  # noqa: E402
import wrdata  # noqa: E402
sys.path.insert(0, str(ROOT / "design"))
sys.path.insert(0, str(ROOT / "circuits"))
import gen_ladder  # noqa: E402
import predictor  # noqa: E402
import uicm  # noqa: E402

BITS = model_card.BITS
CODES = model_card.CODES
MSB_CODE = CODES // 2
BINARY = np.array([1 << k for k in range(BITS)], dtype=float)
CORNER = "typ_1p20V_27C"
RUN_PATTERN = f"{CORNER}*sample_*/lin.dat"
DNL_LIMIT = 0.5
INL_LIMIT = 0.75
STRETCH_DNL = 0.25
MATCH_LSB = 1e-3  # ngspice against the card's own sum
ROW_SAMPLES = 30  # the DAC's mismatch rows take the worst of this many
LOAD_V = 0.5

# The five free directions of the relative weight errors need six samples for a full-rank covariance.
MIN_RUN_SAMPLES = 6


class SourceError(ValueError):
    pass


# WEIGHT ERRORS

def bit_matrix():
    codes = np.arange(CODES)
    return ((codes[:, None] >> np.arange(BITS)) & 1).astype(float)


def relative_errors(coefficients):
    """Error of each bit against the binary share of the summed weights, so full scale is untouched."""
    coefficients = np.atleast_2d(coefficients)
    unit = coefficients.sum(axis=1, keepdims=True) / (CODES - 1)
    return coefficients / (BINARY * unit) - 1


def bit_fit(iout):
    """Least-squares offset and bit weights of one 64-code sweep, and the residual in LSB."""
    basis = np.hstack([np.ones((CODES, 1)), bit_matrix()])
    solution, *_ = np.linalg.lstsq(basis, iout, rcond=None)
    lsb = solution[1:].sum() / (CODES - 1)
    return solution[1:], (iout - basis @ solution) / lsb


def draw_correlated(covariance, samples, generator):
    values, vectors = np.linalg.eigh(covariance)
    values = np.clip(values, 0.0, None)
    return (generator.standard_normal((samples, len(values))) * np.sqrt(values)) @ vectors.T


# PREDICTOR SOURCE

def ladder_sizes():
    return gen_ladder.UNIT_W, gen_ladder.UNIT_L


def predictor_source(width_um, length_um):
    """Unit sigmas and the map from unit errors to bit weights at the drawn unit size."""
    corner = predictor.Corner("tt_27")
    inversion = 2.0 * length_um * predictor.IREF_A / (width_um * corner.isq_a(length_um))
    result = predictor.predict(length_um, inversion, corner)
    _, positions, gain, branch = predictor.sensitivities(inversion)
    _, table = predictor.code_coefficients(gain, positions)

    # Project every unit's effect on IOUT(code) onto offset plus bits, the form the model can carry.
    basis = np.hstack([np.ones((CODES, 1)), bit_matrix()])
    projection = np.linalg.lstsq(basis, table, rcond=None)[0]
    carried = basis @ projection
    lsb = branch.sum() / (CODES - 1)
    dnl_rows, inl_rows = predictor.linearity_coefficients(carried, lsb)
    sigma_dnl, sigma_inl = predictor.ladder_sigmas(dnl_rows, inl_rows, result["unit_sigma"])
    return {
        "inversion": inversion,
        "result": result,
        "branch": branch,
        "map": projection[1:],
        "sigma": result["unit_sigma"],
        "carried_sigma_dnl_msb": float(sigma_dnl[MSB_CODE - 1]),
        "carried_sigma_inl": float(sigma_inl.max()),
    }


def draw_predictor(source, samples, generator):
    errors = generator.standard_normal((samples, source["sigma"].size)) * source["sigma"]
    return relative_errors(source["branch"] + errors @ source["map"].T)


# DAC RUN SOURCE

def run_paths(folder):
    return sorted(Path(folder).glob(RUN_PATTERN))


def dac_run_source(paths):
    if len(paths) < MIN_RUN_SAMPLES:
        raise SourceError(f"{len(paths)} samples of the DAC's mismatch run ({RUN_PATTERN}), "
                          f"at least {MIN_RUN_SAMPLES} needed")
    errors, residuals, dnl, inl = [], [], [], []
    for path in paths:
        iout = linearity.read_sweep(path)[0]
        coefficients, residual = bit_fit(iout)
        errors.append(relative_errors(coefficients)[0])
        residuals.append(residual)
        _, sample_dnl, sample_inl = linearity.curves(iout)
        dnl.append(sample_dnl)
        inl.append(sample_inl)
    errors, residuals, dnl, inl = map(np.array, (errors, residuals, dnl, inl))
    return {
        "samples": len(paths),
        "covariance": np.cov(errors, rowvar=False, ddof=1),
        "mean_error": errors.mean(axis=0),
        "residual_rms_lsb": float(np.sqrt(np.mean(residuals ** 2))),
        "residual_worst_lsb": float(np.abs(residuals).max()),
        "sigma_dnl_msb": float(np.std(dnl[:, MSB_CODE - 1], ddof=1)),
        "sigma_inl": float(np.std(inl, axis=0, ddof=1).max()),
        "worst_dnl": float(np.abs(dnl).max()),
        "worst_inl": float(np.abs(inl).max()),
    }


# SIMULATION

def batch_deck(card, weight_sets, osdi, output):
    vdd, temp = model_card.corner_conditions(CORNER)
    lines = [f"* KOWL model, {len(weight_sets)} mismatch samples over the 64 codes",
             f".temp {temp:g}",
             f"Vdd vdd 0 {vdd:g}",
             f"Ven en 0 {vdd:g}",
             "Vcode code 0 0"]

    # Bit k of the swept code, offset by a quarter code so floor() never sits on an edge
    for k in range(BITS):
        lines.append(f"Bd{k} d{k} 0 v={vdd:g}*(floor((v(code)+0.25)/{1 << k})-2*floor((v(code)+0.25)/{2 << k}))")

    for n, weights in enumerate(weight_sets):
        lines.append(card.line(f"kowl_s{n}", **dict(zip(model_card.WEIGHTS, weights))))
        lines += model_card.iref_source(n, f"iref{n}")
        lines.append(f"Nkowl{n} d0 d1 d2 d3 d4 d5 en iref{n} iout{n} vdd 0 kowl_s{n}")
        lines.append(f"Vload{n} iout{n} 0 {LOAD_V:g}")

    vectors = " ".join(f"i(vload{n})" for n in range(len(weight_sets)))
    lines += [".control", "set num_threads=1", f"pre_osdi {osdi}", "option reltol=1e-7 abstol=1e-15",
              f"dc vcode 0 {CODES - 1} 1", "set numdgt=12", f"wrdata {output.name} {vectors}", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(card, weight_sets, folder, osdi, batch):
    folder.mkdir(parents=True, exist_ok=True)
    currents = []
    for start in range(0, len(weight_sets), batch):
        chunk = weight_sets[start:start + batch]
        name = f"batch_{start // batch:03d}"
        output = folder / f"{name}.dat"
        (folder / f"{name}.sp").write_text(batch_deck(card, chunk, osdi, output))
        model_card.run_ngspice(folder / f"{name}.sp", folder / f"{name}.log", output)
        codes, values = wrdata.read(output, len(chunk))
        if len(codes) != CODES or np.any(np.abs(codes - np.arange(CODES)) > 1e-6):
            raise model_card.SimulationError(f"{output}: sweep is not the codes 0 to {CODES - 1}")
        for column, weights in enumerate(chunk):
            expected = np.array(card.expected(range(CODES), weights))
            lsb = (expected[-1] - expected[0]) / (CODES - 1)
            difference = np.abs(values[:, column] - expected).max() / lsb
            if difference > MATCH_LSB:
                raise model_card.SimulationError(f"{output}: sample {start + column} is {difference:.3g} LSB "
                                                 "away from the card's weighted sum")
        currents.append(values.T)
    return np.vstack(currents)


def statistics(currents):
    dnl, inl = [], []
    for iout in currents:
        _, sample_dnl, sample_inl = linearity.curves(iout)
        dnl.append(sample_dnl)
        inl.append(sample_inl)
    dnl, inl = np.array(dnl), np.array(inl)
    worst_dnl = np.abs(dnl).max(axis=1)
    worst_inl = np.abs(inl).max(axis=1)
    sigma_dnl = dnl.std(axis=0, ddof=1)
    sigma_inl = inl.std(axis=0, ddof=1)
    return {
        "sigma_dnl_msb": float(sigma_dnl[MSB_CODE - 1]),
        "sigma_dnl_worst": float(sigma_dnl.max()),
        "sigma_dnl_code": int(np.argmax(sigma_dnl)) + 1,
        "sigma_inl_worst": float(sigma_inl.max()),
        "sigma_inl_code": int(np.argmax(sigma_inl)),
        "worst_dnl": float(worst_dnl.max()),
        "worst_inl": float(worst_inl.max()),
        "dnl_pass": int(np.sum(worst_dnl <= DNL_LIMIT)),
        "stretch_pass": int(np.sum(worst_dnl <= STRETCH_DNL)),
        "inl_pass": int(np.sum(worst_inl <= INL_LIMIT)),
        "samples": len(currents),
    }


# REPORT

def linearity_rows(figures):
    def cell(name, source):
        values = figures.get(source)
        if values is None:
            return "FAILED"
        if name.endswith("_pass"):
            return f"{100.0 * values[name] / values['samples']:.1f} % ({values[name]}/{values['samples']})"
        if name.endswith("_run"):
            share = values[name[:-4]] / values["samples"]
            return f"{100.0 * share ** ROW_SAMPLES:.1f} %"
        return f"{values[name]:.4f}"

    rows = [
        ("sigma DNL, MSB step", "sigma_dnl_msb"),
        ("sigma DNL, worst code", "sigma_dnl_worst"),
        ("3 sigma DNL, worst code", "three_dnl"),
        ("worst DNL", "worst_dnl"),
        (f"DNL yield, {DNL_LIMIT} LSB", "dnl_pass"),
        (f"stretch yield, {STRETCH_DNL} LSB", "stretch_pass"),
        ("sigma INL, worst code", "sigma_inl_worst"),
        ("3 sigma INL, worst code", "three_inl"),
        ("worst INL", "worst_inl"),
        (f"INL yield, {INL_LIMIT} LSB", "inl_pass"),
        (f"{ROW_SAMPLES}-sample run within {DNL_LIMIT} LSB DNL", "dnl_pass_run"),
        (f"{ROW_SAMPLES}-sample run within {STRETCH_DNL} LSB DNL", "stretch_pass_run"),
        (f"{ROW_SAMPLES}-sample run within {INL_LIMIT} LSB INL", "inl_pass_run"),
    ]
    return [(label, cell(name, "predictor"), cell(name, "dac_run")) for label, name in rows]


def report(context, figures, weight_sigma, notes):
    lines = [f"KOWL model mismatch run at {CORNER}, model figures (Verilog-A model in ngspice)",
             f"card {context['card']}, {context['samples']} samples a source, seed {context['seed']}",
             f"end-point DNL and INL in LSB, limits {DNL_LIMIT} and {INL_LIMIT} LSB, stretch {STRETCH_DNL} LSB",
             ""]
    for values in figures.values():
        if values is not None:
            values["three_dnl"] = 3 * values["sigma_dnl_worst"]
            values["three_inl"] = 3 * values["sigma_inl_worst"]
    lines += model_card.table(linearity_rows(figures), ("Figure", "Predictor", "DAC run"))
    lines.append("")
    lines.append("Relative weight sigma, % of each bit")
    rows = []
    for k in range(BITS):
        rows.append((f"w{k}",) + tuple("FAILED" if sigma is None else f"{100 * sigma[k]:.3f}"
                                      for sigma in (weight_sigma.get("predictor"), weight_sigma.get("dac_run"))))
    lines += model_card.table(rows, ("Bit", "Predictor", "DAC run"))
    lines.append("")
    lines += notes
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("card", help="kowl_fit.mod of the typical corner")
    parser.add_argument("--runs", default=str(ROOT / "build/signoff/kowl/spec/linearity"),
                        help="folder of the DAC's linearity runs, each sample holding lin.dat")
    parser.add_argument("--samples", type=int, default=500)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--batch", type=int, default=125, help="model instances a deck")
    parser.add_argument("--osdi", default=None)
    parser.add_argument("--work", default=str(ROOT / "build/model_runs/mismatch"))
    parser.add_argument("--record", default=str(ROOT / "build/records/model_mismatch.txt"))
    args = parser.parse_args(argv)
    if args.samples < 2 or args.batch < 1:
        parser.error("--samples must be 2 or more and --batch at least 1")

    record = Path(args.record)
    record.parent.mkdir(parents=True, exist_ok=True)
    try:
        card = model_card.read_card(args.card)
        osdi = model_card.osdi_path(args.osdi)
    except (model_card.CardError, model_card.SimulationError) as error:
        record.write_text(f"KOWL model mismatch run at {CORNER}: FAILED, {error}\n")
        print(f"error: {error}", file=sys.stderr)
        return 2

    figures, weight_sigma, notes, failed = {}, {}, [], False
    width, length = ladder_sizes()
    sources = {}
    try:
        sources["predictor"] = predictor_source(width, length)
    except (predictor.LadderError, uicm.TableError, ValueError) as error:
        notes.append(f"predictor: FAILED, {error}")
        failed = True
    try:
        sources["dac_run"] = dac_run_source(run_paths(args.runs))
    except (SourceError, wrdata.InputError) as error:
        notes.append(f"DAC run: FAILED, {error} under {args.runs}")
        failed = True

    started = time.monotonic()
    for index, (name, source) in enumerate(sources.items()):
        generator = np.random.default_rng([args.seed, index])
        if name == "predictor":
            errors = draw_predictor(source, args.samples, generator)
        else:
            errors = draw_correlated(source["covariance"], args.samples, generator)
        weight_sigma[name] = errors.std(axis=0, ddof=1)
        weight_sets = np.array(card.weights) * (1 + errors)
        try:
            currents = simulate(card, weight_sets, Path(args.work) / name, osdi, args.batch)
        except (model_card.SimulationError, wrdata.InputError) as error:
            notes.append(f"{name}: simulation FAILED, {error}")
            failed = True
            continue
        figures[name] = statistics(currents)
    elapsed = time.monotonic() - started

    # NOTES
    if "predictor" in sources:
        source = sources["predictor"]
        result = source["result"]
        notes.append(f"predictor: unit {width:g}/{length:g} um at i_f {source['inversion']:.1f}, tt_27, kit W and L spreads "
                     f"included. Unit errors drawn independently and mapped through the ladder's sensitivities "
                     f"onto the six weights (least squares over the codes).")
        notes.append(f"predictor, whole ladder: sigma DNL at the MSB step {result['sigma_dnl_msb_lsb']:.4f}, "
                     f"sigma INL {result['sigma_inl_lsb']:.4f}. Carried by per-bit weights: "
                     f"{source['carried_sigma_dnl_msb']:.4f} and {source['carried_sigma_inl']:.4f}.")
    if "dac_run" in sources:
        source = sources["dac_run"]
        notes.append(f"DAC run: {source['samples']} samples of {RUN_PATTERN}, weights fitted per sample by least "
                     f"squares and drawn from their covariance (mean error removed, it belongs to the card).")
        notes.append(f"DAC run, transistors: sigma DNL at the MSB step {source['sigma_dnl_msb']:.4f}, sigma INL "
                     f"{source['sigma_inl']:.4f}, worst DNL {source['worst_dnl']:.4f}, worst INL {source['worst_inl']:.4f}. "
                     f"Not carried by per-bit weights: residual {source['residual_rms_lsb']:.4f} LSB rms, "
                     f"{source['residual_worst_lsb']:.4f} LSB worst.")
    notes.append(f"ngspice: {len(figures)} of {len(sources)} sources simulated in {elapsed:.1f} s, "
                 f"{args.batch} instances a deck, one thread.")

    context = {"card": args.card, "samples": args.samples, "seed": args.seed}
    lines = report(context, {name: figures.get(name) for name in ("predictor", "dac_run")}, weight_sigma, notes)
    record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"written {record}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
