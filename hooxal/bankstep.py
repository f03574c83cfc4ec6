"""Settling of one bank's capacitance after a code change, from the waveform that the bank_step deck writes."""

import os
from pathlib import Path

import numpy as np

from . import crystal, measure, spice

FREQ = crystal.F_NOMINAL
PERIOD = 1 / FREQ
UNIT = 92e-15
# 1% of a unit, some 0.02 ppm of the clock at the nominal load
BAND = 0.01 * UNIT
FINAL_CYCLES = 20
BEFORE_CYCLES = 20


def cycle_admittance(time, voltage, current, start, period):
    """The admittance at the drive frequency in each whole period from start: the fundamental of the
    current into the pin over that of the pin's voltage; with the end time of each period.
    """
    time, voltage = measure._series(time, voltage)
    _, current = measure._series(time, current)
    if not (period > 0 and time[0] <= start < time[-1]):
        raise measure.MeasureError("start lies outside the waveform, or the period is not positive")
    count = int((time[-1] - start) / period * (1 + 1e-9))
    if count < 1:
        raise measure.MeasureError("less than one whole period after start")
    which = np.floor((time - start) / period).astype(int)
    inside = (time >= start) & (which < count)
    if np.any(np.bincount(which[inside], minlength=count) < 8):
        raise measure.MeasureError("fewer than eight points in a period")
    ends = start + period * np.arange(1, count + 1)
    grid = (ends[:, None] - period) + (np.arange(64) + 0.5) * period / 64
    turn = np.exp(-2j * np.pi * grid / period)
    drive = np.mean(np.interp(grid, time, voltage) * turn, axis=1)
    if np.any(np.abs(drive) < 1e-6):
        raise measure.MeasureError("a period with no swing on the pin")
    return ends, np.mean(np.interp(grid, time, current) * turn, axis=1) / drive


def settle(ends, values, at, band, final_cycles=FINAL_CYCLES):
    """Time from at until the values stay within band of the mean of their last final_cycles.

    A value outside the band among those last periods means the run shows no settling, and fails.
    """
    ends = np.asarray(ends, dtype=float)
    values = np.asarray(values, dtype=float)
    if ends.shape != values.shape or len(values) < final_cycles + 1:
        raise measure.MeasureError(f"fewer than {final_cycles + 1} periods")
    final = float(np.mean(values[-final_cycles:]))
    outside = np.nonzero((np.abs(values - final) > band) & (ends > at))[0]
    if len(outside) and outside[-1] >= len(values) - final_cycles:
        raise measure.MeasureError("the values still leave the band over the periods that give the final value")
    return (ends[outside[-1]] - at if len(outside) else 0.0), final


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ""))
    log = folder / "run.log"
    if not log.is_file():
        raise spice.SimulationError(f"{log} does not exist")
    at = spice.check(log.read_text(), ["step_at_s"])["step_at_s"]
    time, (voltage, current) = spice.read_table(folder / "bank_step_wave.txt", 2)
    # the source's current flows out of the pin
    ends, admittance = cycle_admittance(time, voltage, -current, time[0], PERIOD)
    capacitance = admittance.imag / (2 * np.pi * FREQ)
    before = capacitance[(ends <= at)][-BEFORE_CYCLES:]
    if len(before) < BEFORE_CYCLES:
        raise measure.MeasureError(f"fewer than {BEFORE_CYCLES} periods before the change")
    time_to_settle, final = settle(ends, capacitance, at, BAND)
    after = ends > at
    print(f"c_before_pf = {np.mean(before) * 1e12:.5g}")
    print(f"c_after_pf = {final * 1e12:.5g}")
    print(f"settle_ms = {time_to_settle * 1e3:.4g}")
    print(f"g_peak_ns = {admittance.real[after].max() * 1e9:.4g}")
    print(f"g_final_ns = {np.mean(admittance.real[-FINAL_CYCLES:]) * 1e9:.4g}")


if __name__ == "__main__":
    spice.command("bankstep", main)
