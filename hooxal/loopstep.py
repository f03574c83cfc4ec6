"""The loopstep bench: the amplitude loop's response to a step of the crystal's ESR, whole circuit."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from . import codestep, crystal, describing, measure, rise, spice, steps

PERIOD = describing.PERIOD
CODE = describing.CODE
NEW_ESR = 27e3
BEFORE_CYCLES = 300
AFTER_CYCLES = 9800
POINTS_PER_CYCLE = 100
# the first cycles carry the kick's transient and the slow nodes' settling from their estimates
SKIP_CYCLES = 100
BLOCK_CYCLES = 10
RAMP = 1e-6
BAND = 0.05


def crystal_with_step(esr_after, at):
    """The bench crystal as crystal_esr_step, its ESR ramped from esr to esr_after at time at."""
    lines = (spice.ROOT / "benches" / "crystal.spice").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt crystal "))
    end = next(index for index, line in enumerate(lines) if index > start and line.lower().startswith(".ends"))
    body = lines[start:end + 1]
    resistor = [index for index, line in enumerate(body) if line.split()[:4] == ["Rm", "m2", "b", "{esr}"]]
    if len(resistor) != 1:
        raise spice.SimulationError("the bench crystal has no motional resistor Rm m2 b {esr}")
    ramp = f"min(max((time - {at:.9e}) / {RAMP:g}, 0), 1)"
    body[resistor[0]] = f"Bm m2 b I = v(m2, b) / ({{esr}} + ({esr_after:g} - {{esr}}) * {ramp})"
    body[0] = body[0].replace(".subckt crystal ", ".subckt crystal_esr_step ", 1)
    body[-1] = ".ends crystal_esr_step"
    return "\n".join(body)


def transient(setup, name, code, esr, esr_after, start, kick, after_cycles, points, squarer):
    at = BEFORE_CYCLES * PERIOD
    stop = at + after_cycles * PERIOD
    step = PERIOD / points
    ics = " ".join(f"v({node})={value:.6g}" for node, value in start.items())
    deck = setup.preamble(f"* loopstep: ESR from {esr:g} to {esr_after:g} ohm at the equilibrium") + f"""
{crystal_with_step(esr_after, at)}
{rise.circuit(code, squarer)}
Xxtal xo xi crystal_esr_step esr={esr:g} kick={kick:.6g}
.ic {ics}
.options method=trap
.save v(xi)
.tran {step:.6e} {stop:.6e} 0 {step:.6e}
.control
set num_threads=1
run
wrdata {name}.txt v(xi)
let ran = 1
print ran
.endc
"""
    spice.run(setup, name, deck, ["ran"], minutes=240)
    time, (xi,) = spice.read_table(setup.folder / f"{name}.txt", 1)
    if time[-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"{name} stopped at {time[-1]:.6g} s of {stop:.6g} s")
    return time, xi


def envelope(time, xi):
    """Each cycle's fundamental after the first SKIP_CYCLES, with the centre time of each."""
    settled = time >= SKIP_CYCLES * PERIOD
    return measure.cycle_fundamentals(time[settled], xi[settled], PERIOD)


def blocks(centres, values, size):
    """Means of consecutive blocks of size values, with the mean centre of each."""
    count = len(values) // size
    if count < 1:
        raise measure.MeasureError(f"fewer than {size} values")
    shape = (count, size)
    return centres[:count * size].reshape(shape).mean(axis=1), values[:count * size].reshape(shape).mean(axis=1)


def main():
    setup = spice.Setup.from_environment()
    code = int(spice.number(setup.params.get("code", CODE)))
    esr = spice.number(setup.params.get("esr", crystal.ESR_MAX))
    esr_after = spice.number(setup.params.get("new_esr", NEW_ESR))
    after_cycles = int(spice.number(setup.params.get("cycles", AFTER_CYCLES)))
    points = int(spice.number(setup.params.get("points", POINTS_PER_CYCLE)))
    squarer = int(spice.number(setup.params.get("squarer", 1)))

    _, start, kick = codestep.equilibrium_start(setup, code, esr)
    at = BEFORE_CYCLES * PERIOD

    # the same run without the step, run beside it, carries the drift of the start
    used = codestep.cpu_seconds()
    with ThreadPoolExecutor(max_workers=2) as pool:
        runs = [pool.submit(transient, setup, name, code, esr, after, start, kick, after_cycles, points, squarer)
                for name, after in (("loopstep_step", esr_after), ("loopstep_base", esr))]
        (time, xi), (base_time, base_xi) = (run.result() for run in runs)
    used = codestep.cpu_seconds() - used

    centres, amplitudes = envelope(time, xi)
    base_centres, base_amplitudes = envelope(base_time, base_xi)
    if len(base_centres) != len(centres) or np.max(np.abs(base_centres - centres)) > 0.01 * PERIOD:
        raise measure.MeasureError("the two runs do not hold the same cycles")
    early = (centres > SKIP_CYCLES * PERIOD) & (centres < at)
    drift = 2 * crystal.L1 * np.polyfit(centres[early], np.log(base_amplitudes[early]), 1)[0]
    difference = base_amplitudes[early].mean() + amplitudes - base_amplitudes

    # the block boundary falls on the step, so no block mixes the two sides
    first = int(np.ceil((at - centres[0]) / PERIOD)) % BLOCK_CYCLES
    block_centres, block_amplitudes = blocks(centres[first:], difference[first:], BLOCK_CYCLES)
    response = steps.step_response(block_centres, block_amplitudes, at, BAND)

    print(f"cpu_minutes = {used / 60:.4g}")
    print(f"trap_error_ppm = {measure.trap_error_ppm(points):.4g}")
    print(f"squarer = {squarer}")
    print(f"run_after_step_ms = {(time[-1] - at) * 1e3:.5g}")
    print(f"net_drift_ohm = {drift:.4g}")
    print(f"base_drift_mv = {(base_amplitudes[-BLOCK_CYCLES:].mean() - base_amplitudes[early].mean()) * 1e3:.4g}")
    print(f"net_step_ohm = {esr - esr_after:.4g}")
    print(f"amplitude_before_mv = {response.before * 1e3:.5g}")
    print(f"amplitude_final_mv = {response.final * 1e3:.5g}")
    print(f"overshoot_pct = {response.overshoot_pct:.4g}")
    print(f"rise_ms = {response.rise * 1e3:.5g}")
    print(f"settle_ms = {response.settle * 1e3:.5g}")
    print(f"settled = {int(response.settled)}")


if __name__ == "__main__":
    spice.command("loopstep", main)
