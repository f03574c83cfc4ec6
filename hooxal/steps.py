"""Cycle-by-cycle measures of a step: a trim code change or a change of the crystal's ESR."""

from collections import namedtuple

import numpy as np

from . import measure

# cycles in each of the three windows from which a final value is extrapolated
FINAL_WINDOW = 50

Settle = namedtuple("Settle", "xi xo duty worst settled")
Response = namedtuple("Response", "before final overshoot_pct settle rise settled")


def whole_periods(time, value, start, period):
    """The checked waveform and the end time of each whole period from start."""
    time, value = measure._series(time, value)
    if not (period > 0 and time[0] <= start < time[-1]):
        raise measure.MeasureError("start lies outside the waveform, or the period is not positive")
    count = int((time[-1] - start) / period * (1 + 1e-9))
    if count < 1:
        raise measure.MeasureError("less than one whole period after start")
    return time, value, start + period * np.arange(1, count + 1)


def cycle_means(time, value, start, period):
    """The mean over each whole period from start, by the trapezoid rule; with the end time of each."""
    time, value, ends = whole_periods(time, value, start, period)
    edges = np.concatenate([[start], ends])
    # the running integral at every window edge, so that each window needs no search
    area = np.concatenate([[0.0], np.cumsum(np.diff(time) * (value[1:] + value[:-1]) / 2)])
    at_edges = np.interp(edges, time, area)
    inside = np.histogram(time, bins=edges)[0]
    if np.any(inside < 4):
        raise measure.MeasureError("fewer than four points in a period")
    return ends, np.diff(at_edges) / period


def step_shift(time, value, at, period):
    """Change of the cycle mean from the period before at to the second period after it."""
    if at - period < time[0]:
        raise measure.MeasureError("no whole period before the step")
    _, means = cycle_means(time, value, at - period, period)
    if len(means) < 3:
        raise measure.MeasureError("fewer than two whole periods after the step")
    return means[2] - means[0]


def final_value(values):
    """Final value of a series from three equal windows at its end, extrapolated as a first-order settling.

    A slow settling is extrapolated however close its ratio comes to one, so that a drift still far
    from its end leaves the last values outside any narrow band. Windows that do not fall in a
    geometric series give the last window's mean.
    """
    values = np.asarray(values, dtype=float)
    if len(values) < 3 * FINAL_WINDOW:
        raise measure.MeasureError(f"fewer than {3 * FINAL_WINDOW} values to extrapolate a final value from")
    first, second, third = values[-3 * FINAL_WINDOW:].reshape(3, FINAL_WINDOW).mean(axis=1)
    step, previous = third - second, second - first
    if previous != 0 and 0 < step / previous < 1:
        ratio = step / previous
        return third + step * ratio / (1 - ratio)
    return third


def band_settle(ends, values, start, band, run):
    """Time from start to the end of the last value outside final +- band, or run if the values
    leave the band inside the windows that give the final value, where nothing shows that they stay.
    """
    final = final_value(values)
    outside = np.nonzero(np.abs(np.asarray(values) - final) > band)[0]
    if len(outside) == 0:
        return 0.0
    if outside[-1] >= len(values) - 3 * FINAL_WINDOW:
        return run
    return ends[outside[-1]] - start


def code_step_settle(time, xi, xo, clk, level, at, period, band, low, high):
    """Settle after a code change: XI's and XO's cycle means within band of their final values,
    and every clock period's duty between low and high percent, each until the run ends.
    """
    run = time[-1] - at
    found = []
    for wave in (xi, xo):
        ends, means = cycle_means(time, wave, at, period)
        found.append(band_settle(ends, means, at, band, run))
    found.append(measure.recovery_time(time, clk, level, at, period, low, high))
    worst = max(found)
    return Settle(*found, worst, worst < run)


