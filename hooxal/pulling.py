"""Load pulling of the crystal's frequency over the 64 trim codes."""

import numpy as np

from . import crystal

CODE_COUNT = 64
CODES = np.arange(CODE_COUNT)


class PullingError(ValueError):
    pass


def load(c_xi, c_xo, c_between):
    """Load seen by the crystal: the two pins' capacitances to ground in series, plus the capacitance between them."""
    c_xi = np.asarray(c_xi, dtype=float)
    c_xo = np.asarray(c_xo, dtype=float)
    return c_xi * c_xo / (c_xi + c_xo) + c_between


def frequency(f_series, c1, c0, load):
    return f_series * (1 + c1 / (2 * (c0 + np.asarray(load, dtype=float))))


def ppm(frequency, reference):
    return (np.asarray(frequency, dtype=float) - reference) / reference * 1e6


def check_loads(loads):
    """The 64 loads of a trim table as an array, refused unless finite, positive and rising with the code."""
    loads = np.asarray(loads, dtype=float)
    if loads.shape != (CODE_COUNT,):
        raise PullingError(f"a load table holds {CODE_COUNT} values, not {loads.size}")
    if not np.all(np.isfinite(loads)) or np.any(loads <= 0):
        raise PullingError("a load table holds values that are not finite and positive")

    # a higher code switches in more capacitance, so a table that falls anywhere is garbled
    if np.any(np.diff(loads) <= 0):
        falls = int(np.argmax(np.diff(loads) <= 0))
        raise PullingError(f"load does not rise from code {falls} to code {falls + 1}")
    return loads


def span_and_step(loads, c1=crystal.C1, c0=crystal.C0):
    """Span from code 0 to code 63 and largest step between adjacent codes, both in ppm."""
    loads = check_loads(loads)
    offsets = ppm(frequency(crystal.F_SERIES, c1, c0, loads), crystal.F_NOMINAL)
    steps = -np.diff(offsets)
    return float(offsets[0] - offsets[-1]), float(np.max(steps))
