"""Describing function of the core under the regulator, from open-loop transistor benches.

Every deck instantiates the whole macro first and in the same order, so that a mismatch sample
draws the same devices alike in each of them.
"""

import numpy as np
from scipy import optimize

from . import admittance, crystal, measure, spice

FREQ = crystal.F_NOMINAL
PERIOD = 1 / FREQ
CODE = 32
AMPLITUDES = [0.2, 0.3, 0.4, 0.5, 0.6]
SERVO_GAIN = 2.5e9
# the pad bias holds XI's DC through a few nA, so its servo runs ten times faster than XO's
XI_SERVO_GAIN = 2.5e10
# XI's servo takes its pin's current through two poles of three periods each, which leave a
# 360th of the fundamental's current and sit four times above that servo's crossover
SERVO_FILTER = 3 * PERIOD
# the current is carried as volts per nA through the filter, so that no node sits at pA
SERVO_SCALE = 1e9
REFINE = 3
LOWEST_AMPLITUDE = 0.01
POINTS = 50
RAMP = 2e-3
REGULATOR_STOP = 2e-3
REGULATOR_RUNS = 4
REGULATOR_SETTLED = 0.01
WINDOW = 10
CORE_STOP = 5e-3

# slow nodes of the regulator, carried from run to run and into the whole-circuit transient
REGULATOR_NODES = ["xreg.vpm", "xreg.dg"]


# a unit mirror on vbn, and the check that an operating point found the started reference
REFERENCE_PROBE = """Vprobe vdd probe 0
XMprobe probe xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58"""
REFERENCE_CHECK = """op
let iref_na = i(Vprobe)*1e9
if iref_na lt 5
  echo "Error: the reference has not started, iref_na = $&iref_na"
end"""

# the pins' two-port admittance at the frequency: XI driven, then XO, each run printed after it
TWO_PORT_XI = f"""ac lin 1 {FREQ} {FREQ}
let y11_re = real(-i(Vs1))
let y11_im = imag(-i(Vs1))
let y21_re = real(-i(Vs2))
let y21_im = imag(-i(Vs2))"""
TWO_PORT_XO = f"""alter Vs1 acmag=0
alter Vs2 acmag=1
ac lin 1 {FREQ} {FREQ}
let y12_re = real(-i(Vs1))
let y12_im = imag(-i(Vs1))
let y22_re = real(-i(Vs2))
let y22_im = imag(-i(Vs2))
print y12_re y12_im y22_re y22_im"""
TWO_PORT_NAMES = [f"y{pair}_{part}" for pair in ("11", "21", "12", "22") for part in ("re", "im")]

# AC drives on XI and XO, through capacitors that leave their DC alone
PIN_DRIVES = """Vs1 g1 0 dc 0 ac 1
Cbig1 g1 xi 1
Vs2 g2 0 dc 0 ac 0
Cbig2 g2 xo 1"""


def trim_sources(code):
    lines = []
    for bit in range(6):
        on = (code >> bit) & 1
        lines.append(f"Vtrim{bit} trims{bit} 0 {'{vdd}' if on else 0}")
        lines.append(f"Rtrim{bit} trims{bit} trim{bit} 10k")
    return "\n".join(lines)


def whole_circuit(code, top="hooxal"):
    """The macro at one trim code, with its supply, the clock's load and the board."""
    # the open-loop top has no squarer, so nothing drives its clk port
    clock = ["Cclk clk 0 50f"] if top == "hooxal" else ["Rclk clk 0 1k"]
    return "\n".join([
        "Vdd vdd 0 {vdd}",
        trim_sources(code),
        f"Xdut vdd 0 xi xo trim0 trim1 trim2 trim3 trim4 trim5 clk {top}",
    ] + clock + ["Xboard xi xo vdd 0 board"])


OPEN_LOOP_BLOCKS = ("xbias", "xcore", "xreg")


def top_instances():
    """The .subckt line of the top and its instance lines, in order."""
    lines = (spice.ROOT / "top" / "hooxal.spice").read_text().splitlines()
    start = next(index for index, line in enumerate(lines) if line.lower().startswith(".subckt hooxal "))
    end = next(index for index, line in enumerate(lines) if index > start and line.lower().startswith(".ends"))
    return lines[start], [line for line in lines[start + 1:end] if line[:1].lower() == "x"]


