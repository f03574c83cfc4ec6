"""The model command bench.

Every run solves the XI amplitude where the core's negative resistance under the regulator falls to
the ESR. The plain run at each corner (mid code, worst-case ESR, no mismatch) also gives the trim,
the production residual at 25 C, start-up, the amplitude loop's phase margin and the agreement with the
AC; the runs at other codes or ESR and the mismatch samples are judged on the amplitude alone.
"""

import json

from . import agreement, crystal, describing, jitter, loop, production, pulling, spice, startup, trim

# points of Rneg(A) below the grid for the start-up envelope
STARTUP_AMPLITUDES = (0.02, 0.05, 0.1)


def main():
    setup = spice.Setup.from_environment()
    code = int(spice.number(setup.params.get("code", describing.CODE)))
    esr = spice.number(setup.params.get("esr", crystal.ESR_MAX))
    solution = describing.solve(setup, code, esr)

    print(f"iref_na = {solution.op['iref_na']:.5g}")
    print(f"startup_rneg_kohm = {solution.startup_rneg / 1e3:.5g}")
    if solution.rows:
        print(f"vbcore_v = {solution.at('vbcore', 1):.5g}")
        print(f"gm_us = {solution.at('gm', 2) * 1e6:.5g}")
    print(f"xi_amplitude_mv = {solution.amplitude * 1e3:.5g}")

    plain = not any(setup.params.get(key) for key in ("code", "esr", "seed"))
    if plain and solution.rows:
        curves = {"corner": setup.corner, "amplitude": solution.amplitude}
        trim_figures(setup, solution, curves)
        startup_figures(setup, solution, curves)
        loop_figures(setup, solution)
        agreement_figures(setup, esr)
        supply_figures(setup, solution)
        jitter.report(jitter.estimate(setup, solution.benches.code, solution.at("vbcore", 1), solution.amplitude, esr))
        # the datasheet's plots read these
        (setup.folder / "curves.json").write_text(json.dumps(curves))


def with_core(network, y_on, y_off):
    """The core-off pins with the core's own capacitance at its start-up bias, from a mid-code operating point."""
    on, off = trim.Pins([y_on]), trim.Pins([y_off])
    return network.shifted(on.c_xi[0] - off.c_xi[0], on.c_xo[0] - off.c_xo[0])


def trim_figures(setup, solution, curves):
    """Pulling over the 64 codes with the pins' totals, and the production procedure over sampled crystals."""
    network = trim.pins(setup)
    pins = with_core(network, solution.y, solution.passive)
    loads = pulling.load(pins.c_xi, pins.c_xo, pins.c_between)
    span, step = pulling.span_and_step(loads)
    nominal = pulling.frequency(crystal.F_SERIES, crystal.C1, crystal.C0, loads)
    for name, values in (("c_xi", pins.c_xi), ("c_xo", pins.c_xo), ("c_between", pins.c_between), ("load", loads)):
        print(f"* {name} pF, codes 0 32 63: " + " ".join(f"{values[k] * 1e12:.4f}" for k in (0, 32, 63)))
    print(f"* bank conductance nS, codes 0 to 63: xi {pins.g_xi.min() * 1e9:.3f} to {pins.g_xi.max() * 1e9:.3f}, "
          f"xo {pins.g_xo.min() * 1e9:.3f} to {pins.g_xo.max() * 1e9:.3f}")
    print(f"trim_range_ppm = {span:.5g}")
    print(f"trim_step_ppm = {step:.5g}")
    print(f"mid_code_error_ppm = {pulling.ppm(nominal[describing.CODE], crystal.F_NOMINAL):.5g}")
    print(f"reach_low_ppm = {pulling.ppm(nominal[-1], nominal[describing.CODE]):.5g}")
    print(f"reach_high_ppm = {pulling.ppm(nominal[0], nominal[describing.CODE]):.5g}")

    # the residual rows take this corner's process at the tester's temperature and supply
    tester = setup.forced(setup.folder / "tester", temp=production.TRIM_C, vdd=production.TRIM_VDD)
    _, y_on = describing.operating_point(tester, describing.CODE)
    _, y_off = describing.operating_point(tester, describing.CODE, core_off=True)
    at_trim = with_core(trim.pins(tester), y_on, y_off)
    trim_loads = pulling.load(at_trim.c_xi, at_trim.c_xo, at_trim.c_between)
    for name, values in (("c_xi", at_trim.c_xi), ("c_xo", at_trim.c_xo), ("load", trim_loads)):
        print(f"* {name} pF at {production.TRIM_C:g} C and {production.TRIM_VDD:g} V, codes 0 32 63: "
              + " ".join(f"{values[k] * 1e12:.4f}" for k in (0, 32, 63)))

    crystals = production.sample()
    perfect = production.residuals(crystals, trim_loads, tester=production.PERFECT)
    residuals = production.residuals(crystals, trim_loads)
    terms = production.budget(trim_loads)
    common = terms["quantisation"] + terms["timebase"] + terms["counter"]
    print(f"* residual with a perfect tester ppm: {perfect.min():.3f} to {perfect.max():.3f}")
    print(f"* budget ppm, timebase within {production.TIMEBASE_PPM:g} ppm and handler within "
          f"{production.HANDLER_C:g} C: quantisation {terms['quantisation']:.3f}, timebase {terms['timebase']:.3f}, "
          f"handler +{terms['handler_high']:.3f} / -{terms['handler_low']:.3f}, counter {terms['counter']:.3f}, "
          f"sum +{common + terms['handler_high']:.3f} / -{common + terms['handler_low']:.3f}")
    curves.update(loads=list(loads), frequency=list(nominal), trim_loads=list(trim_loads), residuals=list(residuals))
    print(f"residual_min_ppm = {residuals.min():.5g}")
    print(f"residual_max_ppm = {residuals.max():.5g}")


