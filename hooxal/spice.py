"""ngspice runs for the command benches."""

import copy
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
# an operating point that fell back to transient stepping can leave the reference in its zero state
ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|interrupted due to error|"
                   r"timestep too small|singular matrix|no such vector|failed!|transient op", re.I | re.M)
ANALYSIS_TEMPERATURE = re.compile(r"^\s*Doing analysis at TEMP\b(.*)$", re.M)
TEMPERATURE_VALUE = re.compile(r"\s*=\s*([-+]?\d+\.?\d*(?:[eE][-+]?\d+)?)(?:\s|$)")


class SimulationError(RuntimeError):
    pass


def command(name, main):
    """Run a bench's main; a failed simulation or measure exits non-zero, so the run is void."""
    try:
        main()
    except (SimulationError, MeasureError) as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


class Setup:
    """Where a command bench finds its models, cells and folder, from the sign-off tool's variables."""

    def __init__(self, header, netlist, folder, corner="", vdd=None, temp=None, params=None):
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.folder = Path(folder)
        self.corner = corner
        self.vdd = vdd
        self.temp = temp
        self.params = params or {}
        self.forced_temp = None
        self.forced_vdd = None

    @classmethod
    def from_environment(cls, environ=None):
        environ = os.environ if environ is None else environ
        missing = [name for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD")
                   if not environ.get(name)]
        if missing:
            raise SimulationError("not run by the sign-off tool: " + ", ".join(missing) + " unset")
        params = {key[len("SIGNOFF_"):].lower(): value for key, value in environ.items()
                  if key.startswith("SIGNOFF_") and key not in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
        return cls(environ["SIGNOFF_HEADER"], environ["SIGNOFF_NETLIST"], environ["SIGNOFF_DIR"],
                   environ.get("SIGNOFF_CORNER", ""), float(environ["SIGNOFF_VDD"]),
                   float(environ.get("SIGNOFF_TEMP", "27")), params)

    def forced(self, folder, temp=None, vdd=None):
        """The same corner run in another folder at another temperature or supply."""
        other = copy.copy(self)
        other.folder = Path(folder)
        other.params = dict(self.params)
        if temp is not None:
            other.temp = other.forced_temp = float(temp)
        if vdd is not None:
            other.vdd = other.forced_vdd = float(vdd)
        return other

    def preamble(self, title):
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise SimulationError(f"{path} does not exist")

        # ngspice keeps the last .temp and the last .param of a name, so these win over the header's
        forced = []
        if self.forced_temp is not None:
            forced.append(f".temp {self.forced_temp:g}")
        if self.forced_vdd is not None:
            forced.append(f".param vdd={self.forced_vdd:g}")
        return "\n".join([
            title,
            f'.include "{self.header}"',
            *forced,
            f'.include "{self.netlist}"',
            f'.include "{ROOT / "top" / "hooxal.spice"}"',
            f'.include "{ROOT / "benches" / "crystal.spice"}"',
            f'.include "{ROOT / "benches" / "board.spice"}"',
            "",
        ])


SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "": 1.0}


def number(word):
    """A SPICE number such as 20k or 1.5meg."""
    match = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpf]?)[a-z]*\s*", str(word).lower())
    if not match:
        raise SimulationError(f"not a number: {word!r}")
    return float(match[1]) * SCALES[match[2]]


def values(text):
    """Every 'name = number' line of a log, the last one of each name."""
    found = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            found[match[1].lower()] = float(match[2])
    return found


def check(text, wanted=()):
    """Raise if the log holds an error, or lacks a wanted value, or has one that is not finite."""
    errors = [line.strip() for line in text.splitlines() if ERROR.search(line)]
    if errors:
        raise SimulationError(errors[0])
    found = values(text)
    absent = [name for name in wanted if name not in found]
    if absent:
        raise SimulationError("no value printed for " + ", ".join(absent))
    bad = [name for name in wanted if not math.isfinite(found[name])]
    if bad:
        raise SimulationError("not a number: " + ", ".join(bad))
    return found


def check_temperature(text, temp):
    """Raise unless the log reports analyses, every one of them at temp."""
    found = []
    for rest in ANALYSIS_TEMPERATURE.findall(text):
        match = TEMPERATURE_VALUE.match(rest)
        if not match:
            raise SimulationError(f"an analysis temperature is not a number: {rest.strip()!r}")
        found.append(float(match[1]))
    if not found:
        raise SimulationError(f"the log reports no analysis temperature, so {temp:g} C is not shown to hold")
    wrong = [value for value in found if abs(value - temp) > 1e-6]
    if wrong:
        raise SimulationError(f"an analysis ran at {wrong[0]:g} C instead of {temp:g} C")


def run(setup, name, deck, wanted=(), minutes=20):
    """Run one deck in the bench's folder. Returns the values it printed."""
    folder = setup.folder
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck if deck.rstrip().endswith(".end") else deck + "\n.end\n")
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                              timeout=minutes * 60)
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{name}: ngspice timed out after {minutes} minutes") from None
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode:
        raise SimulationError(f"{name}: ngspice exit code {done.returncode}; see {folder / name}.log")
    try:
        if setup.forced_temp is not None:
            check_temperature(log, setup.forced_temp)
        return check(log, wanted)
    except SimulationError as error:
        raise SimulationError(f"{name}: {error}; see {folder / name}.log") from None


def read_table(path, columns):
    """A wrdata file: pairs of (scale, value) columns, as ngspice writes them."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise SimulationError(f"{path} holds {data.shape} values, not {columns} vectors")
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} holds values that are not numbers")
    return data[:, 0], data[:, 1::2].T