def open_loop_top():
    """The reference, core and regulator of the top, as hooxal_open, for the open-loop transients.

    These runs force XI and XO, so the banks and the squarer would only slow them down, the
    squarer's clock edges most of all. The three blocks are the first instances of the top, so each
    of their devices takes the same mismatch draw as in the whole macro.
    """
    header, instances = top_instances()
    names = tuple(line.split()[0].lower() for line in instances[:len(OPEN_LOOP_BLOCKS)])
    if names != OPEN_LOOP_BLOCKS:
        raise spice.SimulationError(f"the top does not start with {', '.join(OPEN_LOOP_BLOCKS)}")
    return "\n".join([f".subckt hooxal_open {header.split(None, 2)[2]}"] + instances[:len(OPEN_LOOP_BLOCKS)] + [".ends hooxal_open"])


def node_name(node):
    """A vector name for a node, usable in measure names."""
    return node.replace(".", "_")


def operating_point(setup, code, core_off=False, open_loop=False):
    """Start-up bias, the reference checked, and the Y parameters of everything but the arm.

    With core_off, vbcore is held at vdd so that M1 and M2 carry no current: the Y parameters are
    then those of the passive network, to which the core's large-signal current is added. With
    open_loop, the network is the one that the core's open-loop run drives: the open-loop top and
    the board, without C0.
    """
    hold = "Voff xdut.vbcore 0 {vdd}" if core_off else ""
    circuit = f"{open_loop_top()}\n{whole_circuit(code, 'hooxal_open')}" if open_loop else \
        f"{whole_circuit(code)}\nXc0 xo xi crystal_static"
    deck = setup.preamble("* operating point and two-port admittance") + f"""
{circuit}
{hold}
{REFERENCE_PROBE}
{PIN_DRIVES}
.control
{REFERENCE_CHECK}
let idd_na = -i(Vdd)*1e9
let xi_dc = v(xi)
let xo_dc = v(xo)
let xg_dc = v(xdut.xcore.xg)
let vbcore_dc = v(xdut.vbcore)
print iref_na idd_na xi_dc xo_dc xg_dc vbcore_dc
{TWO_PORT_XI}
print y11_re y11_im y21_re y21_im
{TWO_PORT_XO}
.endc
"""
    names = ["iref_na", "idd_na", "xi_dc", "xo_dc", "xg_dc", "vbcore_dc"] + TWO_PORT_NAMES
    name = ("passive" if core_off else "op") + ("_open" if open_loop else "") + f"_code{code}"
    found = spice.run(setup, name, deck, names)
    y = tuple(complex(found[f"y{pair}_re"], found[f"y{pair}_im"]) for pair in ("11", "12", "21", "22"))
    return found, y


def bias_curve(setup, code, op):
    """The current that holds vbcore at each voltage with XI still, from below vbcore_dc up to vdd.

    It is what the regulator's pool sinks less its mirror and the core-bias diode source, so the
    regulator's output at any amplitude, read at one vbcore, turns into the vbcore that it sets.
    """
    start = op["vbcore_dc"] - 0.1
    deck = setup.preamble("* vbcore held against the core-bias diode and the regulator") + f"""
{open_loop_top()}
{whole_circuit(code, "hooxal_open")}
Vxo xo 0 {op['xo_dc']}
Vxi xi 0 {op['xi_dc']}
Vbias xdut.vbcore 0 {start:.6g}
.control
dc Vbias {start:.6g} {setup.vdd:.6g} 5m
let ibias = -i(Vbias)
wrdata bias_curve_code{code}.txt ibias
let swept = 1
print swept
.endc
"""
    spice.run(setup, f"bias_curve_code{code}", deck, ["swept"])
    voltage, (current,) = spice.read_table(setup.folder / f"bias_curve_code{code}.txt", 1)
    if np.any(np.diff(current) < -1e-12):
        raise spice.SimulationError("the vbcore holding current does not rise steadily with vbcore")
    return voltage, current


