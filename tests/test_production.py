import math

import numpy as np
import pytest

from hooxal import crystal, production, pulling

FINDING = production.Crystal(-14.5, 1.19 * crystal.C1, 0.8 * crystal.C0)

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
    part = production.Part(production.Crystal(0.0, 1.19 * crystal.C1, crystal.C0), loads)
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
    part = Recording(production.Crystal(on_target, crystal.C1, crystal.C0))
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
    part = production.Crystal(+10.0, 0.9 * crystal.C1, 1.1 * crystal.C0)
    at_nominal = pulling.frequency(part.series(), part.c1, part.c0, crystal.LOAD_NOMINAL)
    assert pulling.ppm(at_nominal, crystal.F_NOMINAL) == pytest.approx(10.0, abs=1e-9)


def test_sample_spreads():
    crystals = production.sample(1000, seed=3)
    assert crystals == production.sample(1000, seed=3)
    tolerance = np.array([x.tolerance_ppm for x in crystals])
    c1 = np.array([x.c1 for x in crystals]) / crystal.C1
    c0 = np.array([x.c0 for x in crystals]) / crystal.C0
    turnover = np.array([x.turnover_c for x in crystals])
    coefficient = np.array([x.coefficient_ppm for x in crystals])
    assert -20 <= tolerance.min() < -19 and 19 < tolerance.max() <= 20
    for ratio in (c1, c0):
        assert 0.8 <= ratio.min() < 0.81 and 1.19 < ratio.max() <= 1.2
    assert 20 <= turnover.min() < 20.05 and 29.95 < turnover.max() <= 30
    assert -0.0436 <= coefficient.min() < -0.0435 and -0.0265 < coefficient.max() <= -0.0264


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


def ladder(top=0.9, landing=30, step=2.0):
    """Loads that put the typical crystal at top ppm at the landing code, falling by step ppm a code."""
    offsets = top + step * (landing - np.arange(64))
    pull = crystal.F_NOMINAL * (1 + offsets * 1e-6) / crystal.F_SERIES - 1
    return crystal.C1 / (2 * pull) - crystal.C0


class Fixed(production.Tester):
    """A tester whose every part sees the same timebase error and handler temperature."""

    def draw(self, count, seed=production.TESTER_SEED):
        return np.full(count, self.timebase_ppm), np.full(count, self.handler_c)


def trimmed(xtal, counter=None, temperature=production.TRIM_C):
    # the ladder's codes 30 and 31 sit at +0.9 and -1.1 ppm, so an apparent shift of the readings
    # by e moves the pick to 29 above e = +1.9 ppm and to 31 below e = -0.1 ppm
    loads = ladder()
    part = production.Part(xtal, loads, counter, temperature)
    code = production.trim(part, loads)
    return code, error_ppm(part, code)


def test_ladder_without_tester_errors():
    assert trimmed(production.TYPICAL) == (30, pytest.approx(0.9, abs=1e-6))


@pytest.mark.parametrize("timebase, expected", [(+1.0, -1.0), (-1.0, +1.0), (+0.5, -0.5)])
def test_fast_timebase_reads_low(timebase, expected):
    counter = production.Counter(seed=4, timebase_ppm=timebase)
    for frequency in (32768.0, 32770.0):
        assert pulling.ppm(counter.read(frequency), frequency) == pytest.approx(expected, abs=0.011)


@pytest.mark.parametrize("timebase, code, residual", [(+1.0, 30, 0.9), (+2.0, 29, 2.9), (-1.0, 31, -1.1)])
def test_timebase_error_moves_the_trim(timebase, code, residual):
    assert trimmed(production.TYPICAL, production.Counter(timebase_ppm=timebase)) == (
        code, pytest.approx(residual, abs=1e-6))


def test_drift_on_the_parabola():
    # T0 20 C and K -0.04 ppm/C^2: -0.04 ((27.5 - 20)^2 - (25 - 20)^2) = -1.25 ppm
    part = production.Crystal(0.0, crystal.C1, crystal.C0, 20.0, -0.04)
    assert part.drift_ppm(25.0) == 0.0
    assert part.drift_ppm(27.5) == pytest.approx(-1.25, abs=1e-12)
    assert part.drift_ppm(20.0) == pytest.approx(+1.0, abs=1e-12)
    assert part.drift_ppm(22.5) == pytest.approx(+0.75, abs=1e-12)
    at_25 = pulling.frequency(part.series(), part.c1, part.c0, crystal.LOAD_NOMINAL)
    at_hot = pulling.frequency(part.series(27.5), part.c1, part.c0, crystal.LOAD_NOMINAL)
    assert pulling.ppm(at_hot, at_25) == pytest.approx(-1.25, abs=1e-9)


