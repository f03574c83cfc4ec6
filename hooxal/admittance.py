"""The circuit seen by the crystal's motional arm, as a two-node admittance.

Node 1 is XI, node 2 is XO. Y holds the macro, the board and C0, taken by AC. At start-up bias
the core's small-signal transconductance sits in y21; in oscillation the passive network's Y
(the core carrying no current) gets the core's large-signal in-phase current added to y21.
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


def with_core_current(passive, gm, gxi=0.0):
    """The passive network's Y parameters with the core's in-phase current per volt of XI added to
    y21, and the change of XI's own in-phase conductance in oscillation added to y11."""
    y11, y12, y21, y22 = passive
    return y11 + gxi, y12, y21 + gm, y22


def pierce(gm, c1, c2, c3, omega):
    """Negative resistance of the ideal Pierce network: gm C1 C2 / ((gm C3)^2 + w^2 S^2)."""
    s = c1 * c2 + c3 * (c1 + c2)
    return gm * c1 * c2 / ((gm * c3) ** 2 + omega ** 2 * s ** 2)
