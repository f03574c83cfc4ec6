import math

import numpy as np
import pytest

from hooxal import crystal, production, pulling

FINDING = production.Crystal(-14.5, 1.19 * crystal.C1, 0.8 * crystal.C0, 30e3)

# the plan's linear pin capacitances, so that the hand cases below do not move with the tester's table
PLAN = pulling.load(6.3e-12 + np.arange(64) * 5.8e-12 / 63, 12.7e-12 + np.arange(64) * 11.4e-12 / 63, 0.3e-12)


class Recording(production.Part):
    def __init__(self, xtal, loads=None, readings=None):
        super().__init__(xtal, PLAN if loads is None else loads)
        self.readings = list(readings or [])
        self.events = []

    def set_code(self, code):
        super().set_code(code)
        self.events.append(("code", code))

    def wait(self, seconds):
        super().wait(seconds)
        self.events.append(("wait", seconds))

    def read(self):
        self.events.append(("read", self.code, self.waited))
        if self.readings:
            return self.readings.pop(0)
        return super().read()


def error_ppm(part, code):
    return pulling.ppm(part.frequency(code), production.F_TARGET)


def test_finding_crystal_ends_inside_two_ppm():
    part = Recording(FINDING)
    code = production.trim(part, PLAN)
    codes = [event[1] for event in part.events if event[0] == "code"]
    assert error_ppm(part, production.MID_CODE) == pytest.approx(-28.6, abs=0.1)
    assert codes == [32, 14, code]
    assert error_ppm(part, 14) == pytest.approx(7.87, abs=0.05)
    assert code == 17
    assert abs(error_ppm(part, code)) < 2


def test_second_correction_without_the_rescale_misses():
    part = production.Part(FINDING, PLAN)
    loads = PLAN
    second = part.reading(14)
    f_series = production.anchor(second, 14, crystal.C1, crystal.C0, loads)
    code = production.nearest_code(f_series, crystal.C1, crystal.C0, loads)
    assert code == 19
    assert error_ppm(part, code) == pytest.approx(-3.39, abs=0.05)


def test_rescale_recovers_c1():
    loads = PLAN
    part = production.Part(production.Crystal(0.0, 1.19 * crystal.C1, crystal.C0, 30e3), loads)
    first = (32, part.reading(32))
    second = (13, part.reading(13))
    assert production.rescaled_c1(first, second, crystal.C1, crystal.C0, loads) == pytest.approx(
        1.19 * crystal.C1, rel=1e-3)


def test_nominal_crystal_on_the_tester_loads():
    # code 24: C_XI 6.3 + 24 (5.8 / 63) = 8.5095 pF, C_XO 12.7 + 24 (11.4 / 63) = 17.0429 pF,
    # CL 8.5095 x 17.0429 / 25.5524 + 0.3 = 5.9757 pF; code 25 gives 6.0367 pF, so 24 is nearest 6.0 pF
    part = Recording(production.TYPICAL)
    assert PLAN[24] == pytest.approx(5.9757e-12, rel=1e-4)
    assert production.trim(part, PLAN) == 24


def test_every_reading_after_a_change_waits_the_settle_time():
    part = Recording(FINDING)
    production.trim(part, PLAN)
    reads = [event for event in part.events if event[0] == "read"]
    assert len(reads) == 2
    assert all(waited == production.SETTLE_S for _, _, waited in reads)
    assert part.events[-1] == ("wait", production.SETTLE_S)


def test_mid_code_pick_skips_the_rescale():
    on_target = -error_ppm(production.Part(production.TYPICAL, PLAN), 32)
    part = Recording(production.Crystal(on_target, crystal.C1, crystal.C0, 27e3))
    assert production.trim(part, PLAN) == 32
    assert len([event for event in part.events if event[0] == "read"]) == 1


@pytest.mark.parametrize("bad", [None, math.nan, math.inf, -32768.0, 0.0, 2 * 32768.0, 32768.0 / 2])
@pytest.mark.parametrize("position", [0, 1])
def test_bad_reading_fails(bad, position):
    good = Recording(FINDING)
    production.trim(good, PLAN)
    readings = [event for event in good.events if event[0] == "read"]
    values = [good.frequency(code) for _, code, _ in readings]
    values[position] = bad
    with pytest.raises(production.TrimError):
        production.trim(Recording(FINDING, readings=values), PLAN)


