import numpy as np
import pytest

from hooxal import measure, steps

FREQ = 32768.0
PERIOD = 1 / FREQ


def clock(highs, points=200, level=1.8):
    """A clock of one period per entry, high for that share of its period from its start."""
    cycles = len(highs)
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    index = np.minimum((time / PERIOD).astype(int), cycles - 1)
    phase = time / PERIOD - index
    value = np.where(phase < np.asarray(highs)[index], level, 0.0)
    value[0] = 0.0
    return time, value


def decay(time, at, size, constant, offset=0.5, swing=0.3):
    """A sine whose DC steps by size at time at and recovers exponentially."""
    shift = np.where(time >= at, size * np.exp(-(time - at) / constant), 0.0)
    return offset + shift + swing * np.sin(2 * np.pi * FREQ * time)


class TestCycleMeans:
    def test_sine_about_its_offset(self):
        time = np.linspace(0, 10 * PERIOD, 2001)
        ends, means = steps.cycle_means(time, 0.7 + 0.3 * np.sin(2 * np.pi * FREQ * time), 0.0, PERIOD)
        assert len(ends) == 10
        assert means == pytest.approx(np.full(10, 0.7), abs=1e-5)

    def test_uneven_points(self):
        # denser points on the half cycles above the offset must not lift the mean
        coarse = np.linspace(0, 10 * PERIOD, 401)
        fine = np.linspace(0, 10 * PERIOD, 8001)
        time = np.union1d(coarse, fine[np.sin(2 * np.pi * FREQ * fine) > 0])
        _, means = steps.cycle_means(time, 0.7 + 0.3 * np.sin(2 * np.pi * FREQ * time), 0.0, PERIOD)
        assert means == pytest.approx(np.full(10, 0.7), abs=1e-3)

    def test_step_shift_sign(self):
        time = np.linspace(0, 20 * PERIOD, 4001)
        at = 10 * PERIOD
        for size in (-0.4, 0.2):
            value = decay(time, at, size, 1.0)
            assert steps.step_shift(time, value, at, PERIOD) == pytest.approx(size, rel=1e-2)

    def test_garbled(self):
        time = np.linspace(0, 10 * PERIOD, 2001)
        value = 0.3 * np.sin(2 * np.pi * FREQ * time)
        value[500] = np.nan
        with pytest.raises(measure.MeasureError):
            steps.cycle_means(time, value, 0.0, PERIOD)

    def test_empty(self):
        with pytest.raises(measure.MeasureError):
            steps.cycle_means([], [], 0.0, PERIOD)

    def test_too_few_points(self):
        time = np.linspace(0, 10 * PERIOD, 21)
        with pytest.raises(measure.MeasureError):
            steps.cycle_means(time, np.zeros_like(time), 0.0, PERIOD)


class TestFinalValue:
    def test_exponential_is_extrapolated(self):
        index = np.arange(400)
        values = 1.0 + 0.5 * np.exp(-index / 100)
        assert steps.final_value(values) == pytest.approx(1.0, abs=1e-4)

    def test_too_short(self):
        with pytest.raises(measure.MeasureError):
            steps.final_value(np.ones(3 * steps.FINAL_WINDOW - 1))


