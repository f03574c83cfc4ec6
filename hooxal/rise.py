"""The rise bench: the whole circuit's own growth from about 20 mV to its steady amplitude, against the model's envelope."""

import math

import numpy as np

from . import admittance, codestep, crystal, describing, measure, spice, startup

PERIOD = describing.PERIOD
CODE = describing.CODE
START = 0.02
# at 100 points a cycle M1's and the detector's pulses read 14 kohm too much negative resistance at
# 280 mV at tt, at 200 points 2 kohm
POINTS_PER_CYCLE = 200
SHARES = (0.5, 0.9, 0.99)
# the first cycles carry the kick's own transient and the follower's settling from the operating point
SKIP_CYCLES = 40
BLOCK_CYCLES = 10
FINAL_CYCLES = 300
# the tail counts as settled when its envelope moves at no more than this share of the ESR
SETTLED_SHARE = 0.03
# the run is made this much longer than the model's time to the last share; at 1.3 times the
# circuit's tail at tt still moved at 3.1% of the ESR, since its last percent comes later than
# the model's
RUN_MARGIN = 1.6
# Rneg(A) points below the regulated part, for the model's envelope from the start
CURVE_AMPLITUDES = (0.02, 0.03, 0.05, 0.1, 0.15, 0.25)


def circuit(code, squarer):
    """The whole circuit, or without the squarer, whose clock edges cut the time step twice a cycle.

    With the squarer the run costs about three times as much, and at 100 points a cycle the
    integration around those cuts takes about 25 kohm off the negative resistance at 100 mV at tt.
    """
    if squarer:
        return describing.whole_circuit(code)
    header, instances = describing.top_instances()
    kept = [line for line in instances if line.split()[0].lower() != "xsquarer"]
    if len(kept) != len(instances) - 1:
        raise spice.SimulationError("the top holds no single squarer instance xsquarer")
    # clk is left with its load alone, so a resistor gives it a DC path
    top = "\n".join([f".subckt hooxal_quiet {header.split(None, 2)[2]}"] + kept
                    + ["Rquiet clk vss 1meg", ".ends hooxal_quiet"])
    return f"{top}\n{describing.whole_circuit(code, 'hooxal_quiet')}"


def transient(setup, code, esr, kick, cycles, points, squarer):
    stop = cycles * PERIOD
    step = PERIOD / points
    deck = setup.preamble("* rise: the whole circuit from the start-up operating point") + f"""
{circuit(code, squarer)}
Xxtal xo xi crystal esr={esr:g} kick={kick:.6g}
.options method=trap
.save v(xi)
.tran {step:.6e} {stop:.6e} 0 {step:.6e}
.control
set num_threads=1
run
wrdata rise_tran.txt v(xi)
let ran = 1
print ran
.endc
"""
    spice.run(setup, "rise_tran", deck, ["ran"], minutes=600)
    time, (xi,) = spice.read_table(setup.folder / "rise_tran.txt", 1)
    if time[-1] < stop * (1 - 1e-6):
        raise spice.SimulationError(f"rise_tran stopped at {time[-1]:.6g} s of {stop:.6g} s")
    return time, xi


