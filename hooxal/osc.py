"""The osc command bench: open-loop core and regulator, their describing function, then the whole circuit."""

import math

import numpy as np
from scipy import optimize, special

from . import admittance, crystal, measure, spice

FREQ = crystal.F_NOMINAL
PERIOD = 1 / FREQ
CODE = 32
AMPLITUDES = [0.1, 0.2, 0.3, 0.4, 0.5, 0.6]
SERVO_GAIN = 2.5e9
REFINE = 3
RAMP = 2e-3
OPEN_LOOP_STOP = 5e-3
CYCLES = 300
POINTS_PER_CYCLE = 1000
BOLTZMANN_OVER_Q = 8.617333e-5


def trim_sources(code):
    lines = []
    for bit in range(6):
        on = (code >> bit) & 1
        lines.append(f"Vtrim{bit} trims{bit} 0 {'{vdd}' if on else 0}")
        lines.append(f"Rtrim{bit} trims{bit} trim{bit} 10k")
    return "\n".join(lines)


def whole_circuit(code):
    """The macro at one trim code, with its supply, the clock's load and the board."""
    return "\n".join([
        "Vdd vdd 0 {vdd}",
        trim_sources(code),
        "Xdut vdd 0 xi xo trim0 trim1 trim2 trim3 trim4 trim5 clk hooxal",
        "Cclk clk 0 50f",
        "Xboard xi xo vdd 0 board",
    ])


def operating_point(setup, code, core_off=False):
    """Start-up bias, the reference checked, and the Y parameters of everything but the arm.

    With core_off, vbcore is held at vdd so that M1 and M2 carry no current: the Y parameters are
    then those of the passive network, to which the core's large-signal current is added.
    """
    hold = "Voff xdut.vbcore 0 {vdd}" if core_off else ""
    deck = setup.preamble("* osc: operating point and two-port admittance") + f"""
{whole_circuit(code)}
Xc0 xo xi crystal_static
{hold}
Vprobe vdd probe 0
XMprobe probe xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vs1 g1 0 dc 0 ac 1
Cbig1 g1 xi 1
Vs2 g2 0 dc 0 ac 0
Cbig2 g2 xo 1
.control
op
let iref_na = i(Vprobe)*1e9
let idd_na = -i(Vdd)*1e9
if iref_na lt 5
  echo "Error: the reference has not started, iref_na = $&iref_na"
end
let xi_dc = v(xi)
let xo_dc = v(xo)
let xg_dc = v(xdut.xcore.xg)
let vbcore_dc = v(xdut.vbcore)
print iref_na idd_na xi_dc xo_dc xg_dc vbcore_dc
ac lin 1 {FREQ} {FREQ}
let y11_re = real(-i(Vs1))
let y11_im = imag(-i(Vs1))
let y21_re = real(-i(Vs2))
let y21_im = imag(-i(Vs2))
print y11_re y11_im y21_re y21_im
alter Vs1 acmag=0
alter Vs2 acmag=1
ac lin 1 {FREQ} {FREQ}
let y12_re = real(-i(Vs1))
let y12_im = imag(-i(Vs1))
let y22_re = real(-i(Vs2))
let y22_im = imag(-i(Vs2))
print y12_re y12_im y22_re y22_im
.endc
"""
    names = ["iref_na", "idd_na", "xi_dc", "xo_dc", "xg_dc", "vbcore_dc"]
    names += [f"y{pair}_{part}" for pair in ("11", "21", "12", "22") for part in ("re", "im")]
    found = spice.run(setup, "passive" if core_off else "op", deck, names)
    y = tuple(complex(found[f"y{pair}_re"], found[f"y{pair}_im"]) for pair in ("11", "12", "21", "22"))
    return found, y


