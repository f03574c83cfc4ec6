import numpy as np
import pytest

from hooxal import admittance

OMEGA = 2 * np.pi * 32768


def pierce_y(gm, c1, c2, c3):
    w = OMEGA
    return (1j * w * (c1 + c3), -1j * w * c3, gm - 1j * w * c3, 1j * w * (c2 + c3))


class TestArmImpedance:
    def test_matches_the_pierce_formula(self):
        # the hand case of the full expression with the (gm C3)^2 term
        gm, c1, c2, c3 = 3.6e-6, 6.3e-12, 12.7e-12, 2.1e-12
        z = admittance.arm_impedance(*pierce_y(gm, c1, c2, c3))
        assert z.real == pytest.approx(admittance.pierce(gm, c1, c2, c3, OMEGA), rel=1e-9)

    def test_small_gm_slope(self):
        c1, c2, c3 = 12.1e-12, 24.1e-12, 2.1e-12
        slope = admittance.pierce(1e-6, c1, c2, c3, OMEGA) / 1e-6
        assert slope == pytest.approx(c1 * c2 / (OMEGA * (c1 * c2 + c3 * (c1 + c2))) ** 2, rel=1e-3)

    def test_sign_follows_gm(self):
        c1, c2, c3 = 8e-12, 16e-12, 2.1e-12
        assert admittance.arm_impedance(*pierce_y(4e-6, c1, c2, c3)).real > 0
        assert admittance.arm_impedance(*pierce_y(-4e-6, c1, c2, c3)).real < 0

    def test_swapped_loads_differ(self):
        # XI and XO are not interchangeable once the loads differ
        z1 = admittance.arm_impedance(*pierce_y(4e-6, 6e-12, 12e-12, 2.1e-12))
        z2 = admittance.arm_impedance(*pierce_y(4e-6, 12e-12, 6e-12, 2.1e-12))
        assert z1.real == pytest.approx(z2.real, rel=1e-9)
        v1 = admittance.xi_per_arm_current(*pierce_y(4e-6, 6e-12, 12e-12, 2.1e-12))
        v2 = admittance.xi_per_arm_current(*pierce_y(4e-6, 12e-12, 6e-12, 2.1e-12))
        assert abs(v1) > 1.5 * abs(v2)

    def test_core_current_adds_to_the_passive_network(self):
        passive = pierce_y(0.0, 8e-12, 16e-12, 2.1e-12)
        full = admittance.with_core_current(passive, 1e-6)
        assert full[2] == pytest.approx(passive[2] + 1e-6)
        assert full[0] == passive[0] and full[1] == passive[1] and full[3] == passive[3]
        assert admittance.arm_impedance(*full).real == pytest.approx(
            admittance.pierce(1e-6, 8e-12, 16e-12, 2.1e-12, OMEGA), rel=1e-9)
