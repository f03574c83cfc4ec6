import numpy as np
import pytest

from hooxal import bankstep, measure

FREQ = 32768.0
PERIOD = 1 / FREQ
OMEGA = 2 * np.pi * FREQ


def pin(cycles=10, points=40, amplitude=0.3, capacitance=5e-12, conductance=2e-9):
    time = np.linspace(0, cycles * PERIOD, cycles * points + 1)
    voltage = 0.7 + amplitude * np.sin(OMEGA * time)
    current = conductance * (voltage - 0.7) + capacitance * amplitude * OMEGA * np.cos(OMEGA * time)
    return time, voltage, current


class TestCycleAdmittance:
    def test_capacitor_and_conductance(self):
        time, voltage, current = pin()
        ends, admittance = bankstep.cycle_admittance(time, voltage, current, 0.0, PERIOD)
        assert len(ends) == 10
        assert admittance.imag / OMEGA == pytest.approx(np.full(10, 5e-12), rel=1e-3)
        assert admittance.real == pytest.approx(np.full(10, 2e-9), rel=1e-2)

    def test_current_sign(self):
        time, voltage, current = pin()
        _, admittance = bankstep.cycle_admittance(time, voltage, -current, 0.0, PERIOD)
        assert admittance.imag / OMEGA == pytest.approx(np.full(10, -5e-12), rel=1e-3)

    def test_step_between_periods(self):
        time, voltage, small = pin(capacitance=4e-12)
        _, _, large = pin(capacitance=9e-12)
        current = np.where(time < 4 * PERIOD, small, large)
        _, admittance = bankstep.cycle_admittance(time, voltage, current, 0.0, PERIOD)
        assert admittance.imag[:4] / OMEGA == pytest.approx(np.full(4, 4e-12), rel=1e-2)
        assert admittance.imag[5:] / OMEGA == pytest.approx(np.full(5, 9e-12), rel=1e-2)

    def test_no_swing(self):
        time, _, current = pin()
        with pytest.raises(measure.MeasureError):
            bankstep.cycle_admittance(time, np.full_like(time, 0.7), current, 0.0, PERIOD)

    def test_garbled(self):
        time, voltage, current = pin()
        current[50] = np.nan
        with pytest.raises(measure.MeasureError):
            bankstep.cycle_admittance(time, voltage, current, 0.0, PERIOD)


class TestSettle:
    def test_decay(self):
        ends = np.arange(1, 201) * 1e-4
        values = 9.0 - 5.0 * np.exp(-np.maximum(ends - 2e-3, 0) / 1e-3)
        values[ends <= 2e-3] = 4.0
        time, final = bankstep.settle(ends, values, 2e-3, 0.01)
        # exp(-t / 1 ms) falls below 0.01 / 5 after 1 ms * ln(500)
        assert time == pytest.approx(1e-3 * np.log(500), abs=1e-4)
        assert final == pytest.approx(9.0, abs=1e-5)

    def test_before_the_change_not_counted(self):
        ends = np.arange(1, 101) * 1e-4
        values = np.where(ends < 5e-3, 3.0, 1.0)
        assert bankstep.settle(ends, values, 5e-3, 0.1)[0] == 0.0
        assert bankstep.settle(ends, values, 4e-3, 0.1)[0] == pytest.approx(0.9e-3, abs=1e-9)

    def test_not_settled(self):
        ends = np.arange(1, 101) * 1e-4
        values = np.linspace(0, 1, 100)
        with pytest.raises(measure.MeasureError):
            bankstep.settle(ends, values, 0.0, 0.001)

    def test_too_short(self):
        with pytest.raises(measure.MeasureError):
            bankstep.settle(np.arange(10), np.zeros(10), 0.0, 0.1)