def regulator(setup, op, amplitude):
    """vbcore and the regulator's slow nodes with XI driven at one amplitude, XO held at its DC.

    A run that has not settled is continued from the state it ended in.
    """
    state = None
    for attempt in range(4):
        found = _regulator_run(setup, op, amplitude, state, f"regulator_{amplitude * 1e3:03.0f}_{attempt}")
        state = {"vbcore": found["vbcore_avg"], "vpm": found["vpm_avg"], "dg": found["dg_avg"]}
        if abs(found["vbcore_avg"] - found["vbcore_early"]) <= 2e-3:
            return state
    raise spice.SimulationError(f"regulator at {amplitude:g} V: vbcore still moving by "
                                f"{(found['vbcore_avg'] - found['vbcore_early']) * 1e3:.1f} mV")


def _regulator_run(setup, op, amplitude, state, name):
    stop = 2.5e-3
    if state is None:
        drive, ics = f"{amplitude}*min(time/0.3m, 1)", ""
    else:
        drive = f"{amplitude}"
        ics = f".ic v(vbcore)={state['vbcore']} v(xreg.vpm)={state['vpm']} v(xreg.dg)={state['dg']}"
    deck = setup.preamble(f"* osc: regulator open loop at {amplitude * 1e3:g} mV") + f"""
Vdd vdd 0 {{vdd}}
Xbias vdd 0 vbn vbp xo_bias
Xreg vdd 0 xi vbn vbp vbcore xo_amp_reg
Xcore vdd 0 xi xo vbn vbcore xo_core
Xboard xi xo vdd 0 board
Vxo xo 0 {op['xo_dc']}
Bxi xis 0 V = {op['xi_dc']} + {drive}*sin(2*pi*{FREQ}*time)
Rxi xis xi 1k
{ics}
.tran {PERIOD / 100:.6e} {stop:.6e} 0 {PERIOD / 100:.6e}
.control
run
meas tran vbcore_avg avg v(vbcore) from={stop - 10 * PERIOD:.6e} to={stop:.6e}
meas tran vbcore_early avg v(vbcore) from={stop - 20 * PERIOD:.6e} to={stop - 10 * PERIOD:.6e}
meas tran vpm_avg avg v(xreg.vpm) from={stop - 10 * PERIOD:.6e} to={stop:.6e}
meas tran dg_avg avg v(xreg.dg) from={stop - 10 * PERIOD:.6e} to={stop:.6e}
.endc
"""
    return spice.run(setup, name, deck, ["vbcore_avg", "vbcore_early", "vpm_avg", "dg_avg"])


def core(setup, op, amplitude, vbcore, ratio, previous):
    """Large-signal transconductance at one amplitude and core bias, with XO's DC servoed to zero mean current.

    Each run starts from the settled state of the previous amplitude (the operating point for the
    first) and ramps to this one; a run that has not settled is continued from where it ended.
    """
    state = dict(previous)
    for attempt in range(3):
        found = _core_run(setup, op, amplitude, vbcore, ratio, state, f"core_{amplitude * 1e3:03.0f}_{attempt}")
        if abs(found["ixo"]) <= 0.03 * found["idd"] and abs(found["xo_dc"] - found["xo_early"]) <= 10e-3:
            return found
        state = {"amplitude": amplitude, "vbcore": vbcore, "xo_dc": found["xo_dc"], "xg_dc": found["xg_dc"]}
    raise spice.SimulationError(f"core at {amplitude:g} V: the XO servo has not settled "
                                f"({found['ixo'] * 1e9:.2f} nA, {(found['xo_dc'] - found['xo_early']) * 1e3:.1f} mV)")


