import numpy as np
import pytest

from hooxal import measure

FREQ = 32768.0
PERIOD = 1 / FREQ


def square(duty, cycles=20, points=2000, freq=FREQ, high=1.8):
    time = np.linspace(0, cycles / freq, cycles * points + 1)
    phase = (time * freq) % 1
    return time, np.where(phase < duty, high, 0.0)


def sine(amplitude, cycles=20, points=400, freq=FREQ, offset=0.0, growth=0.0):
    time = np.linspace(0, cycles / freq, cycles * points + 1)
    return time, offset + amplitude * np.exp(growth * time) * np.sin(2 * np.pi * freq * time)


class TestFrequency:
    def test_known_frequency(self):
        time, value = sine(0.3, freq=32770.0)
        assert measure.frequency(time, value, 0.0) == pytest.approx(32770.0, rel=1e-6)

    def test_drifting_offset_cancels(self):
        # 10 mV of drift over 100 cycles on a 280 mV sine reads about 40 ppm on one edge alone
        cycles = 100
        time = np.linspace(0, cycles / FREQ, cycles * 400 + 1)
        value = 0.28 * np.sin(2 * np.pi * FREQ * time) + 0.01 * time / time[-1]
        rises = measure.crossings(time, value, 0.0, rising=True)
        single = (len(rises) - 1) / (rises[-1] - rises[0])
        assert abs(measure.ppm(single, FREQ)) > 20
        assert measure.ppm(measure.frequency(time, value, 0.0), FREQ) == pytest.approx(0.0, abs=0.5)

    def test_ppm_sign(self):
        assert measure.ppm(32768.0 * (1 + 10e-6), 32768.0) == pytest.approx(10.0)
        assert measure.ppm(32768.0 * (1 - 10e-6), 32768.0) == pytest.approx(-10.0)

    def test_too_short(self):
        time, value = sine(0.3, cycles=1)
        with pytest.raises(measure.MeasureError):
            measure.frequency(time[:300], value[:300], 0.0)

    def test_garbled(self):
        time, value = sine(0.3)
        value[100] = np.nan
        with pytest.raises(measure.MeasureError):
            measure.frequency(time, value, 0.0)


class TestDutyCycle:
    @pytest.mark.parametrize("duty", [0.3, 0.5, 0.62])
    def test_known_duty(self, duty):
        time, value = square(duty)
        assert measure.duty_cycle(time, value, 0.9) == pytest.approx(100 * duty, abs=0.1)

    def test_inverted_wave_gives_the_complement(self):
        time, value = square(0.3)
        assert measure.duty_cycle(time, 1.8 - value, 0.9) == pytest.approx(70.0, abs=0.1)

    def test_flat_fails(self):
        time = np.linspace(0, 1e-3, 1000)
        with pytest.raises(measure.MeasureError):
            measure.duty_cycle(time, np.zeros_like(time), 0.9)


class TestCrossings:
    def test_rising_and_falling_differ(self):
        time, value = square(0.25, cycles=3)
        rises = measure.crossings(time, value, 0.9, rising=True)
        falls = measure.crossings(time, value, 0.9, rising=False)
        assert np.all(np.diff(rises) == pytest.approx(PERIOD, rel=1e-3))
        assert falls[falls > rises[0]][0] - rises[0] == pytest.approx(0.25 * PERIOD, rel=1e-2)
        assert falls[0] == pytest.approx(0.25 * PERIOD, rel=1e-2)

    def test_time_must_rise(self):
        with pytest.raises(measure.MeasureError):
            measure.crossings([0, 2, 1], [0, 1, 0], 0.5)

    def test_unequal_lengths(self):
        with pytest.raises(measure.MeasureError):
            measure.crossings([0, 1, 2], [0, 1], 0.5)


