"""The circuit seen by the crystal's motional arm, as a two-node admittance.

Node 1 is XI, node 2 is XO. Y holds every linear part of the macro, the board and C0,
taken by AC at start-up bias; the core's transconductance sits in y21. A large-signal
transconductance Gm replaces the small-signal real part of y21.
"""

import numpy as np


def arm_impedance(y11, y12, y21, y22):
    """Impedance that the arm sees from XO to XI: current I into XI and out of XO, Z = (V2 - V1) / I.

    Its real part is positive where the circuit gives negative resistance.
    """
    matrix = np.array([[y11, y12], [y21, y22]], dtype=complex)
    v1, v2 = np.linalg.solve(matrix, np.array([1.0, -1.0], dtype=complex))
    return v2 - v1


def xi_per_arm_current(y11, y12, y21, y22):
    """XI voltage per unit arm current."""
    matrix = np.array([[y11, y12], [y21, y22]], dtype=complex)
    v1, _ = np.linalg.solve(matrix, np.array([1.0, -1.0], dtype=complex))
    return v1


def with_transconductance(y, gm):
    """The Y parameters with the real part of y21 set to a large-signal transconductance."""
    y11, y12, y21, y22 = y
    return y11, y12, complex(gm, np.imag(y21)), y22


def pierce(gm, c1, c2, c3, omega):
    """Negative resistance of the ideal Pierce network: gm C1 C2 / ((gm C3)^2 + w^2 S^2)."""
    s = c1 * c2 + c3 * (c1 + c2)
    return gm * c1 * c2 / ((gm * c3) ** 2 + omega ** 2 * s ** 2)
