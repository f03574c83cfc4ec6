"""The tester's trim procedure at 25 C, and its run over sampled crystals."""

import math
from dataclasses import dataclass

import numpy as np

from . import crystal, pulling

MID_CODE = 32
F_TARGET = crystal.F_NOMINAL
SEED = 1
CRYSTAL_COUNT = 1000

# tester's pin capacitances, typical
# the model bench at tt on the extracted core: pin totals at codes 0 and 63 with the core at its
# start-up bias; the bank is binary, so the tester takes them as linear in the code
C_XI0 = 6.454e-12
DC_XI = (12.258e-12 - C_XI0) / 63
C_XO0 = 10.181e-12
DC_XO = (21.789e-12 - C_XO0) / 63
C_BETWEEN = 0.305e-12

# every reading after a code change waits this long, because the change steps XI and XO by up to
# 0.36 V and their DC recovers through the pad bias and Rf. The code-step bench (make codestep)
# settles within 44 ms at tt and 37 ms at fast_hot.
SETTLE_S = 60e-3

# reciprocal counter, 0.01 ppm
# the reference is taken as exact, so its own error must be calibrated out well below that
GATE_S = 1.0
REFERENCE_HZ = 100e6

# a reading this far from the target is a miscount (lost or doubled edges), not a crystal
READING_WINDOW_PPM = 1000.0

# crystal spreads, assumed because the datasheet gives typical values only
TOLERANCE_PPM = crystal.TOLERANCE_PPM
MOTIONAL_SPREAD = 0.2
ESR_LOW = 20e3
ESR_HIGH = crystal.ESR_MAX


class TrimError(ValueError):
    pass


def typical_loads():
    codes = pulling.CODES
    return pulling.load(C_XI0 + codes * DC_XI, C_XO0 + codes * DC_XO, C_BETWEEN)


@dataclass(frozen=True)
class Crystal:
    tolerance_ppm: float
    c1: float
    c0: float
    esr: float

    def series(self):
        """Series resonance that puts this part at its tolerance from 32768 Hz at the datasheet's 6.0 pF."""
        at_nominal = crystal.F_NOMINAL * (1 + self.tolerance_ppm * 1e-6)
        return at_nominal / (1 + self.c1 / (2 * (self.c0 + crystal.LOAD_NOMINAL)))


TYPICAL = Crystal(0.0, crystal.C1, crystal.C0, crystal.ESR_TYPICAL)


def sample(count=CRYSTAL_COUNT, seed=SEED):
    generator = np.random.default_rng(seed)
    tolerance = generator.uniform(-TOLERANCE_PPM, TOLERANCE_PPM, count)
    c1 = crystal.C1 * generator.uniform(1 - MOTIONAL_SPREAD, 1 + MOTIONAL_SPREAD, count)
    c0 = crystal.C0 * generator.uniform(1 - MOTIONAL_SPREAD, 1 + MOTIONAL_SPREAD, count)
    esr = generator.uniform(ESR_LOW, ESR_HIGH, count)
    return [Crystal(*values) for values in zip(tolerance, c1, c0, esr)]


class Counter:
    """Reciprocal counter: whole clock periods over at least the gate time, timed in whole reference periods."""

    def __init__(self, seed=SEED, gate=GATE_S, reference=REFERENCE_HZ):
        self.generator = np.random.default_rng(seed)
        self.gate = gate
        self.reference = reference

    @property
    def resolution_ppm(self):
        return 1e6 / (self.gate * self.reference)

    def read(self, frequency):
        periods = math.ceil(self.gate * frequency)
        elapsed = periods / frequency * self.reference
        ticks = math.floor(self.generator.random() + elapsed)
        return periods * self.reference / ticks


class Part:
    """A sampled crystal on a part with known loads per code, as the tester sees it."""

    def __init__(self, xtal, loads, counter=None):
        self.crystal = xtal
        self.loads = pulling.check_loads(loads)
        self.counter = counter or Counter()
        self.code = MID_CODE
        self.waited = 0.0

    def frequency(self, code=None):
        code = self.code if code is None else code
        return float(pulling.frequency(self.crystal.series(), self.crystal.c1, self.crystal.c0, self.loads[code]))

    def set_code(self, code):
        if code not in range(pulling.CODE_COUNT):
            raise TrimError(f"code {code} is outside 0 to {pulling.CODE_COUNT - 1}")
        self.code = int(code)
        self.waited = 0.0

    def wait(self, seconds):
        self.waited += seconds

    def read(self):
        return self.counter.read(self.frequency())

    def reading(self, code):
        self.set_code(code)
        self.wait(SETTLE_S)
        return self.read()


def checked(reading, code):
    if reading is None:
        raise TrimError(f"no reading at code {code}")
    reading = float(reading)
    if not math.isfinite(reading):
        raise TrimError(f"reading at code {code} is not a number")
    if reading <= 0:
        raise TrimError(f"reading at code {code} is {reading:.6g} Hz, not positive")
    if abs(pulling.ppm(reading, F_TARGET)) > READING_WINDOW_PPM:
        raise TrimError(f"reading at code {code} is {reading:.6g} Hz, more than "
                        f"{READING_WINDOW_PPM:.0f} ppm from {F_TARGET:.0f} Hz")
    return reading


def anchor(reading, code, c1, c0, loads):
    """Series resonance that puts the model on a reading."""
    return reading / (1 + c1 / (2 * (c0 + loads[code])))


def nearest_code(f_series, c1, c0, loads):
    curve = pulling.frequency(f_series, c1, c0, loads)
    return int(np.argmin(np.abs(curve - F_TARGET)))


def rescaled_c1(first, second, c1, c0, loads):
    """C1 scaled by the measured change between two readings over the model's change between their codes."""
    (code_a, reading_a), (code_b, reading_b) = first, second
    f_series = anchor(reading_a, code_a, c1, c0, loads)
    model = pulling.frequency(f_series, c1, c0, loads[[code_a, code_b]])
    ratio = (reading_b - reading_a) / (model[1] - model[0])
    if not (math.isfinite(ratio) and ratio > 0):
        raise TrimError(f"the readings at codes {code_a} and {code_b} give a C1 ratio of {ratio:.4g}")
    return c1 * ratio


def trim(part, loads=None, c1=crystal.C1, c0=crystal.C0):
    """Trim code for a part that offers set_code, wait and read."""
    loads = typical_loads() if loads is None else pulling.check_loads(loads)

    # mid code
    part.set_code(MID_CODE)
    part.wait(SETTLE_S)
    mid = checked(part.read(), MID_CODE)

    # first pick from the model
    pick = nearest_code(anchor(mid, MID_CODE, c1, c0, loads), c1, c0, loads)
    if pick == MID_CODE:
        return pick

    part.set_code(pick)
    part.wait(SETTLE_S)
    second = checked(part.read(), pick)

    # C1 from the slope
    # the curve is anchored on the second reading, which lies nearer the target
    c1 = rescaled_c1((MID_CODE, mid), (pick, second), c1, c0, loads)
    final = nearest_code(anchor(second, pick, c1, c0, loads), c1, c0, loads)
    if final != pick:
        part.set_code(final)
        part.wait(SETTLE_S)
    return final


def residuals(crystals, true_loads, model_loads=None, seed=SEED):
    """Error of each trimmed part against 32768 Hz in ppm, from its true frequency at the final code."""
    counter = Counter(seed)
    errors = []
    for xtal in crystals:
        part = Part(xtal, true_loads, counter)
        code = trim(part, model_loads)
        errors.append(pulling.ppm(part.frequency(code), F_TARGET))
    return np.array(errors, dtype=float)