class TestEnvelope:
    def test_growth_rate(self):
        time, value = sine(0.3, cycles=60, growth=50.0)
        assert measure.envelope_rate(time, value, PERIOD) == pytest.approx(50.0, rel=0.02)

    def test_decay_is_negative(self):
        time, value = sine(0.3, cycles=60, growth=-80.0)
        assert measure.envelope_rate(time, value, PERIOD) == pytest.approx(-80.0, rel=0.02)

    def test_resistance_is_two_l_times_rate(self):
        time, value = sine(0.3, cycles=60, growth=2.0)
        assert measure.envelope_resistance(time, value, PERIOD, 7866.58) == pytest.approx(2 * 7866.58 * 2.0, rel=0.05)

    def test_cycle_amplitude(self):
        time, value = sine(0.25, cycles=10, offset=0.7)
        _, amplitudes = measure.cycle_amplitudes(time, value, PERIOD)
        assert np.allclose(amplitudes, 0.25, rtol=1e-3)

    def test_flat_fails(self):
        time = np.linspace(0, 10 * PERIOD, 4001)
        with pytest.raises(measure.MeasureError):
            measure.envelope_rate(time, np.zeros_like(time), PERIOD)


class TestFundamental:
    def test_amplitude_and_phase(self):
        time = np.linspace(0, 5 * PERIOD, 2001)
        value = 0.2 * np.cos(2 * np.pi * FREQ * time + 0.5) + 0.05 * np.cos(6 * np.pi * FREQ * time) + 0.3
        component = measure.fundamental(time, value, FREQ)
        assert abs(component) == pytest.approx(0.2, rel=1e-3)
        assert np.angle(component) == pytest.approx(0.5, abs=1e-3)

    def test_transconductance_sign_and_size(self):
        time = np.linspace(0, 5 * PERIOD, 2001)
        drive = 0.25 * np.sin(2 * np.pi * FREQ * time)
        current = 1e-7 * np.sin(2 * np.pi * FREQ * time) + 5e-8 * np.cos(2 * np.pi * FREQ * time)
        assert measure.transconductance(time, drive, current, FREQ) == pytest.approx(4e-7, rel=1e-3)
        assert measure.transconductance(time, drive, -current, FREQ) == pytest.approx(-4e-7, rel=1e-3)

    def test_square_law_fundamental(self):
        # an exponential device driven by a sine: mean I0(x), fundamental 2 I1(x)
        from scipy import special
        time = np.linspace(0, 4 * PERIOD, 8001)
        x = 3.0
        current = np.exp(x * np.sin(2 * np.pi * FREQ * time))
        component = measure.fundamental(time, current, FREQ)
        assert abs(component) == pytest.approx(2 * special.i1(x), rel=1e-3)

    def test_short_record_fails(self):
        time = np.linspace(0, 0.5 * PERIOD, 100)
        with pytest.raises(measure.MeasureError):
            measure.fundamental(time, np.sin(time), FREQ)


class TestSettle:
    def test_known_settle(self):
        time = np.linspace(0, 2e-3, 20001)
        value = 25e-9 * (1 - np.exp(-time / 100e-6))
        # 2% is reached after ln(50) time constants
        assert measure.settle_time(time, value, 25e-9, 0.02, 0.0) == pytest.approx(100e-6 * np.log(50), rel=1e-2)

    def test_already_inside(self):
        time = np.linspace(0, 1e-3, 101)
        assert measure.settle_time(time, np.full_like(time, 25e-9), 25e-9, 0.02, 0.0) == 0.0

    def test_never_settles_fails(self):
        time = np.linspace(0, 1e-3, 101)
        with pytest.raises(measure.NotSettled):
            measure.settle_time(time, np.zeros_like(time), 25e-9, 0.02, 0.0)

    def test_still_outside_at_the_last_point_fails(self):
        # inside the band until the last point, which is 5% off
        time = np.linspace(0, 1e-3, 101)
        value = np.full_like(time, 25e-9)
        value[-1] = 25e-9 * 1.05
        with pytest.raises(measure.NotSettled):
            measure.settle_time(time, value, 25e-9, 0.02, 0.0)

    def test_zero_final_fails(self):
        time = np.linspace(0, 1e-3, 101)
        with pytest.raises(measure.MeasureError):
            measure.settle_time(time, np.zeros_like(time), 0.0, 0.02, 0.0)