def _core_run(setup, op, amplitude, vbcore, ratio, state, name):
    stop = OPEN_LOOP_STOP
    window = f"from={stop - 10 * PERIOD:.6e} to={stop:.6e}"
    ramp = f"min(time/{RAMP}, 1)"
    drive = f"({state['amplitude']} + ({amplitude} - {state['amplitude']})*{ramp})"
    deck = setup.preamble(f"* osc: core open loop at {amplitude * 1e3:g} mV") + f"""
Vdd vdd 0 {{vdd}}
Xbias vdd 0 vbn vbp xo_bias
Xcore vdd 0 xi xo vbn vbc xo_core
Xboard xi xo vdd 0 board
Bvbc vbc 0 V = {state['vbcore']} + ({vbcore} - {state['vbcore']})*{ramp}
Bxi xi 0 V = {op['xi_dc']} + {drive}*sin(2*pi*{FREQ}*time)
Bxo xob 0 V = v(ydc) - {ratio}*{drive}*sin(2*pi*{FREQ}*time)
Vmxo xob xo 0
* the servo moves XO's DC until M1's mean current equals M2's
Bservo ydc 0 I = {SERVO_GAIN}*i(Vmxo)
Cservo ydc 0 1
.ic v(ydc)={state['xo_dc']} v(xcore.xg)={state['xg_dc']}
.tran {PERIOD / 100:.6e} {stop:.6e} 0 {PERIOD / 100:.6e}
.control
run
meas tran ixo avg i(Vmxo) {window}
meas tran xo_dc avg v(ydc) {window}
meas tran xo_early avg v(ydc) from={stop - 20 * PERIOD:.6e} to={stop - 10 * PERIOD:.6e}
meas tran xg_dc avg v(xcore.xg) {window}
meas tran xs_dc avg v(xcore.xs) {window}
meas tran xs_min min v(xcore.xs) {window}
let isupply = -i(Vdd)
meas tran idd avg isupply {window}
linearize v(xi) i(Vmxo)
wrdata {name}.txt v(xi) i(Vmxo)
.endc
"""
    found = spice.run(setup, name, deck, ["ixo", "xo_dc", "xo_early", "xg_dc", "xs_dc", "xs_min", "idd"])
    time, (xi, current) = spice.read_table(setup.folder / f"{name}.txt", 2)
    last = time >= stop - 10 * PERIOD
    found["gm"] = measure.transconductance(time[last], xi[last], current[last], FREQ)
    return found


def xi_shift(amplitude, temp):
    """DC fall of the pad under its pmos bias resistor, UT ln I0(A / UT), used only to start XI near its DC."""
    thermal = BOLTZMANN_OVER_Q * (temp + 273.15)
    x = amplitude / thermal
    return thermal * (math.log(special.i0e(x)) + x)