def regulator(setup, code, op, curve, amplitude):
    """vbcore and the regulator's slow nodes with XI driven at one amplitude, XO held at its DC.

    vbcore is held at its start-up value, where the regulator's mirrors stay saturated, and the
    change of the holding current is the change of the regulator's output. The bias curve then
    gives the vbcore at which the core-bias diode takes that output. The filter settles over
    milliseconds at slow_cold, so each run's last three windows are extrapolated to their final
    value, and a run that has not settled is continued from the extrapolated state. XI's DC is
    servoed as in the core bench, because a pad bias driven off its balance pulses its replica and
    the shared vbn line.
    """
    state = None
    for attempt in range(REGULATOR_RUNS):
        found = _regulator_run(setup, code, op, amplitude, state, f"regulator_code{code}_{amplitude * 1e3:03.0f}_{attempt}")
        ihold, remaining = settled_value([found[f"ihold_{window}"] for window in range(3)])
        state = {node: settled_value([found[f"{node_name(node)}_{window}"] for window in range(3)])[0]
                 for node in REGULATOR_NODES + ["xi_dc"]}
        if remaining <= REGULATOR_SETTLED * op["iref_na"] * 1e-9:
            state["ihold"] = ihold
            state["vbcore"] = bias_voltage(curve, op["vbcore_dc"], ihold)
            return state
    raise spice.SimulationError(f"regulator at {amplitude:g} V: its output still {remaining * 1e9:.3f} nA "
                                "from its extrapolated value")


def settled_value(windows):
    """Final value of a first-order settling from three equal, consecutive window means, and how far
    the last window still is from it.

    Where the three do not fall in a geometric series the last window is taken, with the last step
    as the distance.
    """
    first, second, third = windows
    step, previous = third - second, second - first
    if previous != 0 and 0 < step / previous < 0.95:
        ratio = step / previous
        final = third + step * ratio / (1 - ratio)
        return final, abs(final - third)
    return third, abs(step)


def bias_voltage(curve, held, ihold):
    """vbcore at which the bias curve's holding current equals its value at the held vbcore less ihold.

    A detector that takes more makes ihold fall, and vbcore rises along the curve until the core-bias
    diode gives way. Past the curve's end the regulator takes more than the pool, and vbcore sits at
    vdd.
    """
    voltage, current = curve
    target = float(np.interp(held, voltage, current)) - ihold
    if target <= current[0]:
        raise measure.MeasureError(f"vbcore falls below {voltage[0]:.3f} V, the start of the bias curve")
    if target >= current[-1]:
        return float(voltage[-1])
    return float(np.interp(target, current, voltage))


def dc_servo(node, sense, gain):
    """Lines that move node's voltage until the mean current through the source sense is zero.

    The current passes two low-pass poles of SERVO_FILTER before it is integrated. An integrator
    alone, at XI's gain, integrated the pin's capacitive current at the fundamental into the DC
    source too: in the regulator bench at 333 mV at tt, XI swung 311.7 mV, 6.5% less than the
    amplitude that the run was named by.
    """
    return f"""B{node}f1 0 {node}f1 I = {SERVO_SCALE:g}*i({sense})
R{node}f1 {node}f1 0 1
C{node}f1 {node}f1 0 {SERVO_FILTER:.6e}
B{node}f2 0 {node}f2 I = v({node}f1)
R{node}f2 {node}f2 0 1
C{node}f2 {node}f2 0 {SERVO_FILTER:.6e}
B{node} {node} 0 I = {gain / SERVO_SCALE:g}*v({node}f2)
C{node} {node} 0 1"""