class TestEquilibrium:
    def test_between_points(self):
        amplitudes = [0.1, 0.2, 0.3, 0.4]
        resistances = [200e3, 100e3, 20e3, -10e3]
        assert measure.equilibrium(amplitudes, resistances, 30e3) == pytest.approx(0.2875, rel=1e-6)

    def test_target_matters(self):
        amplitudes = [0.1, 0.2, 0.3, 0.4]
        resistances = [200e3, 100e3, 20e3, -10e3]
        assert measure.equilibrium(amplitudes, resistances, 100e3) == pytest.approx(0.2, rel=1e-6)
        assert measure.equilibrium(amplitudes, resistances, 150e3) == pytest.approx(0.15, rel=1e-6)

    def test_no_crossing_fails(self):
        with pytest.raises(measure.MeasureError):
            measure.equilibrium([0.1, 0.2], [200e3, 100e3], 30e3)
        with pytest.raises(measure.MeasureError):
            measure.equilibrium([0.1, 0.2], [20e3, 10e3], 30e3)

    def test_unsorted_fails(self):
        with pytest.raises(measure.MeasureError):
            measure.equilibrium([0.2, 0.1], [100e3, 200e3], 30e3)

    def test_garbled_fails(self):
        with pytest.raises(measure.MeasureError):
            measure.equilibrium([0.1, 0.2], [np.nan, 10e3], 30e3)


class TestMeanBetween:
    def test_ramp(self):
        time = np.linspace(0, 1e-3, 1001)
        assert measure.mean_between(time, 2 * time / 1e-3, 0.0, 1e-3) == pytest.approx(1.0)
        assert measure.mean_between(time, 2 * time / 1e-3, 0.5e-3, 1e-3) == pytest.approx(1.5, rel=1e-3)

    def test_sine_over_whole_periods(self):
        time = np.linspace(0, 10 * PERIOD, 10001)
        value = 280e-9 + 100e-9 * np.sin(2 * np.pi * FREQ * time)
        assert measure.mean_between(time, value, 0.0, 10 * PERIOD) == pytest.approx(280e-9, rel=1e-4)

    def test_window_outside_fails(self):
        time = np.linspace(0, 1e-3, 101)
        with pytest.raises(measure.MeasureError):
            measure.mean_between(time, time, 0.0, 2e-3)


def test_growth_rate_known_answer():
    period = 1 / 32768
    time = np.linspace(0, 100 * period, 100 * 200 + 1)
    value = 0.7 + 0.001 * time + 1e-3 * np.exp(25.0 * time) * np.sin(2 * np.pi * time / period)
    assert measure.growth_rate(time, value, period) == pytest.approx(25.0, rel=0.02)


def test_growth_rate_sign_of_a_decay():
    period = 1 / 32768
    time = np.linspace(0, 100 * period, 100 * 200 + 1)
    value = 1e-3 * np.exp(-40.0 * time) * np.cos(2 * np.pi * time / period)
    assert measure.growth_rate(time, value, period) == pytest.approx(-40.0, rel=0.02)


def test_cycle_fundamentals_known_magnitude_under_a_drift():
    period = 1 / 32768
    time = np.linspace(0, 10 * period, 10 * 100 + 1)
    value = 0.5 + 20.0 * time + 2e-3 * np.sin(2 * np.pi * time / period)
    _, magnitudes = measure.cycle_fundamentals(time, value, period)
    assert magnitudes == pytest.approx(np.full(10, 2e-3), rel=0.01)


def test_growth_rate_refuses_a_short_record():
    period = 1 / 32768
    time = np.linspace(0, 1.5 * period, 200)
    with pytest.raises(measure.MeasureError):
        measure.growth_rate(time, np.sin(2 * np.pi * time / period), period)


class TestTrapError:
    def test_known_shifts(self):
        # 200 points a cycle shift the frequency by about 80 ppm, 1000 by about 3
        assert measure.trap_error_ppm(200) == pytest.approx(82.25, abs=0.01)
        assert measure.trap_error_ppm(1000) == pytest.approx(3.290, abs=0.001)

    def test_quarter_at_twice_the_points(self):
        assert measure.trap_error_ppm(2000) == pytest.approx(measure.trap_error_ppm(1000) / 4, rel=1e-12)

    def test_no_points_fails(self):
        with pytest.raises(measure.MeasureError):
            measure.trap_error_ppm(0)