def lost_edges(time, clk, level, at, reference_cycles=100):
    """Clock edges expected at the clock's rate before the step, less those counted, from at to the end.

    Each polarity's edge times over the last reference_cycles periods before at are fitted with a
    straight line against their count, since single periods jitter by several percent at the
    points a cycle that a long run can afford. Up to the run's last edge the expected count is
    rounded, so a phase that moves by less than half a period counts nothing. After that edge, an
    edge counts as lost once it is half a period overdue at the run's end.
    """
    time, clk = measure._series(time, clk)
    if not time[0] < at < time[-1]:
        raise measure.MeasureError("the step lies outside the waveform")
    lost = 0
    for rising in (True, False):
        edges = measure.crossings(time, clk, level, rising=rising)
        before = edges[edges <= at]
        if len(before) < reference_cycles + 1:
            raise measure.MeasureError(f"fewer than {reference_cycles + 1} clock edges of one polarity before the step")
        reference = before[-(reference_cycles + 1):]
        period, origin = np.polyfit(np.arange(len(reference)), reference, 1)
        if (at - reference[-1]) / period > 1.5:
            raise measure.MeasureError("the clock had stopped before the step")
        after = edges[edges > at]
        last = after[-1] if len(after) else reference[-1]
        due = round((last - origin) / period) - np.floor((at - origin) / period)
        due += max(0.0, np.floor((time[-1] - last) / period - 0.5))
        lost += int(due) - len(after)
    return lost


def step_response(centres, amplitudes, at, band):
    """Overshoot, settle time and 63% rise of a cycle-by-cycle amplitude after a step at time at.

    The level before is the mean of the cycles before at, the final level is extrapolated from the
    end. The overshoot is the largest excursion past the final level, in percent of the step; it is
    zero for a response that never passes it. The settle time runs until the amplitude stays within
    band (a share of the step) of the final level; the run after at if that is not shown.
    """
    centres = np.asarray(centres, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if centres.shape != amplitudes.shape or centres.ndim != 1:
        raise measure.MeasureError("centres and amplitudes must be equal 1-d arrays")
    if not (np.all(np.isfinite(centres)) and np.all(np.isfinite(amplitudes))):
        raise measure.MeasureError("amplitudes hold values that are not numbers")
    early = centres < at
    if np.count_nonzero(early) < 2:
        raise measure.MeasureError("fewer than two cycles before the step")
    before = float(np.mean(amplitudes[early]))
    late = ~early
    times, values = centres[late], amplitudes[late]
    final = final_value(values)
    step = final - before
    if abs(step) <= 1e-4 * abs(before):
        raise measure.MeasureError("the amplitude did not move")
    overshoot = max(0.0, float(np.max((values - final) / step))) * 100
    run = times[-1] - at
    settle = band_settle(times, values, at, band * abs(step), run)
    reached = np.nonzero((values - before) / step >= 1 - np.exp(-1))[0]
    rise = times[reached[0]] - at if len(reached) else run
    return Response(before, final, overshoot, settle, rise, settle < run)


def extremes_after(time, value, at):
    """Lowest and highest value from at to the end, with the value at at itself interpolated."""
    time, value = measure._series(time, value)
    if not time[0] <= at < time[-1]:
        raise measure.MeasureError("at lies outside the waveform")
    after = value[time > at]
    if len(after) < 2:
        raise measure.MeasureError("fewer than two points after at")
    window = np.append(after, np.interp(at, time, value))
    return float(window.min()), float(window.max())


def cycle_peaks(time, value, start, period):
    """The largest value in each whole period from start; with the end time of each."""
    time, value, ends = whole_periods(time, value, start, period)
    count = len(ends)
    which = np.floor((time - start) / period).astype(int)
    inside = (time >= start) & (which < count)
    if np.any(np.bincount(which[inside], minlength=count) < 4):
        raise measure.MeasureError("fewer than four points in a period")
    peaks = np.full(count, -np.inf)
    np.maximum.at(peaks, which[inside], value[inside])
    return ends, peaks


def off_cycles(time, drain, load, start, period):
    """Whole periods from start in which the drain current's peak stays below the load current's mean.

    A gain device whose peak current cannot match its load's mean in a period loses charge balance
    in that period, so its drain runs towards the rail whatever the bias asks for.
    """
    _, peaks = cycle_peaks(time, drain, start, period)
    _, means = cycle_means(time, load, start, period)
    return int(np.count_nonzero(peaks < means))


def lowest_peak_share(time, value, at, period, reference_cycles=20):
    """Lowest whole-period peak from at, in percent of the median peak of the reference_cycles periods before at."""
    if at - reference_cycles * period < time[0]:
        raise measure.MeasureError(f"fewer than {reference_cycles} whole periods before at")
    _, before = cycle_peaks(time, value, at - reference_cycles * period, period)
    reference = float(np.median(before[:reference_cycles]))
    if not reference > 0:
        raise measure.MeasureError("the peaks before at are not positive")
    _, after = cycle_peaks(time, value, at, period)
    return 100 * float(after.min()) / reference
