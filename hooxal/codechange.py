"""The codechange command bench: a full-scale trim code change while the motional current flows.

The crystal's motional arm is a sine current from XO to XI beside C0, the board and its pad
diodes, so nothing holds either pin and each pin's DC recovers only through the macro. A servo
sets the current's amplitude during a pre-phase. It follows the arm's envelope equation,
2 L1 da/dt = V - a ESR with V the in-phase voltage across the arm, with a proportional and an
integral term in place of L1 so that the slow nodes and the amplitude loop settle in
milliseconds. At the change the servo stops and the real L1 takes over, so over the run after
the change the current moves as the crystal's would. The squarer is replaced by its own input
admittance, taken by AC at the operating point, because its edges would triple the run time.

M1 counts as off in a period when its peak drain current stays below the mean current that M2
sources into XO in the same period: M1 then cannot hold XO, which runs up to vdd. The regulator
may lower both together, and that is not counted. A switch that closes on a slow ramp may still be
moving at the end of the run, so the highest of XI's switched plates is printed then.
"""

import math
import re

import numpy as np

from . import admittance, codestep, crystal, describing, measure, spice, steps

FREQ = describing.FREQ
PERIOD = describing.PERIOD
PRE = 12e-3
POST = 10e-3
POINTS_PER_CYCLE = 40
# the servo starts from 10 UT at XI, below the amplitude that the regulator sets at every corner
START_THERMALS = 10.0
RAMP = 1e-3
PROPORTIONAL = 0.03
INTEGRAL = 30.0
ERROR_CLIP = 2.0
# two stages of three periods each for the demodulation, and of five for the DC taken out before it
DEMOD_PERIODS = 3
DC_PERIODS = 5
# ngspice works on nA and on the in-phase voltage times 1e4, so that no node sits near its tolerances
CURRENT_SCALE = 1e9
VOLTAGE_SCALE = 1e4
REFERENCE_CYCLES = 20
DRIFT_CYCLES = 60
BOLTZMANN_OVER_Q = 8.617333e-5


def bench_top():
    """The top as hooxal_bench: every instance but the squarer, whose input is a capacitor of value csq."""
    header, instances = describing.top_instances()
    kept = [line for line in instances if line.split()[0].lower() != "xsquarer"]
    if len(kept) != len(instances) - 1:
        raise spice.SimulationError("the top has no instance xsquarer")
    ports = header.split(None, 2)[2]
    return "\n".join([f".subckt hooxal_bench {ports} csq=1f"] + kept + ["Csq xi vss {csq}", ".ends hooxal_bench"])


def probe_top():
    """The top as hooxal_probe, with a zero-volt source in the squarer's XI input."""
    header, instances = describing.top_instances()
    lines = []
    for line in instances:
        words = line.split()
        if words[0].lower() == "xsquarer":
            if words[3].lower() != "xi":
                raise spice.SimulationError("the squarer's third port is not xi")
            words[3] = "xisq"
            line = " ".join(words)
        lines.append(line)
    ports = header.split(None, 2)[2]
    return "\n".join([f".subckt hooxal_probe {ports}"] + lines + ["Vsq xi xisq 0", ".ends hooxal_probe"])


def core_devices(netlist):
    """The transistor names of M1 (d xo, g xg, s vss) and of M2's units (d xo, g vbcore, s vdd) in xo_core."""
    text = netlist.read_text() if hasattr(netlist, "read_text") else str(netlist)
    match = re.search(r"^\.subckt\s+xo_core\s.*?^\.ends", text, re.I | re.M | re.S)
    if not match:
        raise spice.SimulationError("the netlist holds no xo_core")
    m1, m2 = [], []
    for line in match[0].splitlines():
        words = line.lower().split()
        if len(words) < 6 or not words[0].startswith("x"):
            continue
        nets, model = words[1:5], words[5]
        if model == "sky130_fd_pr__nfet_01v8" and nets[:3] == ["xo", "xg", "vss"]:
            m1.append(words[0])
        elif model == "sky130_fd_pr__pfet_01v8" and nets[:3] == ["xo", "vbcore", "vdd"]:
            m2.append(words[0])
    if len(m1) != 1 or not m2:
        raise spice.SimulationError(f"xo_core holds {len(m1)} devices that fit M1 and {len(m2)} that fit M2")
    return m1[0], m2


def drain_vector(device, kind):
    return f"@m.xdut.xcore.{device}.msky130_fd_pr__{kind}_01v8[id]"


def change_codes(params):
    """The code before and after the change: code, and new_code or else the full-scale change from code."""
    code = int(spice.number(params.get("code", 0)))
    new_code = int(spice.number(params.get("new_code", 63 - code)))
    if not (0 <= code < 64 and 0 <= new_code < 64 and code != new_code):
        raise measure.MeasureError(f"a step from code {code} to {new_code} is not a change of the 6-bit code")
    return code, new_code


