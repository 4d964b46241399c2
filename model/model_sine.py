#!/usr/bin/env python3
"""Spectrum of the KOWL model driven by an ideal 6-bit quantiser's sine, at each corner's fitted card."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

import model_card

ROOT = model_card.ROOT
sys.path.insert(0, str(ROOT / "measure"))
import wrdata  # noqa: E402
BITS = model_card.BITS
TOP_CODE = model_card.CODES - 1
SAMPLES = 255                      # record length M
CYCLES = 7                         # J, no common factor with M
CLOCK_HZ = 10e3
PERIOD_S = 1 / CLOCK_HZ
HARMONICS = 10                     # THD over the 2nd to this one
EDGE_S = 1e-6
SAMPLE_LEAD_S = 1e-6               # IOUT is taken this long before the next edge
SOURCE_OHM = 1e3
LOAD_OHM = 50e3                    # near 0.5 V at full scale
LOAD_F = 100e-15
MATCH_LSB = 1e-3                   # sampled IOUT against the card's own sum


class SpectrumError(ValueError):
    pass


# QUANTISER AND SPECTRUM

def quantise(samples=SAMPLES, cycles=CYCLES, bits=BITS):
    """Codes of a full-scale sine over 0 to 2^bits - 1, rounded half up, as an ideal ADC gives them."""
    top = (1 << bits) - 1
    phase = 2 * np.pi * cycles * np.arange(samples) / samples
    return np.clip(np.floor(top / 2 * (1 + np.sin(phase)) + 0.5), 0, top).astype(int)


def harmonic_bin(order, cycles, samples):
    folded = (order * cycles) % samples
    return min(folded, samples - folded)


def figures(values, cycles=CYCLES, harmonics=HARMONICS):
    """SFDR, SINAD, THD and ENOB of a coherently sampled record, DC left out."""
    values = np.asarray(values, dtype=float)
    samples = values.size
    if samples < 2 * harmonics + 2 or values.ndim != 1:
        raise SpectrumError(f"{samples} samples are too few for {harmonics} harmonics")
    if not np.all(np.isfinite(values)):
        raise SpectrumError("record holds a value that is not finite")
    if np.gcd(cycles, samples) != 1:
        raise SpectrumError(f"{cycles} cycles in {samples} samples share a factor, so the record repeats")

    power = np.abs(np.fft.rfft(values - values.mean())) ** 2
    signal_bin = harmonic_bin(1, cycles, samples)
    signal = power[signal_bin]
    if not signal > 0:
        raise SpectrumError("no signal at the input frequency")
    rest = power.copy()
    rest[0] = rest[signal_bin] = 0.0
    spur_bin = int(np.argmax(rest))
    spur_order = next(order for order in range(2, samples + 1) if harmonic_bin(order, cycles, samples) == spur_bin)
    distortion = sum(power[harmonic_bin(order, cycles, samples)] for order in range(2, harmonics + 1))

    def ratio(numerator, denominator):
        return np.inf if denominator <= 0 else 10 * np.log10(numerator / denominator)

    sinad = ratio(signal, rest.sum())
    return {
        "sfdr_dbc": ratio(signal, rest[spur_bin]),
        "spur_order": spur_order,
        "sinad_db": sinad,
        "thd_dbc": -ratio(signal, distortion),
        "enob_bits": (sinad - 1.76) / 6.02,
        "power": power,
    }


# DECK

def pwl(codes, bit, vdd):
    levels = [vdd * ((int(code) >> bit) & 1) for code in codes]
    points = [(0.0, levels[0])]
    for n in range(1, len(levels)):
        if levels[n] != levels[n - 1]:
            points += [(n * PERIOD_S, levels[n - 1]), (n * PERIOD_S + EDGE_S, levels[n])]
    points.append((len(levels) * PERIOD_S, levels[-1]))
    pairs = [f"{time_s:.9g} {level:g}" for time_s, level in points]
    return "\n".join(f"+ {' '.join(pairs[k:k + 8])}" for k in range(0, len(pairs), 8))


def sine_deck(card, corner, codes, osdi, output):
    vdd, temp = model_card.corner_conditions(corner)
    stop = len(codes) * PERIOD_S
    lines = [f"* KOWL model sine record at {corner}", f".temp {temp:g}", f"Vdd vdd 0 {vdd:g}", f"Ven en 0 {vdd:g}"]

    # CODE SOURCES
    for k in range(BITS):
        lines += [f"Vd{k} drive{k} 0 PWL(", pwl(codes, k, vdd), "+ )", f"Rd{k} drive{k} d{k} {SOURCE_OHM:g}"]

    # FITTED CARD AND BIT-IDEAL REFERENCE
    instances = {"fit": card.line("kowl_fit"),
                 "ideal": card.line("kowl_ideal", **dict(zip(model_card.WEIGHTS, model_card.IDEAL_WEIGHTS)))}
    for name, line in instances.items():
        lines.append(line)
        lines += model_card.iref_source(name, f"iref_{name}")
        lines += [f"Nkowl_{name} d0 d1 d2 d3 d4 d5 en iref_{name} iout_{name} vdd 0 kowl_{name}",
                  f"Vsense_{name} iout_{name} load_{name} 0",
                  f"Rload_{name} load_{name} 0 {LOAD_OHM:g}",
                  f"Cload_{name} load_{name} 0 {LOAD_F:g}"]

    lines += [".control", "set num_threads=1", f"pre_osdi {osdi}", "option reltol=1e-6 abstol=1e-15",
              f"tran 0.1u {stop:g} 0 2u", "set numdgt=12",
              f"wrdata {output.name} i(vsense_fit) i(vsense_ideal)", "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(card, corner, codes, folder, osdi):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / "sine.sp"
    output = folder / "sine.dat"
    deck.write_text(sine_deck(card, corner, codes, osdi, output))
    model_card.run_ngspice(deck, folder / "sine.log", output)
    time_s, currents = wrdata.read(output, 2, strict=False)
    if time_s[-1] < len(codes) * PERIOD_S * (1 - 1e-9):
        raise model_card.SimulationError(f"{output}: transient ends at {time_s[-1]:.4g} s")

    # Take each code's settled IOUT just before the next edge.
    instants = (np.arange(len(codes)) + 1) * PERIOD_S - SAMPLE_LEAD_S
    sampled = {name: np.interp(instants, time_s, currents[:, column]) for column, name in enumerate(("fit", "ideal"))}
    for name, weights in (("fit", None), ("ideal", model_card.IDEAL_WEIGHTS)):
        expected = np.array(card.expected(codes, weights))
        bottom, top = card.expected([0, TOP_CODE], weights)
        lsb = (top - bottom) / TOP_CODE
        difference = np.abs(sampled[name] - expected).max() / lsb
        if difference > MATCH_LSB:
            raise model_card.SimulationError(f"{output}: the {name} instance is {difference:.3g} LSB off its settled "
                                             "value at a sample")
    return sampled


# REPORT

def row(corner, source, values):
    if values is None:
        return (corner, source, "FAILED", "", "", "", "")
    return (corner, source, f"{values['sfdr_dbc']:.2f}", f"{values['spur_order']}", f"{values['sinad_db']:.2f}",
            f"{values['thd_dbc']:.2f}", f"{values['enob_bits']:.3f}")


def plot(spectra, path):
    """Spectrum of each corner's card, or the reason there is none."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as pyplot
    except ImportError:
        return "matplotlib is not importable, so no spectrum plot was written"
    figure, axes = pyplot.subplots(figsize=(6, 3.5))
    frequency = np.arange(SAMPLES // 2 + 1) * CLOCK_HZ / SAMPLES
    for corner, power in spectra.items():
        signal = power[harmonic_bin(1, CYCLES, SAMPLES)]
        relative = 10 * np.log10(np.maximum(power[1:] / signal, 1e-20))
        axes.plot(frequency[1:], relative, marker=".", linewidth=0.6, label=corner)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBc)")
    axes.set_ylim(-120, 5)
    axes.legend(fontsize=7)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(path, dpi=120)
    return f"spectrum plot {path}"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("cards", nargs="+", help="kowl_fit.mod of each corner, in a folder named after the corner")
    parser.add_argument("--osdi", default=None)
    parser.add_argument("--work", default=str(ROOT / "build/model_runs/sine"))
    parser.add_argument("--record", default=str(ROOT / "build/records/model_sine.txt"))
    args = parser.parse_args(argv)

    codes = quantise()
    reference = figures(codes)
    rows = [row("", "quantiser, codes alone", reference)]
    notes, spectra, failed = [], {}, False
    started = time.monotonic()
    try:
        osdi = model_card.osdi_path(args.osdi)
    except model_card.SimulationError as error:
        osdi = None
        notes.append(f"FAILED: {error}")
        failed = True

    for path in args.cards:
        corner = Path(path).parent.name
        try:
            card = model_card.read_card(path)
            model_card.corner_conditions(corner)
            if osdi is None:
                raise model_card.SimulationError("no compiled model")
            settle_lsb = TOP_CODE * np.exp(-(PERIOD_S - EDGE_S - SAMPLE_LEAD_S) / card.values["tau"])
            if settle_lsb > MATCH_LSB:
                raise model_card.CardError(f"tau {card.values['tau']:.3g} s leaves {settle_lsb:.3g} LSB unsettled "
                                           "at the sample")
            sampled = simulate(card, corner, codes, Path(args.work) / corner, osdi)
            fitted = figures(sampled["fit"])
            rows += [row(corner, "bit-ideal weights", figures(sampled["ideal"])), row(corner, "card", fitted)]
            spectra[corner] = fitted["power"]
        except (model_card.CardError, model_card.SimulationError, wrdata.InputError, SpectrumError) as error:
            rows.append(row(corner, "card", None))
            notes.append(f"{corner}: FAILED, {error}")
            failed = True
    elapsed = time.monotonic() - started

    lines = [f"KOWL model sine record, model figures (Verilog-A model in ngspice)",
             f"ideal {BITS}-bit quantiser, {CYCLES} cycles in {SAMPLES} samples at {CLOCK_HZ / 1e3:g} kHz "
             f"(input {CYCLES / SAMPLES * CLOCK_HZ:.2f} Hz), {EDGE_S * 1e6:g} us code edges through "
             f"{SOURCE_OHM / 1e3:g} kohm, IOUT into {LOAD_OHM / 1e3:g} kohm and {LOAD_F * 1e15:g} fF, "
             f"sampled {SAMPLE_LEAD_S * 1e6:g} us before each edge",
             f"THD over harmonics 2 to {HARMONICS}, ENOB = (SINAD - 1.76)/6.02", ""]
    lines += model_card.table(rows, ("Corner", "Source", "SFDR dBc", "Spur order", "SINAD dB", "THD dBc", "ENOB bits"))
    lines.append("")
    lines += notes
    record = Path(args.record)
    record.parent.mkdir(parents=True, exist_ok=True)
    if spectra:
        lines.append(plot(spectra, record.with_suffix(".png")))
    lines.append(f"ngspice: {len(spectra)} of {len(args.cards)} corners simulated in {elapsed:.1f} s, one thread.")
    record.write_text("\n".join(lines) + "\n")
    print("\n".join(lines))
    print(f"written {record}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
