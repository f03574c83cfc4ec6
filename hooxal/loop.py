"""The amplitude loop linearised at its equilibrium, and its phase margin.

The envelope obeys dA/dt = A (Rneg(A, vbcore) - ESR) / (2 L1). About the equilibrium A0 this is
s dA = (A0 / 2 L1) (R_A dA + R_v dvbcore), and the regulator closes the loop with
dvbcore = k_r H_f(s) dA, while the core's mean current follows vbcore through the gate's DC with
T(s). The loop gain is L(s) = K H_f(s) T(s) / (s + p) with K = -(A0 / 2 L1) R_v k_r and
p = -(A0 / 2 L1) R_A.
"""

import math

import numpy as np
from scipy import optimize

from . import crystal, describing, measure, spice

AMPLITUDE_STEP = 0.03
VBCORE_STEP = 2e-3
SETTLE_BEFORE = 1e-3
STEP_RUN = 8e-3
FIT_LIMIT = 0.1
GATE_FREQUENCIES = (0.01, 1e4)


def loop_gain(omega, gain, pole, filter_tau, gate):
    """L(j omega); gate is a callable giving T(j omega)."""
    s = 1j * np.asarray(omega, dtype=float)
    value = gain * gate(np.asarray(omega, dtype=float)) / ((s + pole) * (1 + s * filter_tau))
    return value if np.ndim(omega) else complex(np.ravel(value)[0])


def phase_margin(gain, pole, filter_tau, gate=lambda omega: np.ones_like(omega, dtype=complex)):
    """Phase margin in degrees and the crossover in rad/s.

    A loop whose gain is one or less at DC never crosses over, and has no margin to give.
    """
    if not all(math.isfinite(value) for value in (gain, pole, filter_tau)):
        raise measure.MeasureError("a loop parameter is not finite")
    if pole <= 0 or filter_tau < 0:
        raise measure.MeasureError(f"the envelope pole ({pole:.4g} 1/s) or the filter's time constant "
                                   f"({filter_tau:.4g} s) has the wrong sign")
    if abs(loop_gain(0.0, gain, pole, filter_tau, gate)) <= 1:
        raise measure.MeasureError(f"the loop gain is {abs(gain / pole):.3g} at DC, so there is no crossover")
    if gain < 0:
        raise measure.MeasureError("the amplitude loop feeds back positively")

    def excess(log_omega):
        return abs(loop_gain(math.exp(log_omega), gain, pole, filter_tau, gate)) - 1

    low, high = math.log(pole * 1e-6), math.log(max(gain, pole) * 1e3)
    crossover = math.exp(optimize.brentq(excess, low, high, xtol=1e-9))
    phase = np.angle(loop_gain(crossover, gain, pole, filter_tau, gate), deg=True)
    return 180 + float(phase), crossover


def first_order_fit(time, response):
    """Final value and time constant of a response a (1 - exp(-t / tau)) from its step at t = 0.

    Raises where a single pole does not describe it within a tenth of its final value.
    """
    time = np.asarray(time, dtype=float)
    response = np.asarray(response, dtype=float)
    if time.size < 5 or not np.all(np.isfinite(response)):
        raise measure.MeasureError("too few or garbled points for a step response")
    final = response[-1]
    if final == 0:
        raise measure.MeasureError("the step response ends at zero")
    crossing = time[np.argmax(np.abs(response) >= abs(final) * (1 - 1 / math.e))]
    guess = (final, max(crossing, time[1] - time[0]))

    def model(t, a, tau):
        return a * (1 - np.exp(-t / tau))

    try:
        (a, tau), _ = optimize.curve_fit(model, time, response, p0=guess, maxfev=2000)
    except RuntimeError:
        raise measure.MeasureError("a single pole does not fit the step response") from None
    error = np.sqrt(np.mean((model(time, a, tau) - response) ** 2))
    if tau <= 0 or error > FIT_LIMIT * abs(a):
        raise measure.MeasureError(f"a single pole does not fit the step response (error {error / abs(a):.2f} of it)")
    return float(a), float(tau)


def cycle_means(time, value, start, period):
    """Mean of value over each whole period from start."""
    count = int((time[-1] - start) / period + 1e-9)
    means = [measure.mean_between(time, value, start + k * period, start + (k + 1) * period) for k in range(count)]
    centres = start + (np.arange(count) + 0.5) * period
    return centres, np.array(means)


def regulator_step(setup, solution, amplitude, vbcore, state):
    """vbcore's response to a step of XI's amplitude by AMPLITUDE_STEP, with vbcore free on the core-bias diode.

    A twin run without the step takes out what the start state still drifts. Returns k_r in V/V and
    the filter's time constant.
    """
    waves = {}
    for name, size in (("still", 0.0), ("step", AMPLITUDE_STEP)):
        waves[name] = _regulator_run(setup, solution.benches.code, solution.op, amplitude, vbcore, state, size,
                                     f"loop_regulator_{name}", solution.at("xi_dc", 2))
    time, still = waves["still"]
    _, stepped = waves["step"]
    centres, difference = cycle_means(time, stepped - still, SETTLE_BEFORE, describing.PERIOD)
    final, tau = first_order_fit(centres - SETTLE_BEFORE, difference)
    return final / (AMPLITUDE_STEP * amplitude), tau