def operating_point(setup, code):
    """Y parameters of the pins at the start-up bias, with C0, and the squarer's input admittance at XI."""
    deck = setup.preamble("* operating point, pin admittance and squarer input") + f"""
{probe_top()}
{describing.whole_circuit(code).replace(" hooxal", " hooxal_probe")}
Xc0 xo xi crystal_static
{describing.REFERENCE_PROBE}
{describing.PIN_DRIVES}
.control
{describing.REFERENCE_CHECK}
let arm_dc = v(xo) - v(xi)
let xi_dc = v(xi)
print iref_na arm_dc xi_dc
{describing.TWO_PORT_XI}
let ysq_re = real(i(v.xdut.vsq)/v(xi))
let ysq_im = imag(i(v.xdut.vsq)/v(xi))
print y11_re y11_im y21_re y21_im ysq_re ysq_im
{describing.TWO_PORT_XO}
.endc
"""
    names = ["iref_na", "arm_dc", "xi_dc", "ysq_re", "ysq_im"] + describing.TWO_PORT_NAMES
    found = spice.run(setup, "codechange_op", deck, names)
    y = tuple(complex(found[f"y{pair}_re"], found[f"y{pair}_im"]) for pair in ("11", "12", "21", "22"))
    squarer = found["ysq_im"] / (2 * math.pi * FREQ)
    if not 0 < squarer < 1e-12:
        raise measure.MeasureError(f"the squarer's input reads {squarer * 1e15:.3g} fF")
    return y, squarer, found


def drive(start_current, at, arm_dc):
    """The arm current, its demodulation and the servo, as deck lines.

    Before at, the amplitude is exp(lnai + kp e) with lnai the integral of ki e, and e the clipped
    balance V / (a ESR) - 1. After at the amplitude node integrates (V - a ESR) / (2 L1).
    The DC between the pins is taken out before the demodulation. Left in, it is some 25 times the
    in-phase voltage, its ripple at the drive frequency reaches the amplitude through kp, and the
    product puts nA of DC into the pins.
    """
    omega = f"2*pi*{FREQ}*time"
    scale, gain = CURRENT_SCALE, VOLTAGE_SCALE
    tau = DEMOD_PERIODS * PERIOD
    esr, inductance = crystal.ESR_MAX, crystal.L1
    balance = f"v(d2)/{gain}/(exp(v(lnai))*{esr})-1"
    held = f"{scale}*exp(v(lnai)+{PROPORTIONAL}*v(err))"
    envelope = f"{scale}*(v(d2)/{gain}-v(aenv)/{scale}*{esr})/(2*{inductance})"
    start = start_current * esr * gain
    slow = DC_PERIODS * PERIOD
    return f"""Barm xo xi I = v(aenv)/{scale}*min(time/{RAMP}, 1)*cos({omega})
Bdc1 0 m1 I = v(xo)-v(xi)
Rm1 m1 0 1
Cm1 m1 0 {slow:.6e}
Bdc2 0 m2 I = v(m1)
Rm2 m2 0 1
Cm2 m2 0 {slow:.6e}
Bdem 0 d1 I = {2 * gain}*(v(xo)-v(xi)-v(m2))*cos({omega})
Rd1 d1 0 1
Cd1 d1 0 {tau:.6e}
Bd2 0 d2 I = v(d1)
Rd2 d2 0 1
Cd2 d2 0 {tau:.6e}
Berr err 0 V = max(min({balance}, {ERROR_CLIP}), -{ERROR_CLIP})
Blnai 0 lnai I = (time > {RAMP} && time < {at:.9e}) ? {INTEGRAL}*v(err) : 0
Clnai lnai 0 1
Benv 0 aenv I = time < {at:.9e} ? 1e5*({held}-v(aenv)) : {envelope}
Cenv aenv 0 1
.ic v(aenv)={start_current * scale:.6g} v(lnai)={math.log(start_current):.6g} v(d1)={start:.6g} v(d2)={start:.6g}
+ v(m1)={arm_dc:.6g} v(m2)={arm_dc:.6g}"""


