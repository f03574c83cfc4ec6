"""Start-up: the power-on delays, the envelope's growth from the thermal floor, and the first clean clock edges."""

import math

import numpy as np

from . import admittance, crystal, describing, measure, spice

BOLTZMANN = 1.380649e-23
POWER_ON_RAMP = 10e-6
# the board's ESD diodes give no operating point near zero bias at slow_cold, and at 0.3 V there
# the reference's resistor chain, held by junctions alone, leaves a singular matrix; the ramp starts
# at 0.35 V, below every threshold, where every block is still off
POWER_ON_FROM = 0.35
POWER_ON_STOP = 100e-3
POWER_ON_STEP = 20e-6
POWER_ON_BAND = 0.01
FINAL_SHARE = 0.9
CLEAN_START = 1e-3
CLEAN_STOP = 0.1
CLEAN_CYCLES = 160
CLEAN_POINTS = 200
DUTY_LOW = 40.0
DUTY_HIGH = 60.0
# the squarer's bias mirrors and re-centring settle after the start
CLEAN_SETTLE_CYCLES = 10


def floor_amplitude(y, temp):
    """XI's amplitude with kT in the motional arm, the level that the envelope grows from."""
    current = math.sqrt(2 * BOLTZMANN * (temp + 273.15) / crystal.L1)
    return current * abs(admittance.xi_per_arm_current(*y))


def envelope(amplitudes, resistances, esr, start, stop, points=400):
    """Time against amplitude for dA/dt = A (Rneg(A) - esr) / (2 L1), from start to stop.

    Rneg(A) is interpolated in A between the given points, and held at the first point's value
    below it. With u = ln A this is dt = 2 L1 du / (Rneg - esr).
    """
    amplitudes = np.asarray(amplitudes, dtype=float)
    resistances = np.asarray(resistances, dtype=float)
    if amplitudes.size < 2 or np.any(np.diff(amplitudes) <= 0) or not np.all(np.isfinite(resistances)):
        raise measure.MeasureError("the Rneg(A) curve needs rising amplitudes and finite values")
    if not 0 < start < stop:
        raise measure.MeasureError(f"the envelope runs from {start:g} to {stop:g} V")
    grid = np.exp(np.linspace(math.log(start), math.log(stop), points))
    # exp(ln x) may round below x, and the ends are the levels that callers ask for
    grid[0], grid[-1] = start, stop
    excess = np.interp(grid, amplitudes, resistances) - esr
    if np.any(excess <= 0):
        raise measure.MeasureError(f"the negative resistance falls to the ESR below {stop * 1e3:.1f} mV")
    rate = 2 * crystal.L1 / excess
    steps = np.diff(np.log(grid)) * (rate[1:] + rate[:-1]) / 2
    return np.concatenate([[0.0], np.cumsum(steps)]), grid


def envelope_time(amplitudes, resistances, esr, start, stop):
    time, _ = envelope(amplitudes, resistances, esr, start, stop)
    return float(time[-1])


def time_to(time, grid, amplitude):
    """Time at which the envelope reaches amplitude."""
    if not grid[0] <= amplitude <= grid[-1]:
        raise measure.MeasureError(f"{amplitude * 1e3:.3g} mV lies outside the envelope")
    return float(np.interp(math.log(amplitude), np.log(grid), time))


def power_on(setup, code, op):
    """Time after the supply ramp ends until XI, XO, M1's gate and vbcore stay within 1% of their operating point.

    The crystal's arm is left out, because its growth is the envelope's part. A node that never gets
    there raises NotSettled.
    """
    deck = setup.preamble("* power-on, the arm left out") + f"""
Vdd supply 0 pwl(0 {POWER_ON_FROM} {POWER_ON_RAMP:.6e} {{vdd}})
Rsupply supply vdd 100
{describing.trim_sources(code)}
Xdut vdd 0 xi xo trim0 trim1 trim2 trim3 trim4 trim5 clk hooxal
Cclk clk 0 50f
Xboard xi xo vdd 0 board
Xc0 xo xi crystal_static
* gear, because no resonator is in this run and trapezoidal steps ring in the capacitor currents
.options method=gear
.tran {POWER_ON_STEP:.6e} {POWER_ON_STOP:.6e} 0 {POWER_ON_STEP:.6e}
.control
run
linearize v(xi) v(xo) v(xdut.xcore.xg) v(xdut.vbcore)
wrdata power_on.txt v(xi) v(xo) v(xdut.xcore.xg) v(xdut.vbcore)
let ran = 1
print ran
.endc
"""
    spice.run(setup, "power_on", deck, ["ran"])
    time, waves = spice.read_table(setup.folder / "power_on.txt", 4)
    finals = (op["xi_dc"], op["xo_dc"], op["xg_dc"], op["vbcore_dc"])
    times = [measure.settle_time(time, wave, final, POWER_ON_BAND, POWER_ON_RAMP)
             for wave, final in zip(waves, finals)]
    return max(times), dict(zip(("xi", "xo", "xg", "vbcore"), times))


def clean_amplitude(setup, code, op):
    """The XI amplitude from which every clock period has its duty inside 40 to 60%.

    XI is driven through 1 kohm by a sine whose amplitude grows by a constant factor a cycle, slowly
    against the squarer's re-centring, with XO held at its DC. Returns the drive's amplitude at the
    end of the last period that fails.
    """
    growth = math.log(CLEAN_STOP / CLEAN_START) / CLEAN_CYCLES
    period = describing.PERIOD
    stop = (CLEAN_CYCLES + CLEAN_SETTLE_CYCLES) * period
    step = period / CLEAN_POINTS
    ramp = f"{CLEAN_START}*exp({growth / period:.6e}*max(time - {CLEAN_SETTLE_CYCLES * period:.6e}, 0))"
    deck = setup.preamble("* clock edges against a growing XI") + f"""
{describing.whole_circuit(code)}
Vxo xo 0 {op['xo_dc']}
Bxi xis 0 V = {op['xi_dc']} + {ramp}*sin(2*pi*{describing.FREQ}*time)
Rxi xis xi 1k
.options method=trap
.tran {step:.6e} {stop:.6e} 0 {step:.6e}
.control
run
linearize v(clk)
wrdata clean.txt v(clk)
let ran = 1
print ran
.endc
"""
    spice.run(setup, "clean", deck, ["ran"])
    time, (clk,) = spice.read_table(setup.folder / "clean.txt", 1)
    begin = CLEAN_SETTLE_CYCLES * period
    clean = measure.recovery_time(time, clk, setup.vdd / 2, begin, period, DUTY_LOW, DUTY_HIGH)
    if clean >= time[-1] - begin - 2 * period:
        raise measure.MeasureError(f"the clock is not clean even at {CLEAN_STOP * 1e3:g} mV")
    return CLEAN_START * math.exp(growth * clean / period)
