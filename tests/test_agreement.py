import numpy as np
import pytest

from hooxal import admittance, agreement, trim


class FlatPins:
    def __init__(self, c_xi, c_xo, c_between, g_xi=0.0, g_xo=0.0):
        self.c_xi = np.full(64, c_xi)
        self.c_xo = np.full(64, c_xo)
        self.c_between = np.full(64, c_between)
        self.g_xi = np.full(64, g_xi)
        self.g_xo = np.full(64, g_xo)


class TestTwoNode:
    def test_lossless_case_is_the_pierce_formula(self):
        pins = FlatPins(6.3e-12, 12.7e-12, 0.3e-12)
        rneg = agreement.model_rneg(pins, 0, 3.6e-6, 0.0)
        expected = admittance.pierce(3.6e-6, 6.3e-12, 12.7e-12, 2.1e-12, trim.OMEGA)
        assert rneg == pytest.approx(expected, rel=1e-9)

    def test_output_conductance_lowers_rneg(self):
        pins = FlatPins(6.3e-12, 12.7e-12, 0.3e-12)
        assert agreement.model_rneg(pins, 0, 3.6e-6, 50e-9) < agreement.model_rneg(pins, 0, 3.6e-6, 0.0)

    def test_core_parts_from_on_and_off(self):
        off = (1j, -0.5j, 1e-9 - 0.5j, 2e-9 + 2j)
        on = (1j, -0.5j, 5e-6 - 0.5j, 52e-9 + 2j)
        gm, gds = agreement.core_small_signal(on, off)
        assert gm == pytest.approx(5e-6 - 1e-9)
        assert gds == pytest.approx(50e-9)


class TestError:
    def test_larger_error_in_both_orders(self):
        _, worst = agreement.error_pct([110.0, 95.0], [100.0, 100.0])
        assert worst == pytest.approx(10.0)
        _, worst = agreement.error_pct([95.0, 110.0], [100.0, 100.0])
        assert worst == pytest.approx(10.0)

    def test_sign_is_kept(self):
        _, worst = agreement.error_pct([80.0, 105.0], [100.0, 100.0])
        assert worst == pytest.approx(-20.0)

    def test_garbled_fails(self):
        with pytest.raises(ValueError):
            agreement.error_pct([float("nan"), 1.0], [1.0, 1.0])
        with pytest.raises(ValueError):
            agreement.error_pct([], [])
