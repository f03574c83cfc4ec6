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
GATE_S = 1.0
REFERENCE_HZ = 100e6

# the tester's conditions, and the limits of its timebase (ppm, positive fast) and handler under
# which the residual rows hold. Each part draws its own errors uniformly within the limits, which is
# an assumption, because a tester states its limits only.
TRIM_C = 25.0
TRIM_VDD = 1.8
TIMEBASE_PPM = 0.1
HANDLER_C = 1.0
TESTER_SEED = 2

# a reading this far from the target is a miscount (lost or doubled edges), not a crystal
READING_WINDOW_PPM = 1000.0

# crystal spreads, each drawn uniformly, which is an assumption. The tolerance, turnover and
# coefficient span the datasheet's limits, and C1 and C0 an assumed 20%, because the datasheet gives
# them as typical values.
TOLERANCE_PPM = crystal.TOLERANCE_PPM
MOTIONAL_SPREAD = 0.2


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
    turnover_c: float = crystal.TURNOVER_C
    coefficient_ppm: float = crystal.COEFFICIENT_PPM

    def series(self, temperature=crystal.TOLERANCE_AT_C):
        """Series resonance that puts this part at its tolerance from 32768 Hz at the datasheet's 6.0 pF
        and 25 C, moved along its own parabola to the temperature."""
        at_nominal = crystal.F_NOMINAL * (1 + self.tolerance_ppm * 1e-6) * (1 + self.drift_ppm(temperature) * 1e-6)
        return at_nominal / (1 + self.c1 / (2 * (self.c0 + crystal.LOAD_NOMINAL)))

    def drift_ppm(self, temperature):
        """Frequency change from 25 C, where the tolerance is stated, to the temperature."""
        reference = crystal.TOLERANCE_AT_C
        return self.coefficient_ppm * ((temperature - self.turnover_c) ** 2 - (reference - self.turnover_c) ** 2)


TYPICAL = Crystal(0.0, crystal.C1, crystal.C0)


def sample(count=CRYSTAL_COUNT, seed=SEED):
    generator = np.random.default_rng(seed)
    tolerance = generator.uniform(-TOLERANCE_PPM, TOLERANCE_PPM, count)
    c1 = crystal.C1 * generator.uniform(1 - MOTIONAL_SPREAD, 1 + MOTIONAL_SPREAD, count)
    c0 = crystal.C0 * generator.uniform(1 - MOTIONAL_SPREAD, 1 + MOTIONAL_SPREAD, count)
    turnover = generator.uniform(crystal.TURNOVER_C - crystal.TURNOVER_SPREAD_C,
                                 crystal.TURNOVER_C + crystal.TURNOVER_SPREAD_C, count)
    coefficient = generator.uniform(crystal.COEFFICIENT_PPM - crystal.COEFFICIENT_SPREAD_PPM,
                                    crystal.COEFFICIENT_PPM + crystal.COEFFICIENT_SPREAD_PPM, count)
    return [Crystal(*values) for values in zip(tolerance, c1, c0, turnover, coefficient)]


@dataclass(frozen=True)
class Tester:
    """Limits of the tester's timebase error and of its handler's temperature about 25 C."""

    timebase_ppm: float = TIMEBASE_PPM
    handler_c: float = HANDLER_C

    def draw(self, count, seed=TESTER_SEED):
        """Each part's timebase error in ppm and handler temperature in C."""
        generator = np.random.default_rng(seed)
        timebase = generator.uniform(-self.timebase_ppm, self.timebase_ppm, count)
        temperature = TRIM_C + generator.uniform(-self.handler_c, self.handler_c, count)
        return timebase, temperature


STATED = Tester()
PERFECT = Tester(0.0, 0.0)


class Counter:
    """Reciprocal counter: whole clock periods over at least the gate time, timed in whole periods of a
    reference whose own error is timebase_ppm."""

    def __init__(self, seed=SEED, gate=GATE_S, reference=REFERENCE_HZ, timebase_ppm=0.0):
        self.generator = np.random.default_rng(seed)
        self.gate = gate
        self.reference = reference
        self.timebase_ppm = timebase_ppm

    @property
    def resolution_ppm(self):
        return 1e6 / (self.gate * self.reference)

    def read(self, frequency):
        # a fast reference puts more ticks in the same periods, so the reading comes out low
        periods = math.ceil(self.gate * frequency)
        elapsed = periods / frequency * self.reference * (1 + self.timebase_ppm * 1e-6)
        ticks = math.floor(self.generator.random() + elapsed)
        return periods * self.reference / ticks