class TestCodeStepSettle:
    @staticmethod
    def waves(xi_constant, xo_constant, bad_periods=0, cycles=1500):
        at = 100 * PERIOD
        highs = [0.5] * 100 + [0.2] * bad_periods + [0.5] * (cycles - 100 - bad_periods)
        time, clk = clock(highs)
        xi = decay(time, at, -0.4, xi_constant)
        xo = decay(time, at, -0.3, xo_constant, offset=0.9)
        return time, xi, xo, clk, at

    def test_known_settle(self):
        # 0.4 V decaying with 2 ms reaches 10 mV after 2 ms ln 40
        time, xi, xo, clk, at = self.waves(2e-3, 0.5e-3)
        found = steps.code_step_settle(time, xi, xo, clk, 0.9, at, PERIOD, 0.01, 40, 60)
        assert found.xi == pytest.approx(2e-3 * np.log(40), abs=PERIOD)
        assert found.xo == pytest.approx(0.5e-3 * np.log(30), abs=PERIOD)
        assert found.duty == 0.0
        assert found.worst == found.xi
        assert found.settled

    def test_worst_in_either_order(self):
        for slow, fast in ((2e-3, 0.5e-3), (0.5e-3, 2e-3)):
            time, xi, xo, clk, at = self.waves(slow, fast)
            found = steps.code_step_settle(time, xi, xo, clk, 0.9, at, PERIOD, 0.01, 40, 60)
            assert found.worst == pytest.approx(max(found.xi, found.xo))
            assert found.worst > 5e-3

    def test_duty_can_be_the_worst(self):
        time, xi, xo, clk, at = self.waves(0.2e-3, 0.1e-3, bad_periods=400)
        found = steps.code_step_settle(time, xi, xo, clk, 0.9, at, PERIOD, 0.01, 40, 60)
        assert found.duty == pytest.approx(400 * PERIOD, rel=1e-3)
        assert found.worst == found.duty

    def test_entering_the_band_at_the_end_gives_the_run(self):
        # 0.3 V with 11.5 ms enters 10 mV after 1282 periods, inside the last 150 of 1400
        time, xi, xo, clk, at = self.waves(0.5e-3, 11.5e-3)
        found = steps.code_step_settle(time, xi, xo, clk, 0.9, at, PERIOD, 0.01, 40, 60)
        assert found.xo == pytest.approx(time[-1] - at)
        assert not found.settled

    def test_never_settled_gives_the_run(self):
        time, xi, xo, clk, at = self.waves(50e-3, 0.5e-3)
        found = steps.code_step_settle(time, xi, xo, clk, 0.9, at, PERIOD, 0.01, 40, 60)
        assert found.xi == pytest.approx(time[-1] - at)
        assert not found.settled


class TestLostEdges:
    # every clock has 120 periods before the step at 120.3 periods and ends a quarter period short
    # of its last, so no edge is due exactly at its end
    @staticmethod
    def run(after):
        time, clk = clock([0.5] * 120 + after)
        return steps.lost_edges(time[:-50], clk[:-50], 0.9, 120.3 * PERIOD)

    def test_none_lost(self):
        assert self.run([0.5] * 80) == 0

    def test_missing_periods_count_both_edges(self):
        # three periods held low lose three rising and three falling edges
        assert self.run([0.5] * 10 + [0.0] * 3 + [0.5] * 67) == 6

    def test_held_high_counts_alike(self):
        assert self.run([0.5] * 10 + [1.0] * 3 + [0.5] * 67) == 6

    def test_stopped_clock_loses_every_edge(self):
        # the run ends at 199.75 periods, so rises at 121 to 199 and falls at 120.5 to 198.5 are overdue
        assert self.run([0.0] * 80) == 79 + 79

    def test_clock_that_stops_late(self):
        # rises at 190 to 199 and falls at 190.5 to 198.5 are missing
        assert self.run([0.5] * 70 + [0.0] * 10) == 10 + 9

    def test_phase_shift_loses_nothing(self):
        # from 139.95 periods on, the clock runs 0.4 periods late, low at the seam
        time, clk = clock([0.5] * 200)
        late = time > 139.95 * PERIOD
        shifted = np.where(late, np.interp(time - 0.4 * PERIOD, time, clk), clk)
        assert steps.lost_edges(time[:-50], shifted[:-50], 0.9, 120.3 * PERIOD) == 0

    def test_jittered_edges_lose_nothing(self):
        # edges moved by up to 8% of a period, fixed seed, 2000 periods after the step
        generator = np.random.default_rng(7)
        cycles = 2120
        rises = np.arange(cycles) + generator.uniform(-0.08, 0.08, cycles)
        falls = rises + 0.5 + generator.uniform(-0.08, 0.08, cycles)
        time = np.linspace(0, cycles, cycles * 100 + 1)[:-50]
        index = np.searchsorted(rises, time, side="right") - 1
        clk = np.where((index >= 0) & (time < falls[np.maximum(index, 0)]), 1.8, 0.0)
        assert steps.lost_edges(time * PERIOD, clk, 0.9, 120.3 * PERIOD) == 0

    def test_extra_edges_count_against(self):
        time, clk = clock([0.5] * 200)
        glitch = (time > 140.7 * PERIOD) & (time < 140.8 * PERIOD)
        clk = np.where(glitch, 1.8, clk)
        assert steps.lost_edges(time[:-50], clk[:-50], 0.9, 120.3 * PERIOD) == -2

    def test_too_few_edges_before(self):
        time, clk = clock([0.5] * 200)
        with pytest.raises(measure.MeasureError):
            steps.lost_edges(time, clk, 0.9, 60.3 * PERIOD)

    def test_clock_stopped_before_the_step(self):
        time, clk = clock([0.5] * 118 + [0.0] * 82)
        with pytest.raises(measure.MeasureError):
            steps.lost_edges(time, clk, 0.9, 120.3 * PERIOD)

    def test_garbled(self):
        time, clk = clock([0.5] * 200)
        clk[3000] = np.inf
        with pytest.raises(measure.MeasureError):
            steps.lost_edges(time, clk, 0.9, 120.3 * PERIOD)

    def test_empty(self):
        with pytest.raises(measure.MeasureError):
            steps.lost_edges([], [], 0.9, 120.3 * PERIOD)


