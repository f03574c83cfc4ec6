"""Crystal and board figures for the benches and the model.

ACT, "3 x 8 Series 3.0 x 8.0mm Watch crystal", Parameters Specification table,
6.0 pF load option.
"""

import math

F_NOMINAL = 32768.0
LOAD_NOMINAL = 6.0e-12
C1 = 3.0e-15
C0 = 1.8e-12
ESR_MAX = 30e3
ESR_TYPICAL = 27e3
TOLERANCE_PPM = 20.0
TOLERANCE_AT_C = 25.0

# the same table's temperature curve, K (T - T0)^2 with K in ppm/C^2
TURNOVER_C = 25.0
TURNOVER_SPREAD_C = 5.0
COEFFICIENT_PPM = -0.035
COEFFICIENT_SPREAD_PPM = 0.0086

BOARD_PIN = 2.0e-12
BOARD_BETWEEN = 0.3e-12
PAD_DIODE_AREA_UM2 = 100.0
PAD_DIODE_PERIMETER_UM = 40.0

# series resonance placed so that the nominal part reads 32768 Hz at 6.0 pF
F_SERIES = F_NOMINAL / (1 + C1 / (2 * (C0 + LOAD_NOMINAL)))
L1 = 1 / ((2 * math.pi * F_SERIES) ** 2 * C1)