def startup_figures(setup, solution, curves):
    """Power-on delay, then the envelope from the thermal floor to 90% of the amplitude at the typical ESR."""
    lowest = solution.rows[0][0]
    for amplitude in STARTUP_AMPLITUDES:
        if amplitude < lowest:
            solution.add(amplitude)
    final = solution.crossing(crystal.ESR_TYPICAL)
    amplitudes, resistances = solution.curve()
    amplitudes = [0.0] + list(amplitudes)
    resistances = [solution.startup_rneg] + list(resistances)
    floor = startup.floor_amplitude(solution.y, setup.temp)
    # below the first bench point the curve runs to the small-signal value at zero amplitude
    time, grid = startup.envelope(amplitudes, resistances, crystal.ESR_TYPICAL, floor, startup.FINAL_SHARE * final)
    delay, parts = startup.power_on(setup, solution.benches.code, solution.op)
    clean = startup.clean_amplitude(setup, solution.benches.code, solution.op)

    curves.update(envelope_time=list(time), envelope_amplitude=list(grid), curve_amplitude=amplitudes,
                  curve_rneg=resistances, power_on=delay, clean_amplitude=clean)
    print(f"* start-up curve: " + " ".join(f"{a * 1e3:.0f} mV {r / 1e3:.1f} kohm" for a, r in zip(amplitudes, resistances)))
    print("* power-on settling ms: " + " ".join(f"{node} {value * 1e3:.3f}" for node, value in parts.items()))
    print(f"xi_floor_uv = {floor * 1e6:.5g}")
    print(f"xi_amplitude_typical_mv = {final * 1e3:.5g}")
    print(f"power_on_ms = {delay * 1e3:.5g}")
    print(f"envelope_ms = {time[-1] * 1e3:.5g}")
    print(f"startup_ms = {(delay + time[-1]) * 1e3:.5g}")
    print(f"clean_amplitude_mv = {clean * 1e3:.5g}")
    print(f"clean_clock_ms = {(delay + startup.time_to(time, grid, clean)) * 1e3:.5g}")


def loop_figures(setup, solution):
    parts = loop.margin(setup, solution)
    print(f"* loop: R_A {parts['r_amplitude'] / 1e3:.4g} kohm/V, R_v {parts['r_vbcore'] / 1e3:.4g} kohm/V, "
          f"k_r {parts['k_r']:.4g} V/V, filter {parts['filter_tau'] * 1e3:.4g} ms, "
          f"gain {parts['gain']:.4g} 1/s, envelope pole {parts['pole']:.4g} 1/s, "
          f"gate phase at crossover {parts['gate_phase']:.3g} deg")
    print(f"loop_crossover_rad_s = {parts['crossover']:.5g}")
    print(f"loop_phase_margin_deg = {parts['phase_margin']:.5g}")


def agreement_figures(setup, esr):
    """The describing function's Rneg at its smallest amplitude against the AC of the whole macro at
    start-up bias, at codes 0 and 63.

    The describing function takes the pins from the core-off network and the core's in-phase currents
    from its own open-loop benches under the regulator, so nothing of the AC enters it.
    """
    model, reference = [], []
    for code in agreement.CODES:
        rneg, rneg_ac = describing.smallest_amplitude(setup, code, esr)
        model.append(rneg)
        reference.append(rneg_ac)
        print(f"rneg_model_code{code}_kohm = {rneg / 1e3:.5g}")
        print(f"rneg_ac_code{code}_kohm = {rneg_ac / 1e3:.5g}")
    print(f"* describing function at {describing.LOWEST_AMPLITUDE * 1e3:g} mV")
    _, worst = agreement.error_pct(model, reference)
    print(f"rneg_error_pct = {worst:.4g}")


def supply_figures(setup, solution):
    """Supply current by block: the reference, core and banks at DC with vbcore at its equilibrium,
    the regulator from the core's open-loop run at the equilibrium amplitude less the other two."""
    blocks = describing.supply_by_block(setup, solution.benches.code, solution.at("vbcore", 1))
    open_loop = solution.at("idd", 2) * 1e9
    banks = blocks["xbankxi"] + blocks["xbankxo1"] + blocks["xbankxo2"]
    print(f"supply_reference_na = {blocks['xbias']:.4g}")
    print(f"supply_core_na = {blocks['xcore']:.4g}")
    print(f"supply_regulator_na = {open_loop - blocks['xbias'] - blocks['xcore']:.4g}")
    print(f"supply_banks_na = {banks:.4g}")
    print(f"* squarer at rest, for reference only: {blocks['xsquarer']:.4g} nA")


if __name__ == "__main__":
    spice.command("model", main)