@pytest.mark.parametrize("turnover, coefficient, handler, code, residual", [
    # the reading drifts by -1.25 ppm, so it looks as a timebase 1.25 ppm fast
    (20.0, -0.04, 27.5, 30, 0.9),
    # doubled coefficient: -2.5 ppm
    (20.0, -0.08, 27.5, 29, 2.9),
    # turnover on the other side: (2.5^2 - 5^2) (-0.04) = +0.75 ppm
    (30.0, -0.04, 27.5, 31, -1.1),
    # a handler cold by as much: (2.5^2 - 5^2) (-0.04) = +0.75 ppm
    (20.0, -0.04, 22.5, 31, -1.1),
])
def test_handler_temperature_moves_the_trim(turnover, coefficient, handler, code, residual):
    xtal = production.Crystal(0.0, crystal.C1, crystal.C0, turnover, coefficient)
    assert trimmed(xtal, temperature=handler) == (code, pytest.approx(residual, abs=1e-6))


def test_residuals_take_each_part_at_25_c_after_the_tester_draws():
    xtal = production.Crystal(0.0, crystal.C1, crystal.C0, 20.0, -0.04)
    loads = ladder()
    errors = {
        "perfect": production.residuals([xtal], loads, loads, tester=production.PERFECT),
        "timebase": production.residuals([xtal], loads, loads, tester=Fixed(+2.0, 25.0)),
        "handler": production.residuals([xtal], loads, loads, tester=Fixed(0.0, 22.5)),
        "both": production.residuals([xtal], loads, loads, tester=Fixed(+1.0, 27.5)),
    }
    assert errors["perfect"] == pytest.approx([0.9], abs=1e-6)
    assert errors["timebase"] == pytest.approx([2.9], abs=1e-6)
    assert errors["handler"] == pytest.approx([-1.1], abs=1e-6)
    # 1.0 + 1.25 ppm of apparent shift
    assert errors["both"] == pytest.approx([2.9], abs=1e-6)


def test_tester_draws_within_its_limits():
    timebase, temperature = production.Tester(0.1, 1.0).draw(1000)
    again = production.Tester(0.1, 1.0).draw(1000)
    assert np.array_equal(timebase, again[0]) and np.array_equal(temperature, again[1])
    assert -0.1 <= timebase.min() < -0.099 and 0.099 < timebase.max() <= 0.1
    assert 24.0 <= temperature.min() < 24.01 and 25.99 < temperature.max() <= 26.0
    timebase, temperature = production.PERFECT.draw(10)
    assert np.all(timebase == 0) and np.all(temperature == 25.0)


@pytest.mark.parametrize("waited", [0.0, 0.5 * production.SETTLE_S, production.SETTLE_S - 1e-6])
def test_reading_before_the_settle_time_fails(waited):
    part = production.Part(production.TYPICAL, PLAN)
    part.set_code(20)
    part.wait(waited)
    with pytest.raises(production.TrimError):
        part.read()
    part.wait(production.SETTLE_S)
    assert abs(pulling.ppm(part.read(), part.frequency(20))) < 0.02


def test_landing_step_on_a_flat_ladder():
    assert production.landing_step(ladder(), spread=0.0) == pytest.approx(2.0, abs=1e-3)
    # a larger C1 or a smaller C0 steepens every step
    assert 2.4 < production.landing_step(ladder()) < 3.2


@pytest.mark.parametrize("handler, high, low", [(1.0, 0.4796, 0.3924), (3.0, 1.7004, 0.9156), (6.0, 4.1856, 1.09)])
def test_budget_terms(handler, high, low):
    # (0.035 + 0.0086) ppm/C^2 times 2 x 5 C x dT + dT^2 above, 2 x 5 C x dT - dT^2 below, dT at most 5 C
    terms = production.budget(ladder(), production.Tester(0.3, handler))
    assert terms["handler_high"] == pytest.approx(high, abs=1e-9)
    assert terms["handler_low"] == pytest.approx(low, abs=1e-9)
    assert terms["timebase"] == 0.3
    assert terms["counter"] == pytest.approx(0.01)
    assert terms["quantisation"] == pytest.approx(production.landing_step(ladder()) / 2)
