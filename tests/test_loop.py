import math

import numpy as np
import pytest

from hooxal import loop, measure


class TestPhaseMargin:
    def test_single_pole(self):
        # K / (s + p): crossover at sqrt(K^2 - p^2), margin 180 - atan(w / p)
        gain, pole = 30.0, 2.0
        degrees, crossover = loop.phase_margin(gain, pole, 0.0)
        assert crossover == pytest.approx(math.sqrt(gain ** 2 - pole ** 2), rel=1e-6)
        assert degrees == pytest.approx(180 - math.degrees(math.atan(crossover / pole)), rel=1e-6)

    def test_filter_pole_takes_its_phase(self):
        base, crossover = loop.phase_margin(30.0, 2.0, 0.0)
        degrees, _ = loop.phase_margin(30.0, 2.0, 1 / 30.0)
        assert base - degrees > 30

    def test_gate_response_enters(self):
        lag = loop.phase_margin(30.0, 2.0, 0.0, gate=lambda w: 1 / (1 + 1j * w / 30.0))[0]
        assert lag == pytest.approx(loop.phase_margin(30.0, 2.0, 1 / 30.0)[0], rel=1e-6)

    def test_no_crossover_fails(self):
        with pytest.raises(measure.MeasureError, match="no crossover"):
            loop.phase_margin(1.0, 2.0, 0.0)

    def test_positive_feedback_fails(self):
        with pytest.raises(measure.MeasureError):
            loop.phase_margin(-30.0, 2.0, 0.0)

    def test_garbled_fails(self):
        with pytest.raises(measure.MeasureError):
            loop.phase_margin(float("nan"), 2.0, 0.0)
        with pytest.raises(measure.MeasureError):
            loop.phase_margin(30.0, -2.0, 0.0)


class TestFit:
    def test_known_pole(self):
        time = np.linspace(0, 8e-3, 200)
        final, tau = loop.first_order_fit(time, 0.02 * (1 - np.exp(-time / 1.2e-3)))
        assert final == pytest.approx(0.02, rel=1e-3)
        assert tau == pytest.approx(1.2e-3, rel=1e-3)

    def test_negative_response(self):
        time = np.linspace(0, 8e-3, 200)
        final, tau = loop.first_order_fit(time, -3e-9 * (1 - np.exp(-time / 0.5e-3)))
        assert final == pytest.approx(-3e-9, rel=1e-3)
        assert tau == pytest.approx(0.5e-3, rel=1e-3)

    def test_ringing_is_not_a_pole(self):
        time = np.linspace(0, 8e-3, 200)
        ringing = 1 - np.exp(-time / 2e-3) * np.cos(2 * np.pi * time / 1e-3) * 1.5
        with pytest.raises(measure.MeasureError):
            loop.first_order_fit(time, ringing)

    def test_garbled_fails(self):
        with pytest.raises(measure.MeasureError):
            loop.first_order_fit([0, 1, 2], [0, 1, 1])
        time = np.linspace(0, 1, 20)
        with pytest.raises(measure.MeasureError):
            loop.first_order_fit(time, np.full(20, np.nan))


class TestCycleMeans:
    def test_means_of_a_ramp(self):
        time = np.linspace(0, 10, 10001)
        centres, means = loop.cycle_means(time, time, 2.0, 1.0)
        assert len(means) == 8
        assert means[0] == pytest.approx(2.5, rel=1e-6)
        assert centres[-1] == pytest.approx(9.5)