def _regulator_run(setup, code, op, amplitude, state, name):
    stop = REGULATOR_STOP
    if state is None:
        drive, ics = f"{amplitude}*min(time/0.3m, 1)", f".ic v(ydcxi)={op['xi_dc']:.6g}"
    else:
        drive = f"{amplitude}"
        ics = ".ic " + " ".join([f"v(xdut.{node})={state[node]:.6g}" for node in REGULATOR_NODES]
                                + [f"v(ydcxi)={state['xi_dc']:.6g}"])
    measures = []
    for window in range(3):
        span = f"from={stop - (3 - window) * WINDOW * PERIOD:.6e} to={stop - (2 - window) * WINDOW * PERIOD:.6e}"
        measures.append(f"meas tran ihold_{window} avg ibias {span}")
        measures += [f"meas tran {node_name(node)}_{window} avg v(xdut.{node}) {span}" for node in REGULATOR_NODES]
        measures.append(f"meas tran xi_dc_{window} avg v(ydcxi) {span}")
    measures = "\n".join(measures)
    deck = setup.preamble(f"* regulator open loop at {amplitude * 1e3:g} mV") + f"""
{open_loop_top()}
{whole_circuit(code, "hooxal_open")}
Vxo xo 0 {op['xo_dc']}
Bxi xib 0 V = v(ydcxi) + {drive}*sin(2*pi*{FREQ}*time)
Vmxi xib xi 0
{dc_servo("ydcxi", "Vmxi", XI_SERVO_GAIN)}
Vbias xdut.vbcore 0 {op['vbcore_dc']}
{ics}
.tran {PERIOD / POINTS:.6e} {stop:.6e} 0 {PERIOD / POINTS:.6e}
.control
run
let ibias = -i(Vbias)
{measures}
.endc
"""
    wanted = [f"ihold_{window}" for window in range(3)]
    wanted += [f"{node_name(node)}_{window}" for node in REGULATOR_NODES + ["xi_dc"] for window in range(3)]
    return spice.run(setup, name, deck, wanted)


def core(setup, code, op, network, amplitude, vbcore, ratio, previous, purpose="core"):
    """Large-signal transconductance at one amplitude and core bias, with XO's and XI's DC each servoed
    to zero mean current, as the core and the pad bias hold them in oscillation.

    Each run starts from the settled state of the previous amplitude (the operating point for the
    first) and ramps to this one; a run that has not settled is continued from where it ended. Its
    decks are named by purpose, code and amplitude, so that no later run overwrites them.
    """
    state = dict(previous)
    for attempt in range(3):
        found = _core_run(setup, code, op, network, amplitude, vbcore, ratio, state,
                          f"{purpose}_code{code}_{amplitude * 1e3:03.0f}_{attempt}")
        if abs(found["ixo"]) <= 0.03 * found["idd"] and abs(found["xo_dc"] - found["xo_early"]) <= 10e-3 \
                and abs(found["xi_dc"] - found["xi_early"]) <= 2e-3:
            return found
        state = {"amplitude": amplitude, "vbcore": vbcore, "xo_dc": found["xo_dc"], "xg_dc": found["xg_dc"],
                 "xi_dc": found["xi_dc"]}
    raise spice.SimulationError(f"core at {amplitude:g} V: the XO and XI servos have not settled "
                                f"({found['ixo'] * 1e9:.2f} nA, {(found['xo_dc'] - found['xo_early']) * 1e3:.1f} mV, "
                                f"{(found['xi_dc'] - found['xi_early']) * 1e3:.1f} mV)")


