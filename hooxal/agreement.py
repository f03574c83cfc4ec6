"""The model's negative resistance from its equations, against the AC of the whole macro at start-up bias."""

import numpy as np

from . import admittance, crystal, trim

CODES = (0, 63)


def core_small_signal(on, off):
    """The core's gm and its output conductance at start-up bias, from the open-loop Y with the core on and off."""
    return (on[2] - off[2]).real, (on[3] - off[3]).real


def two_node(pins, code, gm, gds, c0=crystal.C0):
    """The full two-node admittance: each pin's C and G to ground, C0 and the pins' own capacitance
    between them, M1's gm from XI into XO and the core's output conductance at XO."""
    omega = trim.OMEGA
    c3 = pins.c_between[code] + c0
    y11 = pins.g_xi[code] + 1j * omega * (pins.c_xi[code] + c3)
    y12 = -1j * omega * c3
    y21 = gm - 1j * omega * c3
    y22 = pins.g_xo[code] + gds + 1j * omega * (pins.c_xo[code] + c3)
    return y11, y12, y21, y22


def model_rneg(pins, code, gm, gds):
    return admittance.arm_impedance(*two_node(pins, code, gm, gds)).real


def error_pct(model, reference):
    """Each code's error of the model against the reference, in percent, and the larger one with its sign."""
    errors = [100 * (m - r) / r for m, r in zip(model, reference)]
    if not errors or not np.all(np.isfinite(errors)):
        raise ValueError("no finite negative resistance to compare")
    return errors, max(errors, key=abs)