def transient(setup, code, esr, start, kick):
    stop = CYCLES * PERIOD
    step = PERIOD / POINTS_PER_CYCLE
    ics = " ".join(f"v({node})={value:.6g}" for node, value in start.items())
    deck = setup.preamble("* osc: whole circuit from the describing-function equilibrium") + f"""
{whole_circuit(code)}
Xxtal xo xi crystal esr={esr:g} kick={kick:.6g}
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
    spice.run(setup, "osc_tran", deck, ["ran"], minutes=25)
    return spice.read_table(setup.folder / "osc_tran.txt", 6)


def main():
    setup = spice.Setup.from_environment()
    code = int(spice.number(setup.params.get("code", CODE)))
    esr = spice.number(setup.params.get("esr", crystal.ESR_MAX))
    op, y = operating_point(setup, code)
    print(f"iref_na = {op['iref_na']:.4g}")

    start_rneg = admittance.arm_impedance(*y).real
    # XO's swing against XI's at the transconductance that just pays the crystal's loss
    _, passive = operating_point(setup, code, core_off=True)
    gm_loss = optimize.brentq(lambda gm: admittance.arm_impedance(*admittance.with_core_current(passive, gm)).real
                              - esr, 0.0, y[2].real)
    y_loss = admittance.with_core_current(passive, gm_loss)
    v1 = admittance.xi_per_arm_current(*y_loss)
    ratio = abs((v1 + admittance.arm_impedance(*y_loss)) / v1)
    print(f"startup_rneg_kohm = {start_rneg / 1e3:.4g}")
    print(f"xo_xi_ratio = {ratio:.4g}")

    rows = []
    previous = {"amplitude": 0.0, "vbcore": op["vbcore_dc"], "xo_dc": op["xo_dc"], "xg_dc": op["xg_dc"]}
    for amplitude in AMPLITUDES:
        reg = regulator(setup, op, amplitude)
        bench = core(setup, op, amplitude, reg["vbcore"], ratio, previous)
        previous = {"amplitude": amplitude, "vbcore": reg["vbcore"], "xo_dc": bench["xo_dc"], "xg_dc": bench["xg_dc"]}
        rneg = admittance.arm_impedance(*admittance.with_core_current(passive, bench["gm"])).real
        rows.append((amplitude, reg, bench, rneg))
        print(f"* A {amplitude * 1e3:5.0f} mV  vbcore {reg['vbcore']:.4f} V  gm {bench['gm'] * 1e6:7.3f} uS  "
              f"rneg {rneg / 1e3:8.2f} kohm  xo dc {bench['xo_dc']:.3f} V  xg dc {bench['xg_dc']:.3f} V  "
              f"xs min {bench['xs_min']:.3f} V")
        if rneg < esr:
            break

    # points at the interpolated crossing, since the regulator bends the curve sharply
    for _ in range(REFINE):
        amplitudes = [row[0] for row in rows]
        resistances = [row[3] for row in rows]
        guess = measure.equilibrium(amplitudes, resistances, esr)
        upper = min(row[0] for row in rows if row[0] > guess)
        lower = max((row for row in rows if row[0] < guess), key=lambda row: row[0])
        # keep each new point inside the bracket, so that a knee in the curve still closes it
        guess = min(max(guess, lower[0] + 0.1 * (upper - lower[0])), upper - 0.1 * (upper - lower[0]))
        reg = regulator(setup, op, guess)
        bench = core(setup, op, guess, reg["vbcore"], ratio,
                     {"amplitude": lower[0], "vbcore": lower[1]["vbcore"], "xo_dc": lower[2]["xo_dc"], "xg_dc": lower[2]["xg_dc"]})
        rneg = admittance.arm_impedance(*admittance.with_core_current(passive, bench["gm"])).real
        rows = sorted(rows + [(guess, reg, bench, rneg)], key=lambda row: row[0])
        print(f"* A {guess * 1e3:5.0f} mV  vbcore {reg['vbcore']:.4f} V  gm {bench['gm'] * 1e6:7.3f} uS  "
              f"rneg {rneg / 1e3:8.2f} kohm  xo dc {bench['xo_dc']:.3f} V  xg dc {bench['xg_dc']:.3f} V")
        if abs(rneg - esr) < 0.2 * esr:
            break
    amplitudes = [row[0] for row in rows]
    resistances = [row[3] for row in rows]
    target = measure.equilibrium(amplitudes, resistances, esr)
    print(f"model_amplitude_mv = {target * 1e3:.4g}")

    def at(key, source):
        return float(np.interp(target, amplitudes, [row[source][key] for row in rows]))

    vbcore = at("vbcore", 1)
    start = {
        "xdut.xcore.xg": at("xg_dc", 2),
        "xo": at("xo_dc", 2),
        "xdut.vbcore": vbcore,
        "xdut.xreg.vpm": at("vpm", 1),
        "xdut.xreg.dg": at("dg", 1),
        "xi": op["xi_dc"] - xi_shift(target, setup.temp),
    }
    y_target = admittance.with_core_current(passive, float(np.interp(target, amplitudes, [row[2]["gm"] for row in rows])))
    kick = target / abs(admittance.xi_per_arm_current(*y_target))

    time, (xi, xo, clk, vbcore_wave, xs, supply) = transient(setup, code, esr, start, kick)
    report(time, xi, xo, clk, vbcore_wave, xs, supply, setup.vdd, vbcore, esr)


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
    print(f"freq_error_ppm = {measure.ppm(freq, FREQ):.5g}")
    print(f"xi_amplitude_mv = {np.mean(amplitudes) * 1e3:.5g}")
    print(f"xo_min_mv = {np.min(xo[last100]) * 1e3:.5g}")
    print(f"xi_min_mv = {np.min(xi[last100]) * 1e3:.5g}")
    print(f"xs_min_mv = {np.min(xs[last100]) * 1e3:.5g}")
    print(f"vbcore_drift_mv = {(np.mean(vbcore_wave[last10]) - vbcore_start) * 1e3:.5g}")
    print(f"envelope_rnet_pct = {rnet / esr * 100:.5g}")


if __name__ == "__main__":
    spice.command("osc", main)
