"""Measurements on simulated waveforms."""

import math

import numpy as np
from scipy import optimize


class MeasureError(ValueError):
    pass


class NotSettled(MeasureError):
    """A value still outside its band at the end of its run."""


def _series(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or len(time) < 3:
        raise MeasureError("time and value must be equal 1-d arrays of three points or more")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds values that are not numbers")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    return time, value


def crossings(time, value, level, rising=True):
    """Times at which the waveform crosses level in one direction, by linear interpolation."""
    time, value = _series(time, value)
    above = value > level
    edges = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    before, after = value[edges], value[edges + 1]
    return time[edges] + (level - before) / (after - before) * (time[edges + 1] - time[edges])


def frequency(time, value, level):
    """Mean frequency over whole periods, the mean of the rising-edge and the falling-edge estimates.

    A slicing level or DC that drifts moves the two edges of a period in opposite directions, so
    their mean cancels a linear drift that a single edge would read as a frequency error.
    """
    estimates = []
    for rising in (True, False):
        edges = crossings(time, value, level, rising=rising)
        if len(edges) < 2:
            raise MeasureError(f"fewer than two {'rising' if rising else 'falling'} edges")
        estimates.append((len(edges) - 1) / (edges[-1] - edges[0]))
    return sum(estimates) / 2


def ppm(measured, nominal):
    return (measured - nominal) / nominal * 1e6


def duty_cycle(time, value, level):
    """Share of time above level, in percent, over whole periods from rising edge to rising edge."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    if len(rises) < 2:
        raise MeasureError("fewer than two rising edges")
    inside = falls[(falls > rises[0]) & (falls < rises[-1])]
    if len(inside) != len(rises) - 1:
        raise MeasureError(f"{len(inside)} falling edges between {len(rises)} rising edges")
    return 100 * np.sum(inside - rises[:-1]) / (rises[-1] - rises[0])


def cycle_duties(time, value, level):
    """Each period from one rising edge to the next: its start, its end and its duty in percent."""
    rises = crossings(time, value, level, rising=True)
    falls = crossings(time, value, level, rising=False)
    # crossings of one level alternate, so the first fall after each rise closes its high time
    following = np.searchsorted(falls, rises[:-1])
    duties = 100 * (falls[following] - rises[:-1]) / (rises[1:] - rises[:-1]) if len(rises) > 1 else np.array([])
    return rises[:-1], rises[1:], duties


def recovery_time(time, value, level, start, period, low, high):
    """Time from start until the duty of every period stays between low and high, in percent.

    A period also fails when it is not within half a period of the nominal one, and so does a wait
    of more than one and a half periods for an edge. A waveform that is still failing, or has
    stopped, at its end gives the run length after start.
    """
    time, value = _series(time, value)
    if not time[0] <= start < time[-1]:
        raise MeasureError("start lies outside the waveform")
    if not (period > 0 and low < high):
        raise MeasureError("the period must be positive and the band must not be empty")
    run = time[-1] - start
    begins, ends, duties = cycle_duties(time, value, level)
    rises = crossings(time, value, level, rising=True)
    late = rises[rises > start]
    if len(late) == 0 or time[-1] - rises[-1] > 1.5 * period:
        return run
    length = ends - begins
    bad = (duties < low) | (duties > high) | (np.abs(length - period) > 0.5 * period)
    failing = list(ends[bad & (ends > start)])
    if late[0] - start > 1.5 * period:
        failing.append(late[0])
    if len(ends) == 0 or bad[-1]:
        return run
    return max(failing) - start if failing else 0.0


def mean_between(time, value, start, end):
    """Time average of value from start to end, by the trapezoid rule."""
    time, value = _series(time, value)
    if not time[0] <= start < end <= time[-1]:
        raise MeasureError("the window lies outside the waveform")
    inside = (time >= start) & (time <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("fewer than two points in the window")
    return np.trapezoid(value[inside], time[inside]) / (time[inside][-1] - time[inside][0])


def cycle_amplitudes(time, value, period):
    """Half the peak-to-peak value in each whole period from the start; with the centre time of each."""
    time, value = _series(time, value)
    count = int((time[-1] - time[0]) / period * (1 + 1e-9))
    if count < 2:
        raise MeasureError("fewer than two whole periods")
    centres, amplitudes = [], []
    for index in range(count):
        start = time[0] + index * period
        inside = (time >= start) & (time <= start + period)
        if np.count_nonzero(inside) < 8:
            raise MeasureError("fewer than eight points in a period")
        part = value[inside]
        centres.append(start + period / 2)
        amplitudes.append((part.max() - part.min()) / 2)
    return np.array(centres), np.array(amplitudes)


def envelope_rate(time, value, period):
    """d(ln A)/dt of the envelope, in 1/s, from a straight-line fit of ln A over whole periods."""
    centres, amplitudes = cycle_amplitudes(time, value, period)
    if np.any(amplitudes <= 0):
        raise MeasureError("a period with no swing")
    slope, _ = np.polyfit(centres, np.log(amplitudes), 1)
    return slope


def envelope_resistance(time, value, period, inductance):
    """Net negative resistance seen by the motional arm, 2 L1 d(ln A)/dt, in ohm."""
    return 2 * inductance * envelope_rate(time, value, period)


def fundamental(time, value, freq):
    """Complex amplitude of the component at freq over whole periods: value ~ Re(c exp(j w t))."""
    time, value = _series(time, value)
    period = 1 / freq
    count = int((time[-1] - time[0]) / period * (1 + 1e-9))
    if count < 1:
        raise MeasureError("less than one whole period")
    end = time[0] + count * period
    grid = np.linspace(time[0], end, 64 * count, endpoint=False) + period / 128
    sampled = np.interp(grid, time, value)
    return 2 * np.mean(sampled * np.exp(-2j * np.pi * freq * grid))


def transconductance(time, drive, current, freq):
    """Large-signal transconductance at freq: the in-phase fundamental of current over that of drive."""
    voltage = fundamental(time, drive, freq)
    if abs(voltage) == 0:
        raise MeasureError("the drive has no component at the frequency")
    return (fundamental(time, current, freq) / voltage).real


def trap_error_ppm(points):
    """How far trapezoidal integration at this many points a cycle lowers a resonator's frequency,
    (w h)^2 / 12, in ppm."""
    if points <= 0:
        raise MeasureError("the points a cycle must be positive")
    return (2 * math.pi / points) ** 2 / 12 * 1e6


def settle_time(time, value, final, tolerance, start):
    """Time from start until value stays within tolerance (a fraction) of final; 0 if it already is.

    A value still outside the band at the run's last point raises NotSettled, since the run then
    shows no settle time at all.
    """
    time, value = _series(time, value)
    if final == 0 or not np.isfinite(final):
        raise MeasureError("the final value must be a finite number other than zero")
    if start < time[0] or start > time[-1]:
        raise MeasureError("start lies outside the waveform")
    outside = np.abs(value - final) > tolerance * abs(final)
    after = time >= start
    late = np.nonzero(outside & after)[0]
    if len(late) == 0:
        return 0.0
    last = late[-1]
    if last == len(time) - 1:
        raise NotSettled(f"still {abs(value[-1] / final - 1) * 100:.3g}% from its final value at the end of the run")
    return time[last + 1] - start


def equilibrium(amplitudes, resistances, target):
    """Amplitude at which the negative resistance falls to target, between grid points."""
    amplitudes = np.asarray(amplitudes, dtype=float)
    resistances = np.asarray(resistances, dtype=float)
    if amplitudes.shape != resistances.shape or len(amplitudes) < 2:
        raise MeasureError("amplitudes and resistances must be equal arrays of two or more")
    if np.any(np.diff(amplitudes) <= 0):
        raise MeasureError("amplitudes must rise")
    if not (np.all(np.isfinite(resistances)) and np.isfinite(target)):
        raise MeasureError("resistances hold values that are not numbers")
    excess = resistances - target
    if excess[0] <= 0:
        raise MeasureError(f"the negative resistance is below {target:g} ohm already at {amplitudes[0]:g} V")
    crossing = np.nonzero(excess <= 0)[0]
    if len(crossing) == 0:
        raise MeasureError(f"the negative resistance stays above {target:g} ohm up to {amplitudes[-1]:g} V")
    upper = crossing[0]
    lower = upper - 1
    return optimize.brentq(lambda a: np.interp(a, amplitudes[lower:upper + 1], excess[lower:upper + 1]),
                           amplitudes[lower], amplitudes[upper])


def cycle_fundamentals(time, value, period):
    """Magnitude of the fundamental in each whole period from the start, with the centre time of each.

    Each period is fitted with a straight line and a sine together, so a DC that drifts under a
    small swing does not read as swing.
    """
    time, value = _series(time, value)
    count = int((time[-1] - time[0]) / period * (1 + 1e-9))
    if count < 2:
        raise MeasureError("fewer than two whole periods")
    centres, magnitudes = [], []
    for index in range(count):
        start = time[0] + index * period
        inside = (time >= start) & (time <= start + period)
        if np.count_nonzero(inside) < 8:
            raise MeasureError("fewer than eight points in a period")
        grid = start + (np.arange(64) + 0.5) * period / 64
        sampled = np.interp(grid, time, value)
        phase = 2 * np.pi * grid / period
        basis = np.column_stack([np.ones_like(grid), grid - start, np.cos(phase), np.sin(phase)])
        coefficients = np.linalg.lstsq(basis, sampled, rcond=None)[0]
        centres.append(start + period / 2)
        magnitudes.append(float(np.hypot(coefficients[2], coefficients[3])))
    return np.array(centres), np.array(magnitudes)


def growth_rate(time, value, period):
    """d(ln A)/dt in 1/s from a straight-line fit of the log of each period's fundamental."""
    centres, magnitudes = cycle_fundamentals(time, value, period)
    if np.any(magnitudes <= 0):
        raise MeasureError("a period with no swing")
    slope, _ = np.polyfit(centres, np.log(magnitudes), 1)
    return slope
