"""The osc command bench: the describing-function equilibrium, then the whole circuit from it."""

import numpy as np

from . import admittance, crystal, describing, measure, spice

FREQ = crystal.F_NOMINAL
PERIOD = 1 / FREQ
CODE = describing.CODE
CYCLES = 300
POINTS_PER_CYCLE = 1000


def transient(setup, code, esr, start, kick, leak=0.0):
    stop = CYCLES * PERIOD
    step = PERIOD / POINTS_PER_CYCLE
    ics = " ".join(f"v({node})={value:.6g}" for node, value in start.items())
    deck = setup.preamble("* osc: whole circuit from the describing-function equilibrium") + f"""
{describing.whole_circuit(code)}
Xxtal xo xi crystal esr={esr:g} kick={kick:.6g}
{f"Ileak xi 0 {leak:.6g}" if leak else ""}
.ic {ics}
.options method=trap
.save v(xi) v(xo) v(clk) v(xdut.vbcore) v(xdut.xcore.xs) i(Vdd)
.tran {step:.6e} {stop:.6e} 0 {step:.6e}
.control
run
linearize v(xi) v(xo) v(clk) v(xdut.vbcore) v(xdut.xcore.xs) i(Vdd)
wrdata osc_tran.txt v(xi) v(xo) v(clk) v(xdut.vbcore) v(xdut.xcore.xs) i(Vdd)
let ran = 1
print ran
.endc
"""
    spice.run(setup, "osc_tran", deck, ["ran"], minutes=45)
    return spice.read_table(setup.folder / "osc_tran.txt", 6)


def main():
    setup = spice.Setup.from_environment()
    code = int(spice.number(setup.params.get("code", CODE)))
    esr = spice.number(setup.params.get("esr", crystal.ESR_MAX))
    # board leakage from XI to vss, for a run outside the rows
    leak = spice.number(setup.params.get("leak", "0"))
    solution = describing.solve(setup, code, esr)
    if not solution.rows:
        raise measure.MeasureError("the crystal cannot start, so there is no equilibrium to start the transient at")
    print(f"iref_na = {solution.op['iref_na']:.4g}")
    print(f"startup_rneg_kohm = {solution.startup_rneg / 1e3:.4g}")
    print(f"xo_xi_ratio = {solution.ratio:.4g}")
    print(f"model_amplitude_mv = {solution.amplitude * 1e3:.4g}")

    start, kick = equilibrium_start(solution, setup.temp)
    if leak:
        print(f"leak_na = {leak * 1e9:.4g}")
    time, (xi, xo, clk, vbcore_wave, xs, supply) = transient(setup, code, esr, start, kick, leak)
    report(time, xi, xo, clk, vbcore_wave, xs, supply, setup.vdd, start["xdut.vbcore"], esr)


def equilibrium_start(solution, temp):
    """Every slow node's value at the describing-function equilibrium, and the arm current's kick there."""
    target = solution.amplitude
    start = {
        "xdut.xcore.xg": solution.at("xg_dc", 2),
        "xo": solution.at("xo_dc", 2),
        "xdut.vbcore": solution.at("vbcore", 1),
        "xi": solution.at("xi_dc", 2),
    }
    start.update({"xdut." + node: solution.at(node, 1) for node in describing.REGULATOR_NODES})
    y_target = admittance.with_core_current(solution.passive, solution.at("gm", 2), solution.at("gxi", 2))
    kick = target / abs(admittance.xi_per_arm_current(*y_target))
    return start, kick


def report(time, xi, xo, clk, vbcore_wave, xs, supply, vdd, vbcore_start, esr):
    stop = time[-1]
    last100 = time >= stop - 100 * PERIOD
    last200 = time >= stop - 200 * PERIOD
    last10 = time >= stop - 10 * PERIOD

    rises = measure.crossings(time[last100], clk[last100], vdd / 2, rising=True)
    if len(rises) < 95:
        raise measure.MeasureError(f"only {len(rises)} clk edges in the last 100 cycles")
    idd = -measure.mean_between(time, supply, rises[0], rises[-1])
    freq = measure.frequency(time[last100], clk[last100], vdd / 2)
    duty = measure.duty_cycle(time[last100], clk[last100], vdd / 2)
    _, amplitudes = measure.cycle_amplitudes(time[last100], xi[last100], PERIOD)
    rnet = measure.envelope_resistance(time[last200], xi[last200], PERIOD, crystal.L1)

    print(f"idd_ua = {idd * 1e6:.5g}")
    print(f"duty_pct = {duty:.5g}")
    # trapezoidal steps lower the resonator's frequency by (w h)^2 / 12, which is added back
    trap = measure.trap_error_ppm(POINTS_PER_CYCLE)
    print(f"freq_simulated_ppm = {measure.ppm(freq, FREQ):.5g}")
    print(f"trap_error_ppm = {trap:.4g}")
    print(f"freq_error_ppm = {measure.ppm(freq, FREQ) + trap:.5g}")
    print(f"xi_amplitude_mv = {np.mean(amplitudes) * 1e3:.5g}")
    print(f"xo_min_mv = {np.min(xo[last100]) * 1e3:.5g}")
    print(f"xi_min_mv = {np.min(xi[last100]) * 1e3:.5g}")
    print(f"xs_min_mv = {np.min(xs[last100]) * 1e3:.5g}")
    print(f"vbcore_drift_mv = {(np.mean(vbcore_wave[last10]) - vbcore_start) * 1e3:.5g}")
    print(f"envelope_rnet_pct = {rnet / esr * 100:.5g}")


if __name__ == "__main__":
    spice.command("osc", main)