@pytest.mark.parametrize("move", [0.0, -20e-6])
def test_slope_of_no_change_or_the_wrong_sign_fails(move):
    mid = production.Part(FINDING, PLAN).frequency(32)
    with pytest.raises(production.TrimError):
        production.trim(Recording(FINDING, readings=[mid, mid * (1 + move)]), PLAN)


@pytest.mark.parametrize("scale", [0.8, 1.2])
def test_tester_loads_twenty_percent_off(scale):
    part = Recording(FINDING)
    code = production.trim(part, PLAN * scale)
    assert abs(error_ppm(part, code)) < 2


def test_garbled_load_table_fails():
    loads = PLAN
    with pytest.raises(pulling.PullingError):
        production.trim(Recording(FINDING), loads[::-1])
    with pytest.raises(pulling.PullingError):
        production.trim(Recording(FINDING), loads[:63])


def test_code_outside_the_bank_fails():
    part = production.Part(FINDING, PLAN)
    for code in (-1, 64):
        with pytest.raises(production.TrimError):
            part.set_code(code)


@pytest.mark.parametrize("target, expected", [(0.4, 10), (0.6, 11)])
def test_nearest_code_either_side(target, expected):
    # a flat 1 ppm a code, code 10 at +target ppm and code 11 at target - 1 ppm
    offsets = target + 10 - np.arange(64)
    pull = crystal.F_NOMINAL * (1 + offsets * 1e-6) / crystal.F_SERIES - 1
    loads = crystal.C1 / (2 * pull) - crystal.C0
    assert production.nearest_code(crystal.F_SERIES, crystal.C1, crystal.C0, loads) == expected


def test_crystal_tolerance_at_six_picofarad():
    assert production.TYPICAL.series() == pytest.approx(crystal.F_SERIES, rel=1e-14)
    part = production.Crystal(+10.0, 0.9 * crystal.C1, 1.1 * crystal.C0, 25e3)
    at_nominal = pulling.frequency(part.series(), part.c1, part.c0, crystal.LOAD_NOMINAL)
    assert pulling.ppm(at_nominal, crystal.F_NOMINAL) == pytest.approx(10.0, abs=1e-9)


def test_sample_spreads():
    crystals = production.sample(1000, seed=3)
    assert crystals == production.sample(1000, seed=3)
    tolerance = np.array([x.tolerance_ppm for x in crystals])
    c1 = np.array([x.c1 for x in crystals]) / crystal.C1
    c0 = np.array([x.c0 for x in crystals]) / crystal.C0
    esr = np.array([x.esr for x in crystals])
    assert -20 <= tolerance.min() < -19 and 19 < tolerance.max() <= 20
    for ratio in (c1, c0):
        assert 0.8 <= ratio.min() < 0.81 and 1.19 < ratio.max() <= 1.2
    assert 20e3 <= esr.min() < 20.2e3 and 29.8e3 < esr.max() <= 30e3


def test_thousand_crystals_inside_two_ppm():
    errors = production.residuals(production.sample(), PLAN, PLAN)
    assert errors.shape == (1000,)
    assert np.all(np.abs(errors) < 2)
    assert np.max(np.abs(errors)) > 0.5


@pytest.mark.parametrize("gate", [1.0, 1e-3])
def test_counter_error_within_its_resolution(gate):
    counter = production.Counter(seed=5, gate=gate)
    frequencies = 32768 * (1 + np.random.default_rng(6).uniform(-300e-6, 300e-6, 2000))
    errors = np.array([pulling.ppm(counter.read(f), f) for f in frequencies])
    assert counter.resolution_ppm == pytest.approx(0.01 / gate)
    assert np.max(np.abs(errors)) <= counter.resolution_ppm
    assert np.max(np.abs(errors)) > 0.5 * counter.resolution_ppm


def test_tester_table_rises_with_the_code():
    loads = production.typical_loads()
    pulling.check_loads(loads)
    assert 3e-12 < loads[0] < loads[63] < 10e-12