class Part:
    """A sampled crystal on a part with known loads per code, in the handler at its temperature."""

    def __init__(self, xtal, loads, counter=None, temperature=TRIM_C):
        self.crystal = xtal
        self.loads = pulling.check_loads(loads)
        self.counter = counter or Counter()
        self.temperature = temperature
        self.code = MID_CODE
        self.waited = 0.0

    def frequency(self, code=None, temperature=TRIM_C):
        code = self.code if code is None else code
        return float(pulling.frequency(self.crystal.series(temperature), self.crystal.c1, self.crystal.c0,
                                       self.loads[code]))

    def set_code(self, code):
        if code not in range(pulling.CODE_COUNT):
            raise TrimError(f"code {code} is outside 0 to {pulling.CODE_COUNT - 1}")
        self.code = int(code)
        self.waited = 0.0

    def wait(self, seconds):
        self.waited += seconds

    def read(self):
        # the model has no frequency for the pins' recovery after a code change
        if self.waited < SETTLE_S:
            raise TrimError(f"reading at code {self.code} {self.waited * 1e3:.0f} ms after the change, "
                            f"before the {SETTLE_S * 1e3:.0f} ms settle time")
        return self.counter.read(self.frequency(temperature=self.temperature))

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


def residuals(crystals, true_loads, model_loads=None, seed=SEED, tester=STATED):
    """Error of each trimmed part against 32768 Hz in ppm, from its true frequency at 25 C at the final code.

    Each part is trimmed in the handler at its drawn temperature and read against its drawn timebase.
    """
    counter = Counter(seed)
    timebase, temperature = tester.draw(len(crystals))
    errors = []
    for xtal, error, handler in zip(crystals, timebase, temperature):
        counter.timebase_ppm = error
        part = Part(xtal, true_loads, counter, handler)
        code = trim(part, model_loads)
        errors.append(pulling.ppm(part.frequency(code), F_TARGET))
    return np.array(errors, dtype=float)


def landing_step(loads, spread=MOTIONAL_SPREAD, points=401):
    """Largest step between the two codes that bracket 32768 Hz at 25 C, over crystals at the limits
    of the tolerance, C1 and C0 spreads."""
    loads = pulling.check_loads(loads)
    worst = 0.0
    for tolerance in np.linspace(-TOLERANCE_PPM, TOLERANCE_PPM, points):
        for c1 in crystal.C1 * np.array([1 - spread, 1, 1 + spread]):
            for c0 in crystal.C0 * np.array([1 - spread, 1, 1 + spread]):
                xtal = Crystal(tolerance, c1, c0)
                error = pulling.ppm(pulling.frequency(xtal.series(), c1, c0, loads), F_TARGET)
                below = int(np.searchsorted(-error, 0.0))
                if 0 < below < pulling.CODE_COUNT:
                    worst = max(worst, float(error[below - 1] - error[below]))
    return worst


def budget(loads, tester=STATED, counter=None):
    """Worst case of each term of the residual in ppm.

    The handler's term is the reading's drift, K (2 (25 - T0) dT + dT^2), which the trim takes out,
    so it is larger on the high side, where the curvature adds to the slope.
    """
    counter = counter or Counter()
    curvature = abs(crystal.COEFFICIENT_PPM) + crystal.COEFFICIENT_SPREAD_PPM
    offset = crystal.TURNOVER_SPREAD_C
    handler = tester.handler_c
    low = min(handler, offset)
    return {
        "quantisation": landing_step(loads) / 2,
        "timebase": tester.timebase_ppm,
        "handler_high": curvature * (2 * offset * handler + handler ** 2),
        "handler_low": curvature * (2 * offset * low - low ** 2),
        "counter": counter.resolution_ppm,
    }