def _regulator_run(setup, code, op, amplitude, vbcore, state, step, name, xi_dc):
    drive = f"{amplitude}*(1 + {step}*(time > {SETTLE_BEFORE}))"
    ics = " ".join([f"v(xdut.{node})={state[node]:.6g}" for node in describing.REGULATOR_NODES]
                   + [f"v(xdut.vbcore)={vbcore:.6g}"])
    stop = SETTLE_BEFORE + STEP_RUN
    step_time = describing.PERIOD / describing.POINTS
    deck = setup.preamble(f"* regulator step from {amplitude * 1e3:.0f} mV") + f"""
{describing.open_loop_top()}
{describing.whole_circuit(code, "hooxal_open")}
Vxo xo 0 {op['xo_dc']}
* XI's DC where the pad bias holds it at this amplitude, from the core's open-loop bench
Bxi xis 0 V = {xi_dc:.6g} + {drive}*sin(2*pi*{describing.FREQ}*time)
Rxi xis xi 1k
.ic {ics}
.tran {step_time:.6e} {stop:.6e} 0 {step_time:.6e}
.control
run
linearize v(xdut.vbcore)
wrdata {name}.txt v(xdut.vbcore)
let ran = 1
print ran
.endc
"""
    spice.run(setup, name, deck, ["ran"])
    time, (wave,) = spice.read_table(setup.folder / f"{name}.txt", 1)
    return time, wave


def gate_response(setup, code, vbcore):
    """T(j omega): M1's gate over its low-frequency value, for a small signal on vbcore held at the equilibrium.

    In weak inversion M1's mean current under any swing is exp(V_G / n UT) times a factor of the
    swing alone, so the DC loop through XO, the follower and Rf has the same dynamics at the same
    mean current as at rest, and the operating point with vbcore held stands in for the oscillation.
    """
    low, high = GATE_FREQUENCIES
    deck = setup.preamble("* gate DC response to vbcore") + f"""
{describing.whole_circuit(code)}
Xc0 xo xi crystal_static
Vhold xdut.vbcore 0 dc {vbcore:.6g} ac 1
{describing.REFERENCE_PROBE}
.control
{describing.REFERENCE_CHECK}
ac dec 20 {low} {high}
let gate_re = real(v(xdut.xcore.xg))
let gate_im = imag(v(xdut.xcore.xg))
wrdata gate_response.txt gate_re gate_im
let swept = 1
print swept
.endc
"""
    spice.run(setup, "gate_response", deck, ["swept"])
    frequency, (real, imaginary) = spice.read_table(setup.folder / "gate_response.txt", 2)
    response = real + 1j * imaginary
    if abs(response[0]) == 0:
        raise measure.MeasureError("M1's gate does not follow vbcore")
    response = response / response[0]
    omega = 2 * np.pi * frequency

    def gate(at):
        at = np.atleast_1d(at)
        if np.any(at > omega[-1]):
            raise measure.MeasureError("the crossover lies above the gate response's frequencies")
        # below the first point the response is flat
        return np.interp(at, omega, response.real) + 1j * np.interp(at, omega, response.imag)

    return gate


def margin(setup, solution):
    """The loop's parts at the equilibrium of solution, and its phase margin."""
    benches = solution.benches
    amplitude = solution.amplitude
    vbcore = solution.at("vbcore", 1)
    lower = max((row for row in solution.rows if row[0] <= amplitude), key=lambda row: row[0])
    state = benches.state(lower)

    def resistance(at_amplitude, at_vbcore, purpose):
        found = describing.core(setup, benches.code, benches.op, benches.network, at_amplitude, at_vbcore,
                                benches.ratio, state, purpose)
        return describing.rneg_at(benches.passive, found["gm"], found["gxi"])

    base = resistance(amplitude, vbcore, "loop_base")
    r_amplitude = (resistance(amplitude * (1 + AMPLITUDE_STEP), vbcore, "loop_amplitude") - base) \
        / (amplitude * AMPLITUDE_STEP)
    r_vbcore = (resistance(amplitude, vbcore + VBCORE_STEP, "loop_vbcore") - base) / VBCORE_STEP

    regulator_state = {node: solution.at(node, 1) for node in describing.REGULATOR_NODES}
    k_r, filter_tau = regulator_step(setup, solution, amplitude, vbcore, regulator_state)
    gate = gate_response(setup, benches.code, vbcore)

    envelope = amplitude / (2 * crystal.L1)
    gain = -envelope * r_vbcore * k_r
    pole = -envelope * r_amplitude
    degrees, crossover = phase_margin(gain, pole, filter_tau, gate)
    return {
        "r_amplitude": r_amplitude, "r_vbcore": r_vbcore, "k_r": k_r, "filter_tau": filter_tau,
        "gain": gain, "pole": pole, "crossover": crossover, "phase_margin": degrees,
        "gate_phase": float(np.angle(np.ravel(gate(crossover))[0], deg=True)),
    }