def block_envelope(centres, amplitudes, size):
    """Means of consecutive blocks of size cycles, with the mean centre of each."""
    centres = np.asarray(centres, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    count = len(amplitudes) // size
    if count < 2 or len(centres) != len(amplitudes):
        raise measure.MeasureError(f"fewer than two blocks of {size} cycles")
    if not np.all(np.isfinite(amplitudes)) or np.any(amplitudes <= 0):
        raise measure.MeasureError("an envelope value is not a positive number")
    shape = (count, size)
    return centres[:count * size].reshape(shape).mean(axis=1), amplitudes[:count * size].reshape(shape).mean(axis=1)


def settled_tail(centres, amplitudes, cycles, esr):
    """The final amplitude, the mean of the last cycles, and the tail's net resistance 2 L1 d(ln A)/dt.

    Raises where the tail still moves at more than SETTLED_SHARE of the ESR, since the final
    amplitude and the times to its shares are then not established.
    """
    centres = np.asarray(centres, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(amplitudes) < 2 * cycles:
        raise measure.MeasureError(f"fewer than {2 * cycles} cycles of envelope")
    tail = slice(len(amplitudes) - cycles, None)
    if not np.all(np.isfinite(amplitudes[tail])) or np.any(amplitudes[tail] <= 0):
        raise measure.MeasureError("an envelope value is not a positive number")
    slope = np.polyfit(centres[tail], np.log(amplitudes[tail]), 1)[0]
    rnet = 2 * crystal.L1 * slope
    if abs(rnet) > SETTLED_SHARE * esr:
        raise measure.MeasureError(f"the envelope still moves at a net {rnet / 1e3:.3g} kohm at the end of the run")
    return float(np.mean(amplitudes[tail])), float(rnet)


def level_times(times, amplitudes, final, shares=SHARES):
    """Time at which the envelope first reaches each share of final, by linear interpolation."""
    times = np.asarray(times, dtype=float)
    amplitudes = np.asarray(amplitudes, dtype=float)
    if len(times) < 2 or len(times) != len(amplitudes) or np.any(np.diff(times) <= 0):
        raise measure.MeasureError("the envelope needs rising times and one amplitude each")
    if not (np.all(np.isfinite(amplitudes)) and math.isfinite(final) and final > 0):
        raise measure.MeasureError("the envelope or its final value is not a positive number")
    found = []
    for share in shares:
        level = share * final
        if amplitudes[0] >= level:
            raise measure.MeasureError(f"the envelope starts above {share:.0%} of its final value")
        above = np.nonzero(amplitudes >= level)[0]
        if not above.size:
            raise measure.MeasureError(f"the envelope never reaches {share:.0%} of its final value")
        index = above[0]
        fraction = (level - amplitudes[index - 1]) / (amplitudes[index] - amplitudes[index - 1])
        found.append(float(times[index - 1] + fraction * (times[index] - times[index - 1])))
    return found


def model_times(amplitudes, resistances, esr, start, final, shares=SHARES):
    """The model's envelope from start: the time to each share of its own final amplitude."""
    time, grid = startup.envelope(amplitudes, resistances, esr, start, max(shares) * final)
    return [startup.time_to(time, grid, share * final) for share in shares]


def model_curve(setup, code, esr):
    """The describing function at esr with points down to the start, and its Rneg(A) from zero amplitude."""
    solution = describing.solve(setup, code, esr)
    if not solution.rows:
        raise measure.MeasureError("the crystal cannot start")
    for amplitude in CURVE_AMPLITUDES:
        if not any(abs(row[0] - amplitude) < 1e-4 for row in solution.rows):
            solution.add(amplitude)
    amplitudes, resistances = solution.curve()
    return solution, [0.0] + list(amplitudes), [solution.startup_rneg] + list(resistances)


def main():
    setup = spice.Setup.from_environment()
    code = int(spice.number(setup.params.get("code", CODE)))
    esr = spice.number(setup.params.get("esr", crystal.ESR_TYPICAL))
    points = int(spice.number(setup.params.get("points", POINTS_PER_CYCLE)))
    squarer = int(spice.number(setup.params.get("squarer", 0)))

    solution, amplitudes, resistances = model_curve(setup, code, esr)
    final_model = solution.amplitude
    longest = model_times(amplitudes, resistances, esr, START, final_model)[-1]
    cycles = int(spice.number(setup.params.get("cycles", math.ceil(RUN_MARGIN * longest / PERIOD))))
    kick = START / abs(admittance.xi_per_arm_current(*solution.y))

    used = codestep.cpu_seconds()
    time, xi = transient(setup, code, esr, kick, cycles, points, squarer)
    used = codestep.cpu_seconds() - used

    centres, magnitudes = measure.cycle_fundamentals(time, xi, PERIOD)
    final, rnet = settled_tail(centres, magnitudes, FINAL_CYCLES, esr)
    begin = SKIP_CYCLES
    block_centres, block_amplitudes = block_envelope(centres[begin:], magnitudes[begin:], BLOCK_CYCLES)
    circuit_times = level_times(block_centres, block_amplitudes, final)

    # the model starts where the circuit's first block stands
    start_time, start_amplitude = block_centres[0], block_amplitudes[0]
    modelled = [start_time + value for value in
                model_times(amplitudes, resistances, esr, start_amplitude, final_model)]

    print(f"cpu_minutes = {used / 60:.4g}")
    print(f"points_per_cycle = {points}")
    print(f"squarer = {squarer}")
    print(f"start_amplitude_mv = {start_amplitude * 1e3:.4g}")
    print(f"model_amplitude_mv = {final_model * 1e3:.5g}")
    print(f"amplitude_mv = {final * 1e3:.5g}")
    print(f"amplitude_error_pct = {(final / final_model - 1) * 100:.3g}")
    print(f"tail_rnet_pct = {rnet / esr * 100:.3g}")
    for share, measured, model in zip(SHARES, circuit_times, modelled):
        label = f"{share * 100:g}".replace(".", "p")
        print(f"t{label}_ms = {measured * 1e3:.5g}")
        print(f"model_t{label}_ms = {model * 1e3:.5g}")
        print(f"t{label}_error_pct = {(model / measured - 1) * 100:.3g}")


if __name__ == "__main__":
    spice.command("rise", main)
