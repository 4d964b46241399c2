import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "kowl.osdi"

BITS = 6
CODES = 1 << BITS
WEIGHTS = [f"w{k}" for k in range(BITS)]
REQUIRED = WEIGHTS + ["gain", "ileak", "tau", "rpin"]
IDEAL_WEIGHTS = [(1 << k) / CODES for k in range(BITS)]

# IREF source as in the row benches
IREF_A = 10e-6
IREF_SHUNT_OHM = 20e6
IREF_SHUNT_F = 1e-12

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[tgkmunpf])?[a-z]*$")
CORNER = re.compile(r"_(\d+)p(\d+)V_(m?)(\d+)C$")


class CardError(ValueError):
    pass


class SimulationError(RuntimeError):
    pass


def parse_number(text):
    match = NUMBER.match(text.strip().lower())
    if not match:
        raise CardError(f"'{text}' is not a number")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


class Card:
    """The .model line of a fitted parameter file, parameters kept in their order."""

    def __init__(self, path, name, parameters):
        self.path = Path(path)
        self.name = name
        self.parameters = parameters
        self.values = {key: parse_number(parameters[key]) for key in REQUIRED}

    @property
    def weights(self):
        return [self.values[key] for key in WEIGHTS]

    def line(self, name, **changes):
        parameters = dict(self.parameters)
        parameters.update({key: f"{value:.12g}" for key, value in changes.items()})
        return f".model {name} kowl_model " + " ".join(f"{key}={value}" for key, value in parameters.items())

    def pin_current(self):
        """Current into the IREF pin, after the source's shunt takes its share."""
        return IREF_A * IREF_SHUNT_OHM / (IREF_SHUNT_OHM + self.values["rpin"])

    def expected(self, codes, weights=None):
        """Settled IOUT of the card at EN high for each code."""
        weights = self.weights if weights is None else weights
        total = []
        for code in codes:
            share = sum(weight for k, weight in enumerate(weights) if (int(code) >> k) & 1)
            total.append(self.values["gain"] * self.pin_current() * share + self.values["ileak"])
        return total


def read_card(path, name="kowl_fit"):
    path = Path(path)
    if not path.is_file():
        raise CardError(f"parameter file missing: {path}")

    # SPICE continuation lines join the line above
    statements = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and statements:
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)

    models = [s for s in statements if s.lower().startswith(".model")]
    if len(statements) != 1 or len(models) != 1:
        raise CardError(f"{path}: expected exactly one .model line and comments, found {len(statements)} statements")
    text = models[0].replace("(", " ").replace(")", " ")
    text = re.sub(r"\s*=\s*", "=", text)
    tokens = text.split()
    if len(tokens) < 3 or tokens[1].lower() != name or tokens[2].lower() != "kowl_model":
        raise CardError(f"{path}: the card must read '.model {name} kowl_model ...'")

    parameters = {}
    for token in tokens[3:]:
        key, equals, value = token.partition("=")
        if not equals or not value:
            raise CardError(f"{path}: '{token}' is not key=value")
        key = key.lower()
        if key in parameters:
            raise CardError(f"{path}: {key} given twice")
        parameters[key] = value
    missing = [key for key in REQUIRED if key not in parameters]
    if missing:
        raise CardError(f"{path}: no {', '.join(missing)}")

    card = Card(path, name, parameters)
    weights = card.weights
    if not all(0 < weight < 1 for weight in weights) or not sum(weights) < 1:
        raise CardError(f"{path}: weights must lie in (0, 1) and sum below 1")
    for key in ("gain", "tau", "rpin"):
        if not card.values[key] > 0:
            raise CardError(f"{path}: {key} must be positive")
    return card


def corner_conditions(corner):
    """Supply in V and temperature in C from a corner name such as slow_1p08V_m40C."""
    match = CORNER.search(corner)
    if not match:
        raise CardError(f"corner name '{corner}' does not end in <supply>V_<temperature>C")
    vdd = float(f"{match.group(1)}.{match.group(2)}")
    temp = float(match.group(4)) * (-1 if match.group(3) else 1)
    return vdd, temp


def iref_source(suffix, node):
    return [
        f"Iref{suffix} 0 {node} {IREF_A:g}",
        f"Rref{suffix} {node} 0 {IREF_SHUNT_OHM:g}",
        f"Cref{suffix} {node} 0 {IREF_SHUNT_F:g}",
    ]


def run_ngspice(deck, log, output):
    """Run one batch deck. Any error line fails the run, because ngspice often exits 0 after one."""
    deck, log, output = Path(deck), Path(log), Path(output)
    if output.exists():
        output.unlink()
    with open(log, "w") as stream:
        result = subprocess.run(["ngspice", "-b", str(deck)], cwd=deck.parent, stdout=stream,
                                stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    errors = [line.strip() for line in text.splitlines() if re.search(r"\berrors?\b|out of bounds", line, re.I)]
    if result.returncode != 0 or errors or not output.is_file():
        reason = errors[0] if errors else f"exit code {result.returncode}" if result.returncode else "no output"
        raise SimulationError(f"{deck}: {reason} (log {log})")


def osdi_path(path=None):
    path = Path(path) if path else OSDI
    if not path.is_file():
        raise SimulationError(f"compiled model missing: {path} (make model)")
    return path.resolve()


def table(rows, header):
    """Plain-text table with a dashed rule under the header."""
    widths = [max(len(str(row[k])) for row in [header] + rows) for k in range(len(header))]
    lines = ["  ".join(str(value).ljust(width) for value, width in zip(row, widths)).rstrip() for row in [header] + rows]
    lines.insert(1, "  ".join("-" * width for width in widths))
    return lines
