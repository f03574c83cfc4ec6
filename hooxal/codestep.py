"""The codestep bench: a trim code change while the whole circuit oscillates at its equilibrium."""

import resource

from . import crystal, describing, measure, osc, spice, steps

PERIOD = describing.PERIOD
FREQ = describing.FREQ
CODE = describing.CODE
NEW_CODE = 24
BEFORE_CYCLES = 300
AFTER_CYCLES = 2000
POINTS_PER_CYCLE = 100
EDGE = 5e-9
BAND = 0.01
DUTY_LOW = 40.0
DUTY_HIGH = 60.0
# a driver gate that has not reached its new rail means the code never reached the bank
GATE_MARGIN = 0.2


def equilibrium_start(setup, code, esr):
    """The describing-function solution, the node voltages that start the transient at it, and the kick."""
    solution = describing.solve(setup, code, esr)
    if not solution.rows:
        raise measure.MeasureError("the crystal cannot start, so there is no equilibrium to start the transient at")
    print(f"model_amplitude_mv = {solution.amplitude * 1e3:.4g}")
    start, kick = osc.equilibrium_start(solution, setup.temp)
    return solution, start, kick


def step_sources(code, new_code, at):
    """The trim inputs of describing.trim_sources, each switching to new_code at time at with a real edge."""
    lines = []
    for bit in range(6):
        before = "{vdd}" if (code >> bit) & 1 else "0"
        after = "{vdd}" if (new_code >> bit) & 1 else "0"
        lines.append(f"Vtrim{bit} trims{bit} 0 pwl(0 {before} {at:.9e} {before} {at + EDGE:.9e} {after})")
        lines.append(f"Rtrim{bit} trims{bit} trim{bit} 10k")
    return "\n".join(lines)


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def transient(setup, code, new_code, esr, start, kick, after_cycles, points):
    at = BEFORE_CYCLES * PERIOD
    stop = at + after_cycles * PERIOD
    step = PERIOD / points
    circuit = describing.whole_circuit(code)
    sources = describing.trim_sources(code)
    if sources not in circuit:
        raise spice.SimulationError("the whole circuit no longer holds the model's trim sources")
    circuit = circuit.replace(sources, step_sources(code, new_code, at))
    ics = " ".join(f"v({node})={value:.6g}" for node, value in start.items())
    gates = "\n".join(f"meas tran gate{bit}_end find v(xdut.xbankxi.g{bit}) at={stop:.6e}" for bit in range(6))
    vectors = "v(xi) v(xo) v(clk)"
    deck = setup.preamble(f"* codestep: trim code {code} to {new_code} at the equilibrium of {code}") + f"""
{circuit}
Xxtal xo xi crystal esr={esr:g} kick={kick:.6g}
.ic {ics}
.options method=trap
.save {vectors} v(xdut.xbankxi.g0) v(xdut.xbankxi.g1) v(xdut.xbankxi.g2) v(xdut.xbankxi.g3) v(xdut.xbankxi.g4) v(xdut.xbankxi.g5)
.tran {step:.6e} {stop:.6e} 0 {step:.6e}
.control
set num_threads=1
run
{gates}
wrdata codestep_tran.txt {vectors}
.endc
"""
    used = cpu_seconds()
    found = spice.run(setup, "codestep_tran", deck, [f"gate{bit}_end" for bit in range(6)], minutes=120)
    used = cpu_seconds() - used
    for bit in range(6):
        on = (new_code >> bit) & 1
        level = found[f"gate{bit}_end"]
        if (on and level < setup.vdd - GATE_MARGIN) or (not on and level > GATE_MARGIN):
            raise measure.MeasureError(f"the switch gate of bit {bit} ends at {level:.3f} V, not at its new rail")
    time, waves = spice.read_table(setup.folder / "codestep_tran.txt", 3)
    return at, used, time, waves


def main():
    setup = spice.Setup.from_environment()
    code = int(spice.number(setup.params.get("code", CODE)))
    new_code = int(spice.number(setup.params.get("new_code", NEW_CODE)))
    esr = spice.number(setup.params.get("esr", crystal.ESR_MAX))
    after_cycles = int(spice.number(setup.params.get("cycles", AFTER_CYCLES)))
    points = int(spice.number(setup.params.get("points", POINTS_PER_CYCLE)))
    if not (0 <= code < 64 and 0 <= new_code < 64 and code != new_code):
        raise measure.MeasureError(f"a step from code {code} to {new_code} is not a change of the 6-bit code")

    _, start, kick = equilibrium_start(setup, code, esr)
    at, used, time, (xi, xo, clk) = transient(setup, code, new_code, esr, start, kick, after_cycles, points)
    level = setup.vdd / 2

    shift_xi, shift_xo = (steps.step_shift(time, wave, at, PERIOD) for wave in (xi, xo))
    settle = steps.code_step_settle(time, xi, xo, clk, level, at, PERIOD, BAND, DUTY_LOW, DUTY_HIGH)
    lost = steps.lost_edges(time, clk, level, at)

    print(f"cpu_minutes = {used / 60:.4g}")
    print(f"trap_error_ppm = {measure.trap_error_ppm(points):.4g}")
    print(f"run_after_step_ms = {(time[-1] - at) * 1e3:.5g}")
    print(f"xi_step_mv = {shift_xi * 1e3:.4g}")
    print(f"xo_step_mv = {shift_xo * 1e3:.4g}")
    print(f"xi_settle_ms = {settle.xi * 1e3:.5g}")
    print(f"xo_settle_ms = {settle.xo * 1e3:.5g}")
    print(f"duty_settle_ms = {settle.duty * 1e3:.5g}")
    print(f"settle_ms = {settle.worst * 1e3:.5g}")
    print(f"settled = {int(settle.settled)}")
    print(f"edges_lost = {lost}")


if __name__ == "__main__":
    spice.command("codestep", main)
