"""ngspice runs for the model bench, and the readers for what they print and write."""

import importlib.util
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]

# the same start-up settings as the sign-off runs
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=12
set ngbehavior=hsa
"""

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|is not a valid .* line, ignored|undefined parameter|unable to open input file|"
                   r"too (few|many) parameters for subcircuit|no such (device|vector)", re.I)
VALUE = re.compile(r"^\s*([@A-Za-z_][\w.()#@\[\]]*)\s*=\s*(\S+)\s*$")
RUN_MINUTES = 20


class ModelError(Exception):
    pass


class Setup:
    """Where the model's own decks run, and the corner's models and cells from the sign-off."""

    def __init__(self, folder, header, netlist):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise ModelError(f"{path}: no such file")
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / ".spiceinit").write_text(SPICEINIT)

    @classmethod
    def from_environment(cls):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise ModelError("not set: " + ", ".join(missing))
        return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])

    def deck(self, title, body):
        return f"{title}\n.include {self.header}\n.include {self.netlist}\n{body}\n.end\n"

    def run(self, name, text):
        """Runs one deck and returns its log; any ngspice error fails the run."""
        deck = self.folder / f"{name}.sp"
        log = self.folder / f"{name}.log"
        deck.write_text(text)
        environment = dict(os.environ, SPICE_USERINIT_DIR=str(self.folder))
        try:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=self.folder, env=environment,
                                    capture_output=True, text=True, timeout=RUN_MINUTES * 60)
        except FileNotFoundError:
            raise ModelError("ngspice is not on PATH")
        except subprocess.TimeoutExpired:
            raise ModelError(f"{deck}: no result in {RUN_MINUTES} minutes")
        output = result.stdout + result.stderr
        log.write_text(output)
        if result.returncode != 0:
            raise ModelError(f"{deck}: ngspice exited with {result.returncode}, see {log}")
        errors = [line for line in output.splitlines() if ERROR.search(line)]
        if errors:
            raise ModelError(f"{deck}: {errors[0].strip()} (see {log})")
        return output


def printed(log, names):
    """The values that a deck printed as 'name = number', for every name asked for."""
    found = {}
    for line in log.splitlines():
        match = VALUE.match(line)
        if match:
            found[match.group(1).lower()] = match.group(2)
    values = {}
    for name in names:
        text = found.get(name.lower())
        if text is None:
            raise ModelError(f"no line '{name} = number' in the log")
        try:
            value = float(text)
        except ValueError:
            raise ModelError(f"{name} = {text} is not a number")
        if not math.isfinite(value):
            raise ModelError(f"{name} is not finite")
        values[name] = value
    return values


def sinefit():
    """The ripple bench's measurement script, whose wrdata reader and sine fit the model shares."""
    spec = importlib.util.spec_from_file_location("sinefit", ROOT / "scripts" / "sinefit.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_columns(path, columns):
    """A wrdata file as an array; every row must hold exactly `columns` finite numbers."""
    reader = sinefit()
    try:
        rows = reader.read_rows(str(path))
    except reader.MeasureError as problem:
        raise ModelError(str(problem))
    for number, values in rows:
        if len(values) != columns:
            raise ModelError(f"{path}:{number}: {len(values)} columns, expected {columns}")
    return np.array([values for _, values in rows])


def read_complex(path, count):
    """An AC wrdata file of `count` complex vectors: frequency and one complex array per vector."""
    data = read_columns(path, 3 * count)
    frequency = data[:, 0]
    for index in range(1, count):
        if not np.array_equal(data[:, 3 * index], frequency):
            raise ModelError(f"{path}: frequency columns differ")
    if np.any(np.diff(frequency) <= 0):
        raise ModelError(f"{path}: frequency does not rise")
    vectors = [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(count)]
    return frequency, vectors
