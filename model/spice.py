"""Deck templates, ngspice runs and strict reading of their output."""

import glob
import os
import re
import subprocess

import numpy as np

from measure.common import MeasureError, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(os.path.dirname(os.path.abspath(__file__)), "decks")

# ngspice messages that void a run
FATAL = re.compile(r"\berror\b|aborted|interrupted|timestep too small|no convergence|gmin stepping failed|"
                   r"source stepping failed", re.IGNORECASE)

# An operating point whose first iteration meets a singular matrix falls back to gmin
# stepping. Stage 2's replica chain does so at slow_hot, in the benches too. The run
# stands only if the stepping then completes.
SINGULAR = re.compile(r"singular matrix", re.IGNORECASE)
RECOVERED = re.compile(r"gmin stepping completed", re.IGNORECASE)

# figures a deck echoes for the model, as `model_NAME = value`
ECHO = re.compile(r"^model_(\w+) = (\S+)\s*$")


class Corner:
    """The corner being run, from signoff's environment."""

    def __init__(self, environment=os.environ):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER",
                                     "SIGNOFF_PROCESS", "SIGNOFF_VDD", "SIGNOFF_VDDD", "SIGNOFF_TEMP")
                   if not environment.get(name)]
        if missing:
            raise MeasureError(f"not run by signoff: {', '.join(missing)} not set")
        self.folder = environment["SIGNOFF_DIR"]
        self.header = environment["SIGNOFF_HEADER"]
        self.netlist = environment["SIGNOFF_NETLIST"]
        self.name = environment["SIGNOFF_CORNER"]
        self.process = environment["SIGNOFF_PROCESS"]
        self.vdd = float(environment["SIGNOFF_VDD"])
        self.vddd = float(environment["SIGNOFF_VDDD"])
        self.temp = float(environment["SIGNOFF_TEMP"])
        if not os.path.isdir(self.folder):
            raise MeasureError(f"{self.folder}: run folder not found")
        for path in (self.header, self.netlist):
            if not os.path.isfile(path):
                raise MeasureError(f"{path}: not found")

    def describe(self):
        return f"corner {self.name} ({self.process}, {self.vdd:g} V, {self.temp:g} C)"


def fill(template, values):
    """Deck text from model/decks/TEMPLATE with each @NAME@ replaced."""
    path = os.path.join(DECKS, template)
    with open(path) as handle:
        text = handle.read()
    for name, value in values.items():
        text = text.replace(f"@{name}@", str(value))
    left = sorted(set(re.findall(r"@([A-Z_0-9]+)@", text)))
    if left:
        raise MeasureError(f"{template}: no value for {', '.join(left)}")
    return text


def run(folder, name, text):
    """Write NAME.sp into `folder`, run it and return the figures it echoed.

    ngspice starts in the project's root so that relative includes resolve, and
    writes its data files into `folder` by absolute path.
    """
    deck = os.path.join(folder, f"{name}.sp")
    log = os.path.join(folder, f"{name}.log")

    # a file left by an earlier run must never stand in for one this run failed to write
    for target in re.findall(r"^\s*wrdata\s+(\S+)", text, re.MULTILINE):
        for path in glob.glob(re.sub(r"\{\$\w+\}", "*", target)):
            os.remove(path)

    with open(deck, "w") as handle:
        handle.write(text)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=ROOT, capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasureError("ngspice is not on PATH")
    output = result.stdout + result.stderr
    with open(log, "w") as handle:
        handle.write(output)

    if result.returncode != 0:
        raise MeasureError(f"{deck}: ngspice exited with {result.returncode} (see {log})")
    fatal = problems(result.stdout) or problems(result.stderr)
    if fatal:
        raise MeasureError(f"{deck}: ngspice reported '{fatal}' (see {log})")

    figures = {}
    for line in output.splitlines():
        match = ECHO.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{log}: '{line.strip()}' is not a number")
    return figures


def problems(text):
    """The first message of one ngspice output stream that voids the run, if any."""
    pending = None
    for line in text.splitlines():
        if SINGULAR.search(line):
            pending = pending or line.strip()
        elif RECOVERED.search(line):
            pending = None
        elif FATAL.search(line):
            return line.strip()
    return pending


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasureError(f"{source}: no value for {', '.join(missing)}")
    return [figures[name] for name in names]


def sparameter_vectors(ports):
    """ngspice lines that split every S_i_j into real and imaginary vectors for wrdata."""
    lines, names = [], []
    for row in range(1, ports + 1):
        for column in range(1, ports + 1):
            for part in ("real", "imag"):
                name = f"s{row}{column}_{part[:2]}"
                lines.append(f"let {name} = {part}(S_{row}_{column})")
                names.append(name)
    return "\n".join(lines), " ".join(names)


def read_sparameters(path, ports):
    """Frequency and S matrices (N x ports x ports) from a wrdata file of sparameter_vectors."""
    _, names = sparameter_vectors(ports)
    table = read_table(path, ["frequency"] + names.split())
    frequency = table["frequency"]
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: frequencies are not strictly increasing")
    s = np.empty((frequency.size, ports, ports), dtype=complex)
    for row in range(ports):
        for column in range(ports):
            stem = f"s{row + 1}{column + 1}"
            s[:, row, column] = table[f"{stem}_re"] + 1j * table[f"{stem}_im"]
    return frequency, s


def check_grid(path, frequency, expected):
    """The block's frequencies must be the model's grid, point for point."""
    if frequency.size != expected.size:
        raise MeasureError(f"{path}: {frequency.size} frequencies, the grid has {expected.size}")
    if np.max(np.abs(frequency - expected)) > 1e3:
        raise MeasureError(f"{path}: frequencies differ from the grid by up to "
                           f"{np.max(np.abs(frequency - expected)):.4g} Hz")