def _core_run(setup, code, op, network, amplitude, vbcore, ratio, state, name):
    stop = CORE_STOP
    window = f"from={stop - 10 * PERIOD:.6e} to={stop:.6e}"
    ramp = f"min(time/{RAMP}, 1)"
    drive = f"({state['amplitude']} + ({amplitude} - {state['amplitude']})*{ramp})"
    deck = setup.preamble(f"* core open loop at {amplitude * 1e3:g} mV") + f"""
{open_loop_top()}
{whole_circuit(code, "hooxal_open")}
Bvbc xdut.vbcore 0 V = {state['vbcore']} + ({vbcore} - {state['vbcore']})*{ramp}
Bxi xib 0 V = v(ydcxi) + {drive}*sin(2*pi*{FREQ}*time)
Vmxi xib xi 0
Bxo xob 0 V = v(ydc) - {ratio}*{drive}*sin(2*pi*{FREQ}*time)
Vmxo xob xo 0
* the servo moves XO's DC until M1's mean current equals M2's; it integrates the current whole,
* since its loop crosses near the filter's poles where M1 leaves saturation at fast_hot
Bservo ydc 0 I = {SERVO_GAIN}*i(Vmxo)
Cservo ydc 0 1
* and XI's DC until the pad bias's mean current is zero
{dc_servo("ydcxi", "Vmxi", XI_SERVO_GAIN)}
.ic v(ydc)={state['xo_dc']} v(xdut.xcore.xg)={state['xg_dc']} v(ydcxi)={state['xi_dc']}
.tran {PERIOD / POINTS:.6e} {stop:.6e} 0 {PERIOD / POINTS:.6e}
.control
run
meas tran ixo avg i(Vmxo) {window}
meas tran xo_dc avg v(ydc) {window}
meas tran xo_early avg v(ydc) from={stop - 20 * PERIOD:.6e} to={stop - 10 * PERIOD:.6e}
meas tran xg_dc avg v(xdut.xcore.xg) {window}
meas tran xi_dc avg v(ydcxi) {window}
meas tran xi_early avg v(ydcxi) from={stop - 20 * PERIOD:.6e} to={stop - 10 * PERIOD:.6e}
meas tran xs_dc avg v(xdut.xcore.xs) {window}
meas tran xs_min min v(xdut.xcore.xs) {window}
let isupply = -i(Vdd)
meas tran idd avg isupply {window}
linearize v(xi) i(Vmxo) i(Vmxi)
wrdata {name}.txt v(xi) i(Vmxo) i(Vmxi)
.endc
"""
    found = spice.run(setup, name, deck, ["ixo", "xo_dc", "xo_early", "xg_dc", "xi_dc", "xi_early", "xs_dc", "xs_min",
                                          "idd"])
    time, (xi, current, pad) = spice.read_table(setup.folder / f"{name}.txt", 3)
    last = time >= stop - 10 * PERIOD
    found["gm"] = active_transconductance(measure.transconductance(time[last], xi[last], current[last], FREQ),
                                          network, ratio)
    found["gxi"] = excess_conductance(measure.transconductance(time[last], xi[last], pad[last], FREQ),
                                      network, ratio)
    return found


def active_transconductance(measured, network, ratio):
    """The core's own in-phase transconductance, from the whole current into XO.

    XO is driven at -ratio times XI, so the current of the run's own passive network into XO,
    y21 + y22 (-ratio) per volt of XI, is taken out; the whole passive network holds it already.
    """
    _, _, y21, y22 = network
    return measured - y21.real + ratio * y22.real


def excess_conductance(measured, network, ratio):
    """In-phase conductance at XI beyond the run's own network at its operating point.

    The pad bias is a pmos in weak inversion that rectifies the swing, so in oscillation it loads
    XI far less than its conductance at rest, which the passive network holds. The run's current
    into XI less the network's y11 + y12 (-ratio) per volt of XI is that difference, together with
    whatever else at XI is not linear.
    """
    y11, y12, _, _ = network
    return measured - y11.real + ratio * y12.real


class Solution:
    """The describing-function equilibrium at one corner and code, with the benches that made it."""

    def __init__(self, op, y, passive, ratio, rows, amplitude, benches=None):
        self.op = op
        self.y = y
        self.passive = passive
        self.ratio = ratio
        self.rows = rows
        self.amplitude = amplitude
        self.benches = benches

    def at(self, key, source, amplitude=None):
        """A figure of the open-loop benches (source 1 regulator, 2 core), at the equilibrium amplitude unless given."""
        if not self.rows:
            raise measure.MeasureError("there is no oscillation to take a figure from")
        amplitudes = [row[0] for row in self.rows]
        where = self.amplitude if amplitude is None else amplitude
        return float(np.interp(where, amplitudes, [row[source][key] for row in self.rows]))

    @property
    def startup_rneg(self):
        return admittance.arm_impedance(*self.y).real

    def curve(self):
        """Rneg(A) under the regulator: the amplitudes of the rows and their negative resistance."""
        return np.array([row[0] for row in self.rows]), np.array([row[3] for row in self.rows])

    def add(self, amplitude):
        """One more point of the curve, its core run started from the nearest lower row."""
        lower = [row for row in self.rows if row[0] < amplitude]
        previous = self.benches.state(max(lower, key=lambda row: row[0])) if lower else self.benches.start
        self.rows = sorted(self.rows + [self.benches.point(amplitude, previous)], key=lambda row: row[0])

    def crossing(self, esr):
        """The amplitude where Rneg(A) falls to esr, adding points until they bracket and resolve it."""
        self.rows = bracket(self.benches, self.rows, esr)
        amplitudes, resistances = self.curve()
        return measure.equilibrium(amplitudes, resistances, esr)