class TestStepResponse:
    @staticmethod
    def envelope(overshoot_ratio, count=2000, at=100, rate=0.01):
        """Cycle amplitudes that step from 0.30 to 0.31 with a second-order response."""
        index = np.arange(count)
        elapsed = np.maximum(index - at, 0)
        # a damped sine that peaks overshoot_ratio past the final value
        damping = -np.log(overshoot_ratio) / np.pi if overshoot_ratio > 0 else None
        if damping is None:
            shape = 1 - np.exp(-rate * elapsed)
        else:
            shape = 1 - np.exp(-damping * rate * elapsed) * (np.cos(rate * elapsed) + damping * np.sin(rate * elapsed))
        return index.astype(float), 0.30 + 0.01 * shape, float(at)

    def test_first_order(self):
        centres, amplitudes, at = self.envelope(0.0)
        found = steps.step_response(centres, amplitudes, at, 0.05)
        assert found.before == pytest.approx(0.30)
        assert found.final == pytest.approx(0.31, abs=1e-6)
        assert found.overshoot_pct == pytest.approx(0.0, abs=0.01)
        assert found.rise == pytest.approx(100, abs=1)
        assert found.settle == pytest.approx(100 * np.log(20), abs=1)

    def test_known_overshoot(self):
        centres, amplitudes, at = self.envelope(0.2)
        found = steps.step_response(centres, amplitudes, at, 0.05)
        assert found.overshoot_pct == pytest.approx(20.0, abs=0.5)

    def test_falling_step(self):
        centres, amplitudes, at = self.envelope(0.2)
        found = steps.step_response(centres, 0.61 - amplitudes, at, 0.05)
        assert found.final == pytest.approx(0.30, abs=1e-6)
        assert found.overshoot_pct == pytest.approx(20.0, abs=0.5)

    def test_not_settled_gives_the_run(self):
        centres, amplitudes, at = self.envelope(0.0, rate=0.001)
        found = steps.step_response(centres, amplitudes, at, 0.05)
        assert found.settle == pytest.approx(centres[-1] - at)
        assert not found.settled

    def test_no_step(self):
        with pytest.raises(measure.MeasureError):
            steps.step_response(np.arange(500.0), np.full(500, 0.3), 100.0, 0.05)

    def test_garbled(self):
        centres, amplitudes, at = self.envelope(0.0)
        amplitudes[700] = np.nan
        with pytest.raises(measure.MeasureError):
            steps.step_response(centres, amplitudes, at, 0.05)


def pulses(peaks, points=400, width=0.1):
    """One raised-cosine pulse of the given peak in each period, centred in it, zero elsewhere."""
    cycles = len(peaks)
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    index = np.minimum((time / PERIOD).astype(int), cycles - 1)
    phase = time / PERIOD - index - 0.5
    shape = np.where(np.abs(phase) < width / 2, 0.5 + 0.5 * np.cos(2 * np.pi * phase / width), 0.0)
    return time, np.asarray(peaks, dtype=float)[index] * shape


