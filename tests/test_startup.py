import math

import numpy as np
import pytest

from hooxal import admittance, crystal, measure, startup


class TestEnvelope:
    def test_constant_resistance(self):
        # dA/dt = A (R - ESR) / 2 L1 grows by e every 2 L1 / (R - ESR)
        time = startup.envelope_time([0.0, 1.0], [400e3, 400e3], 27e3, 1e-6, 0.3)
        assert time == pytest.approx(2 * crystal.L1 * math.log(0.3e6) / 373e3, rel=1e-6)

    def test_falling_curve_is_slower(self):
        flat = startup.envelope_time([0.0, 0.3], [400e3, 400e3], 27e3, 1e-6, 0.25)
        falling = startup.envelope_time([0.0, 0.3], [400e3, 30e3], 27e3, 1e-6, 0.25)
        assert falling > 1.05 * flat

    def test_time_to_is_monotonic(self):
        time, grid = startup.envelope([0.0, 0.3], [400e3, 30e3], 27e3, 1e-6, 0.25)
        assert startup.time_to(time, grid, 1e-3) < startup.time_to(time, grid, 0.1)

    def test_ends_are_exact(self):
        # exp(ln(0.99 * 0.2)) rounds below 0.99 * 0.2, which the envelope's last level must still reach
        stop = 0.99 * 0.2
        time, grid = startup.envelope([0.0, 0.3], [400e3, 30e3], 27e3, 0.02, stop)
        assert startup.time_to(time, grid, stop) == time[-1]
        assert startup.time_to(time, grid, 0.02) == 0.0
        with pytest.raises(measure.MeasureError, match="outside the envelope"):
            startup.time_to(time, grid, stop * 1.001)

    def test_never_reaching_fails(self):
        with pytest.raises(measure.MeasureError, match="falls to the ESR"):
            startup.envelope_time([0.0, 0.2, 0.3], [400e3, 30e3, 20e3], 27e3, 1e-6, 0.28)

    def test_garbled_fails(self):
        with pytest.raises(measure.MeasureError):
            startup.envelope_time([0.0, 0.3], [400e3, float("nan")], 27e3, 1e-6, 0.25)
        with pytest.raises(measure.MeasureError):
            startup.envelope_time([0.3, 0.0], [400e3, 400e3], 27e3, 1e-6, 0.25)
        with pytest.raises(measure.MeasureError):
            startup.envelope_time([0.0, 0.3], [400e3, 400e3], 27e3, 0.25, 1e-6)


class TestFloor:
    def test_kt_in_the_arm(self):
        y = (1j * 1e-6, -0.1j * 1e-6, 5e-6 - 0.1j * 1e-6, 2j * 1e-6)
        current = math.sqrt(2 * startup.BOLTZMANN * 300.15 / crystal.L1)
        assert startup.floor_amplitude(y, 27) == pytest.approx(current * abs(admittance.xi_per_arm_current(*y)))
        assert startup.floor_amplitude(y, 27) / startup.floor_amplitude(y, -123.075) == pytest.approx(math.sqrt(2), rel=1e-6)