def transient(setup, code, new_code, squarer, start_current, arm_dc, xi_start, points, m1, m2):
    at = PRE
    stop = PRE + POST
    step = PERIOD / points
    circuit = describing.whole_circuit(code)
    sources = describing.trim_sources(code)
    if sources not in circuit:
        raise spice.SimulationError("the whole circuit no longer holds the model's trim sources")
    circuit = circuit.replace(sources, codestep.step_sources(code, new_code, at))
    circuit = circuit.replace(" clk hooxal\n", f" clk hooxal_bench csq={squarer:.6g}\n")
    circuit = circuit.replace("Cclk clk 0 50f", "Rclk clk 0 1k")
    if "hooxal_bench" not in circuit or "Rclk" not in circuit:
        raise spice.SimulationError("the whole circuit's top or clock load has changed")
    m1_current = drain_vector(m1, "nfet")
    m2_currents = [drain_vector(device, "pfet") for device in m2]
    banks = " ".join(f"v(xdut.xbankxi.{node}{bit})" for node in ("g", "x") for bit in range(6))
    gates = "\n".join(f"meas tran gate{bit}_end find v(xdut.xbankxi.g{bit}) at={stop:.6e}\n"
                      f"meas tran plate{bit}_end find v(xdut.xbankxi.x{bit}) at={stop:.6e}" for bit in range(6))
    deck = setup.preamble(f"* codechange: trim code {code} to {new_code} under a motional current") + f"""
{bench_top()}
{circuit}
Xc0 xo xi crystal_static
{drive(start_current, at, arm_dc)} v(xi)={xi_start:.6g}
.options method=trap
.save v(xi) v(xo) v(aenv) v(d2) {banks} {m1_current} {" ".join(m2_currents)}
.tran {step:.6e} {stop:.6e} 0 {step:.6e}
.control
set num_threads=1
run
{gates}
let im1 = {m1_current}
let im2 = {" + ".join(m2_currents)}
wrdata codechange_tran.txt v(xi) v(xo) im1 im2 v(aenv) v(d2)
.endc
"""
    wanted = [f"{name}{bit}_end" for name in ("gate", "plate") for bit in range(6)]
    found = spice.run(setup, "codechange_tran", deck, wanted, minutes=15)
    # a switch gate still at its old rail means the code never reached the bank; a slow ramp may not be done
    for bit in range(6):
        on = (new_code >> bit) & 1
        level = found[f"gate{bit}_end"]
        if on != (level > codestep.GATE_MARGIN):
            raise measure.MeasureError(f"the switch gate of bit {bit} ends at {level:.3f} V, on its old side")
    plates = [found[f"plate{bit}_end"] for bit in range(6) if (new_code >> bit) & 1]
    time, waves = spice.read_table(setup.folder / "codechange_tran.txt", 6)
    return at, time, waves, max(plates) if plates else None


def main():
    setup = spice.Setup.from_environment()
    code, new_code = change_codes(setup.params)
    points = int(spice.number(setup.params.get("points", POINTS_PER_CYCLE)))
    m1, m2 = core_devices(setup.netlist)
    used = codestep.cpu_seconds()

    y, squarer, op = operating_point(setup, code)
    thermal = BOLTZMANN_OVER_Q * (setup.temp + 273.15)
    start_current = START_THERMALS * thermal / abs(admittance.xi_per_arm_current(*y))
    # the pad bias sinks or sources nA and moves XI's DC within a few ms, so XI starts at its DC at rest
    xi_start = op["xi_dc"]
    at, time, (xi, xo, im1, im2, amplitude, inphase), plate = transient(setup, code, new_code, squarer, start_current,
                                                                 op["arm_dc"], xi_start, points, m1, m2)
    used = codestep.cpu_seconds() - used

    before = (time >= at - REFERENCE_CYCLES * PERIOD) & (time < at)
    if not np.mean(im2[before]) > 0:
        raise measure.MeasureError("M2 sources no current into XO before the change")
    _, swings = measure.cycle_amplitudes(time[before], xi[before], PERIOD)
    arm = float(np.interp(at, time, amplitude)) / CURRENT_SCALE
    balance = float(np.interp(at, time, inphase)) / VOLTAGE_SCALE / (arm * crystal.ESR_MAX) - 1
    ends, means = steps.cycle_means(time, xi, at - DRIFT_CYCLES * PERIOD, PERIOD)
    drift = np.polyfit(ends[:DRIFT_CYCLES], means[:DRIFT_CYCLES], 1)[0]

    xi_low, xi_high = steps.extremes_after(time, xi, at)
    xo_low, xo_high = steps.extremes_after(time, xo, at)
    off = steps.off_cycles(time, im1, im2, at, PERIOD)
    share = steps.lowest_peak_share(time, im1, at, PERIOD, REFERENCE_CYCLES)

    print(f"cpu_minutes = {used / 60:.4g}")
    print(f"squarer_ff = {squarer * 1e15:.4g}")
    print(f"arm_na = {arm * 1e9:.5g}")
    print(f"balance_pct = {balance * 100:.4g}")
    print(f"xi_amplitude_mv = {np.mean(swings) * 1e3:.5g}")
    print(f"xi_drift_mv_per_ms = {drift:.4g}")
    print(f"xi_low_mv = {xi_low * 1e3:.5g}")
    print(f"xi_top_mv = {(setup.vdd - xi_high) * 1e3:.5g}")
    print(f"xo_low_mv = {xo_low * 1e3:.5g}")
    print(f"xo_top_mv = {(setup.vdd - xo_high) * 1e3:.5g}")
    print(f"m1_off_cycles = {off}")
    print(f"m1_off_ms = {off * PERIOD * 1e3:.4g}")
    print(f"m1_peak_low_pct = {share:.4g}")
    if plate is not None:
        print(f"xi_bank_plate_mv = {plate * 1e3:.4g}")


if __name__ == "__main__":
    spice.command("codechange", main)