def rneg_at(passive, gm, gxi=0.0):
    return admittance.arm_impedance(*admittance.with_core_current(passive, gm, gxi)).real


def _row_text(amplitude, reg, bench, rneg):
    return (f"* A {amplitude * 1e3:5.0f} mV  vbcore {reg['vbcore']:.4f} V  gm {bench['gm'] * 1e6:7.3f} uS  "
            f"gxi {bench['gxi'] * 1e9:7.2f} nS  rneg {rneg / 1e3:8.2f} kohm  xo dc {bench['xo_dc']:.3f} V  xg dc {bench['xg_dc']:.3f} V  "
            f"xi dc {bench['xi_dc']:.3f} V  xs min {bench['xs_min']:.3f} V  idd {bench['idd'] * 1e9:.1f} nA")


class Benches:
    """The regulator and core benches at one corner and code, around the start-up operating point."""

    def __init__(self, setup, code, op, passive, network, curve, ratio):
        self.setup = setup
        self.code = code
        self.op = op
        self.passive = passive
        self.network = network
        self.bias = curve
        self.ratio = ratio
        self.start = {"amplitude": 0.0, "vbcore": op["vbcore_dc"], "xo_dc": op["xo_dc"], "xg_dc": op["xg_dc"],
                      "xi_dc": op["xi_dc"]}

    def point(self, amplitude, previous):
        reg = regulator(self.setup, self.code, self.op, self.bias, amplitude)
        bench = core(self.setup, self.code, self.op, self.network, amplitude, reg["vbcore"], self.ratio, previous)
        rneg = rneg_at(self.passive, bench["gm"], bench["gxi"])
        print(_row_text(amplitude, reg, bench, rneg))
        return amplitude, reg, bench, rneg

    @staticmethod
    def state(row):
        return {"amplitude": row[0], "vbcore": row[1]["vbcore"], "xo_dc": row[2]["xo_dc"], "xg_dc": row[2]["xg_dc"],
                "xi_dc": row[2]["xi_dc"]}


def bracket(benches, rows, esr):
    """Rows that bracket the crossing of esr, from the grid, by halving below it, then refined."""
    rows = list(rows)
    if not rows or rows[-1][3] >= esr:
        for amplitude in AMPLITUDES:
            if rows and amplitude <= rows[-1][0]:
                continue
            rows.append(benches.point(amplitude, benches.state(rows[-1]) if rows else benches.start))
            if rows[-1][3] < esr:
                break

    # a crossing below the first grid point is bracketed by halving towards zero
    while rows[0][3] < esr:
        amplitude = rows[0][0] / 2
        if amplitude < LOWEST_AMPLITUDE:
            raise measure.MeasureError(f"the negative resistance is below {esr:g} ohm down to {rows[0][0]:g} V")
        rows.insert(0, benches.point(amplitude, benches.start))
    if rows[-1][3] >= esr:
        raise measure.MeasureError(f"the negative resistance stays above {esr:g} ohm up to {rows[-1][0]:g} V")

    # points at the interpolated crossing, since the regulator bends the curve sharply
    for _ in range(REFINE):
        amplitudes = [row[0] for row in rows]
        resistances = [row[3] for row in rows]
        guess = measure.equilibrium(amplitudes, resistances, esr)
        upper = min(row[0] for row in rows if row[0] > guess)
        lower = max((row for row in rows if row[0] < guess), key=lambda row: row[0])
        # keep each new point inside the bracket, so that a knee in the curve still closes it
        guess = min(max(guess, lower[0] + 0.1 * (upper - lower[0])), upper - 0.1 * (upper - lower[0]))
        row = benches.point(guess, benches.state(lower))
        rows = sorted(rows + [row], key=lambda row: row[0])
        if abs(row[3] - esr) < 0.2 * esr:
            break
    return rows