class TestExtremesAfter:
    def test_step_down(self):
        time = np.linspace(0, 20 * PERIOD, 8001)
        at = 10 * PERIOD
        value = decay(time, at, -0.4, 1.0)
        value[time < at - PERIOD] += 5.0
        low, high = steps.extremes_after(time, value, at)
        assert low == pytest.approx(0.5 - 0.4 - 0.3, abs=2e-3)
        assert high == pytest.approx(0.5 - 0.4 + 0.3, abs=2e-3)

    def test_order_of_low_and_high(self):
        time = np.linspace(0, 10 * PERIOD, 2001)
        at = 2 * PERIOD
        for first, second in ((-0.3, 2.1), (2.1, -0.3)):
            value = np.full_like(time, 0.9)
            value[np.argmin(np.abs(time - 4 * PERIOD))] = first
            value[np.argmin(np.abs(time - 7 * PERIOD))] = second
            assert steps.extremes_after(time, value, at) == (-0.3, 2.1)

    def test_at_outside(self):
        time = np.linspace(0, 10 * PERIOD, 2001)
        with pytest.raises(measure.MeasureError):
            steps.extremes_after(time, np.zeros_like(time), 11 * PERIOD)

    def test_garbled(self):
        time = np.linspace(0, 10 * PERIOD, 2001)
        value = np.zeros_like(time)
        value[1500] = np.inf
        with pytest.raises(measure.MeasureError):
            steps.extremes_after(time, value, 2 * PERIOD)


class TestCyclePeaks:
    def test_each_period(self):
        time, value = pulses([3.0, 1.0, 2.0, 5.0])
        ends, peaks = steps.cycle_peaks(time, value, 0.0, PERIOD)
        assert ends == pytest.approx(PERIOD * np.arange(1, 5), rel=1e-9)
        assert peaks == pytest.approx([3.0, 1.0, 2.0, 5.0], rel=1e-3)

    def test_too_few_points(self):
        time = np.linspace(0, 4 * PERIOD, 9)
        with pytest.raises(measure.MeasureError):
            steps.cycle_peaks(time, np.zeros_like(time), 0.0, PERIOD)

    def test_empty(self):
        with pytest.raises(measure.MeasureError):
            steps.cycle_peaks([], [], 0.0, PERIOD)


class TestOffCycles:
    def test_peak_against_load_mean(self):
        # the load is a pulse train of mean 1 and peak 20, so comparing with its peak would count every period
        time, drain = pulses([1.2, 0.6, 5.0, 0.9, 2.0, 0.3])
        _, load = pulses([20.0] * 6, width=0.1)
        load = load / np.trapezoid(load[time <= PERIOD], time[time <= PERIOD]) * PERIOD
        assert steps.off_cycles(time, drain, load, 0.0, PERIOD) == 3

    def test_drain_and_load_not_swapped(self):
        time, drain = pulses([0.5] * 4)
        load = np.full_like(time, 0.2)
        assert steps.off_cycles(time, drain, load, 0.0, PERIOD) == 0
        assert steps.off_cycles(time, load, drain, 0.0, PERIOD) == 0
        assert steps.off_cycles(time, drain, np.full_like(time, 0.7), 0.0, PERIOD) == 4

    def test_garbled(self):
        time, drain = pulses([1.0] * 4)
        load = np.full_like(time, 0.1)
        load[100] = np.nan
        with pytest.raises(measure.MeasureError):
            steps.off_cycles(time, drain, load, 0.0, PERIOD)


class TestLowestPeakShare:
    def test_share(self):
        time, value = pulses([10.0] * 20 + [8.0, 2.0, 6.0])
        assert steps.lowest_peak_share(time, value, 20 * PERIOD, PERIOD) == pytest.approx(20.0, rel=1e-3)

    def test_median_before(self):
        # one tall period before the change must not set the reference
        time, value = pulses([10.0] * 19 + [100.0] + [5.0, 5.0])
        assert steps.lowest_peak_share(time, value, 20 * PERIOD, PERIOD) == pytest.approx(50.0, rel=1e-3)

    def test_too_little_before(self):
        time, value = pulses([10.0] * 25)
        with pytest.raises(measure.MeasureError):
            steps.lowest_peak_share(time, value, 10 * PERIOD, PERIOD)

    def test_nothing_before(self):
        time, value = pulses([0.0] * 20 + [1.0] * 3)
        with pytest.raises(measure.MeasureError):
            steps.lowest_peak_share(time, value, 20 * PERIOD, PERIOD)
