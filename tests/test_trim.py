import numpy as np
import pytest

from hooxal import spice, trim

OMEGA = trim.OMEGA


def log_for(c_xi, c_xo, c_between, g_xi=5e-9, g_xo=3e-9, codes=range(trim.CODES)):
    lines = ["Circuit: pins", "Doing analysis at TEMP = 27.000000"]
    for code in codes:
        y11 = g_xi + 1j * OMEGA * (c_xi[code] + c_between)
        y12 = -1j * OMEGA * c_between
        y22 = g_xo + 1j * OMEGA * (c_xo[code] + c_between)
        lines.append(f"drive1 {code} {y11.real:.9e} {y11.imag:.9e} {y12.real:.9e} {y12.imag:.9e}")
        lines.append(f"drive2 {code} {y12.real:.9e} {y12.imag:.9e} {y22.real:.9e} {y22.imag:.9e}")
    return "\n".join(lines)


C_XI = 6e-12 + np.arange(64) * 0.1e-12
C_XO = 10e-12 + np.arange(64) * 0.2e-12


class TestPins:
    def test_capacitances_and_conductances_come_back(self):
        pins = trim.Pins(trim.parse(log_for(C_XI, C_XO, 0.3e-12)))
        assert pins.c_xi[0] == pytest.approx(6e-12, rel=1e-6)
        assert pins.c_xo[63] == pytest.approx(10e-12 + 63 * 0.2e-12, rel=1e-6)
        assert pins.c_between[17] == pytest.approx(0.3e-12, rel=1e-6)
        assert pins.g_xi[5] == pytest.approx(5e-9, rel=1e-6)
        assert pins.g_xo[5] == pytest.approx(3e-9, rel=1e-6)

    def test_the_pins_are_not_swapped(self):
        pins = trim.Pins(trim.parse(log_for(C_XI, C_XO, 0.3e-12)))
        assert pins.c_xo[10] > 1.5 * pins.c_xi[10]

    def test_shift_adds_to_each_pin(self):
        pins = trim.Pins(trim.parse(log_for(C_XI, C_XO, 0.3e-12))).shifted(0.1e-12, -0.2e-12)
        assert pins.c_xi[0] == pytest.approx(6.1e-12, rel=1e-6)
        assert pins.c_xo[0] == pytest.approx(9.8e-12, rel=1e-6)


class TestParse:
    def test_a_missing_code_fails(self):
        with pytest.raises(spice.SimulationError, match="no Y parameters"):
            trim.parse(log_for(C_XI, C_XO, 0.3e-12, codes=range(63)))

    def test_a_code_printed_twice_fails(self):
        text = log_for(C_XI, C_XO, 0.3e-12)
        with pytest.raises(spice.SimulationError, match="twice"):
            trim.parse(text + "\n" + text.splitlines()[-1])

    def test_a_garbled_value_fails(self):
        text = log_for(C_XI, C_XO, 0.3e-12).replace("drive2 7 ", "drive2 7 nan ", 1)
        text = "\n".join(line if not line.startswith("drive2 7 ") else " ".join(line.split()[:6]) for line in text.splitlines())
        with pytest.raises(spice.SimulationError):
            trim.parse(text)

    def test_an_empty_log_fails(self):
        with pytest.raises(spice.SimulationError):
            trim.parse("")