def solve(setup, code, esr):
    """Rneg(A) of the core under the regulator, and the amplitude where it falls to esr."""
    op, y = operating_point(setup, code)
    _, passive = operating_point(setup, code, core_off=True)
    solution = Solution(op, y, passive, None, [], 0.0)
    startup = solution.startup_rneg
    if startup < esr:
        print(f"* start-up negative resistance {startup / 1e3:.4g} kohm is below the ESR: the crystal cannot start")
        return solution
    benches = open_loop_benches(setup, code, op, y, passive, esr)
    rows = bracket(benches, [], esr)
    amplitudes = [row[0] for row in rows]
    resistances = [row[3] for row in rows]
    return Solution(op, y, passive, benches.ratio, rows, measure.equilibrium(amplitudes, resistances, esr), benches)


def open_loop_benches(setup, code, op, y, passive, esr):
    """The regulator and core benches at one code, with XO's swing set for a crystal of this ESR."""
    _, network = operating_point(setup, code, core_off=True, open_loop=True)
    curve = bias_curve(setup, code, op)

    # XO's swing against XI's at the transconductance that just pays the crystal's loss
    gm_loss = optimize.brentq(lambda gm: rneg_at(passive, gm) - esr, 0.0, y[2].real)
    y_loss = admittance.with_core_current(passive, gm_loss)
    v1 = admittance.xi_per_arm_current(*y_loss)
    ratio = abs((v1 + admittance.arm_impedance(*y_loss)) / v1)
    return Benches(setup, code, op, passive, network, curve, ratio)


def smallest_amplitude(setup, code, esr):
    """The describing function's Rneg at its smallest amplitude at one code, from its own open-loop
    benches and equations, and the AC of the whole macro at start-up bias at that code."""
    op, y = operating_point(setup, code)
    _, passive = operating_point(setup, code, core_off=True)
    benches = open_loop_benches(setup, code, op, y, passive, esr)
    row = benches.point(LOWEST_AMPLITUDE, benches.start)
    return row[3], admittance.arm_impedance(*y).real


def split_top():
    """The top as hooxal_split, each instance on a supply of its own (vdd_NAME), in the top's order."""
    header, lines = top_instances()
    instances = [line.split() for line in lines]
    if any(words[1] != "vdd" for words in instances):
        raise spice.SimulationError("an instance of the top does not take vdd as its first port")
    names = [words[0].lower() for words in instances]
    ports = header.split()[3:]
    body = [" ".join([words[0], f"vdd_{words[0].lower()}"] + words[2:]) for words in instances]
    header = ".subckt hooxal_split " + " ".join([f"vdd_{name}" for name in names] + ports)
    return names, "\n".join([header] + body + [".ends hooxal_split"])


def supply_by_block(setup, code, vbcore):
    """Each block's supply current at DC with vbcore held at its value in oscillation, in nA.

    M2 sets M1's mean current, so the core's DC current is its mean in oscillation; the regulator's
    and the squarer's depend on the swing and are taken from their own benches.
    """
    names, top = split_top()
    supplies = "\n".join(f"V{name} vdd_{name} 0 {{vdd}}" for name in names)
    ports = " ".join(f"vdd_{name}" for name in names)
    deck = setup.preamble("* supply current by block at the equilibrium core bias") + f"""
{top}
{supplies}
{trim_sources(code)}
Xdut {ports} 0 xi xo trim0 trim1 trim2 trim3 trim4 trim5 clk hooxal_split
Cclk clk 0 50f
Vdd vdd 0 {{vdd}}
Xboard xi xo vdd 0 board
Xc0 xo xi crystal_static
Vhold xdut.vbcore 0 {vbcore:.6g}
{REFERENCE_PROBE}
.control
{REFERENCE_CHECK}
""" + "\n".join(f"let {name}_na = -i(V{name})*1e9\nprint {name}_na" for name in names) + """
.endc
"""
    found = spice.run(setup, "supply_by_block", deck, [f"{name}_na" for name in names])
    return {name: found[f"{name}_na"] for name in names}
