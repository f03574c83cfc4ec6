"""Period jitter of the clock, an estimate from .noise.

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the macro is
taken at its steady bias and its noise is carried to the clock's edges in two ways.

Through the crystal, the open-circuit noise voltage across the terminals of the removed motional arm
lies in series with the arm. In steady oscillation the core's large-signal loss just pays the ESR,
so nothing restores the phase, and the arm turns that voltage into a current through its reactance
L1 (w^2 - w0^2) / w. Only the part in quadrature with the carrier moves its zero crossings. The
ESR's own thermal noise adds in the same way.

At the squarer, its own noise at the first stage (XI held, the input at the trip level it re-centres
to) and the macro's broadband noise on XI through the squarer's gain are each divided by XI's slope
2 pi f A at the crossing.

A period is the difference of two crossings one period apart, so every density is weighted by
4 sin^2(pi f T). Noise that the swing itself modulates is left out, and the core's small-signal gm
at its steady bias stands in for its large-signal gm.
"""

import math
import re

import numpy as np

from . import crystal, describing, measure, spice

FREQ = crystal.F_NOMINAL
PERIOD = 1 / FREQ
OMEGA = 2 * math.pi * FREQ
BOLTZMANN = 1.380649e-23
POINTS_PER_DECADE = 50
START = 1.0
STOP = 1e9
# below SPLIT the weights are taken on a fine linear grid, above it their mean over a cycle of f T
SPLIT = 64 * FREQ
FINE_STEP = FREQ / 256
# the hold passes DC alone, so the bias's own noise on vbcore still reaches M2
HOLD_HENRY = 1e6
TRIP_OFFSET = 5e-3
# the second operating point converges afresh, so it may move within the solver's tolerance
IDD_SHIFT = 1e-4
POLY_RESISTOR = "sky130_fd_pr__res_xhigh_po"
SPECTRA = ("jitter_arm.txt", "jitter_pin.txt", "jitter_squarer.txt")


# noise-weighting integrals

def spectrum(freq, density):
    """A noise spectrum as arrays, checked: frequencies rising, densities finite and positive."""
    freq = np.asarray(freq, dtype=float)
    density = np.asarray(density, dtype=float)
    if freq.ndim != 1 or freq.shape != density.shape or len(freq) < 10:
        raise measure.MeasureError("a spectrum needs equal 1-d arrays of ten points or more")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(density))):
        raise measure.MeasureError("a spectrum holds values that are not numbers")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise measure.MeasureError("the frequencies of a spectrum must be positive and rise")
    if np.any(density <= 0):
        raise measure.MeasureError("a noise density is zero or negative")
    if freq[0] > FREQ / 10 or freq[-1] < 2 * SPLIT:
        raise measure.MeasureError(f"a spectrum must span {FREQ / 10:g} to {2 * SPLIT:g} Hz, "
                                   f"not {freq[0]:g} to {freq[-1]:g} Hz")
    return freq, density


def _fine(freq, density):
    """The density up to SPLIT on a fine linear grid joined with its own points, interpolated in log-log."""
    grid = np.union1d(np.arange(freq[0], SPLIT, FINE_STEP), freq[freq < SPLIT])
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(density)))
    return grid, values


def _coarse(freq, density):
    above = freq >= SPLIT
    grid = np.concatenate([[SPLIT], freq[above]])
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(density)))
    return grid, values


def edge_jitter(freq, density, slope):
    """Period jitter of crossings of a signal with the given slope, under additive noise (V/rtHz)."""
    freq, density = spectrum(freq, density)
    if not slope > 0:
        raise measure.MeasureError(f"the slope at the crossing must be positive, not {slope!r}")
    grid, values = _fine(freq, density)
    low = np.trapezoid(values ** 2 * 4 * np.sin(np.pi * grid * PERIOD) ** 2, grid)
    grid, values = _coarse(freq, density)
    high = np.trapezoid(values ** 2 * 2, grid)
    return math.sqrt(low + high) / slope


def arm_jitter(freq, density, current, inductance):
    """Period jitter of the arm current's crossings, for a noise voltage (V/rtHz) in series with the arm.

    The noise current is the voltage over the arm's reactance L (w^2 - w0^2) / w at zero net
    resistance, and it moves the crossings of the arm current, whose slope there is w0 times its
    peak. 4 sin^2(pi f T) over the reactance squared is written with sinc, which stays finite at f0.
    """
    freq, density = spectrum(freq, density)
    if not (current > 0 and inductance > 0):
        raise measure.MeasureError(f"the arm current and L1 must be positive, not {current!r} and {inductance!r}")
    grid, values = _fine(freq, density)
    ratio = grid / (grid + FREQ)
    weight = (PERIOD * np.sinc((grid - FREQ) * PERIOD) * ratio / inductance) ** 2
    low = np.trapezoid(values ** 2 * weight, grid)
    grid, values = _coarse(freq, density)
    ratio = grid / (grid + FREQ)
    weight = (ratio / inductance) ** 2 / (2 * np.pi ** 2 * (grid - FREQ) ** 2)
    high = np.trapezoid(values ** 2 * weight, grid)
    return math.sqrt(low + high) / (OMEGA * current)


def crossing_slope(amplitude):
    """XI's slope at its mean, V/s."""
    return OMEGA * amplitude


def arm_current(amplitude, z_re, z_im):
    """Peak arm current for XI's amplitude, from XI's voltage per unit arm current."""
    z_xi = math.hypot(z_re, z_im)
    if not (math.isfinite(z_xi) and z_xi > 0):
        raise measure.MeasureError(f"XI per arm current reads {z_re!r} + j {z_im!r} ohm")
    return amplitude / z_xi


def thermal_density(resistance, temp):
    """Thermal noise voltage of a resistor, V/rtHz."""
    return math.sqrt(4 * BOLTZMANN * (temp + 273.15) * resistance)


# poly resistors under the macro

def _statements(text):
    """The lines of a netlist in lower case, continuations joined and comments left out."""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subcircuits(texts):
    """Every .subckt of the netlists: name to (ports, instance lines)."""
    found = {}
    current = None
    for text in texts:
        for line in _statements(text):
            words = line.split()
            if words[0] == ".subckt":
                ports = [word for word in words[2:] if "=" not in word]
                current = (words[1], ports, [])
            elif words[0] == ".ends" and current:
                found[current[0]] = current[1:]
                current = None
            elif current and words[0].startswith("x"):
                current[2].append(line)
    return found


def _instance(line):
    words = line.split()
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise spice.SimulationError(f"an instance without nodes: {line}")
    return words[0], plain[:-1], plain[-1]


def poly_resistors(cells, path="xdut", top="hooxal", nets=None):
    """Every res_xhigh_po under an instance of top: its two terminal nets and its head resistor.

    The kit models the body of res_xhigh_po as a resistor whose value is an expression of its
    voltages, which ngspice keeps silent in .noise; the heads alone make noise.
    """
    if top not in cells:
        raise spice.SimulationError(f"no subcircuit {top} in the netlists")
    ports, lines = cells[top]
    if nets is None:
        line = next(line for line in _statements(describing.whole_circuit(describing.CODE)) if line.startswith(path))
        nets = dict(zip(ports, _instance(line)[1]))

    def net(node):
        if node in nets:
            return nets[node]
        return "0" if node in ("0", "gnd") else f"{path}.{node}"

    found = []
    for line in lines:
        name, nodes, cell = _instance(line)
        here = f"{path}.{name}"
        if cell.startswith(POLY_RESISTOR):
            a, b = net(nodes[0]), net(nodes[1])
            if a != b:
                head = f"r.{here}.rend1" if cell == POLY_RESISTOR else f"r.{here}.x0.rend1"
                found.append((a, b, head))
        elif cell in cells:
            inner = cells[cell][0]
            if len(inner) != len(nodes):
                raise spice.SimulationError(f"{here}: {len(nodes)} nodes for the {len(inner)} ports of {cell}")
            found += poly_resistors(cells, here, cell, {port: net(node) for port, node in zip(inner, nodes)})
    return found


def netlists(setup):
    """The cells as simulated and the top level."""
    return [setup.netlist.read_text(), (spice.ROOT / "top" / "hooxal.spice").read_text()]


# decks

def _voltage(node):
    return "0" if node == "0" else f"v({node})"


def _restore_poly_noise(poly):
    """Elements and control lines that give every poly body its thermal noise back.

    Each body gets a resistor of its own value beside it and a noiseless conductance of the same
    value with the opposite sign, so the operating point stays exactly as it was.
    """
    elements, control = [], []
    for index, (a, b, head) in enumerate(poly):
        elements.append(f"Rpoly{index} {a} {b} 1")
        elements.append(f"Gpoly{index} {a} {b} {a} {b} -1")
        control.append(f"let rpoly{index} = ({_voltage(a)} - {_voltage(b)})/@{head}[i]")
        control.append(f"let gpoly{index} = -1/rpoly{index}")
        control.append(f"alter Rpoly{index} resistance = $&rpoly{index}")
        control.append(f"alter Gpoly{index} gain = $&gpoly{index}")
    control.append("print " + " ".join(f"rpoly{index}" for index in range(len(poly))))
    return "\n".join(elements), "\n".join(control)


def _macro(setup, code, vbcore, title, poly):
    elements, _ = _restore_poly_noise(poly)
    return setup.preamble(title) + f"""
{describing.whole_circuit(code)}
Xc0 xo xi crystal_static
Vhold hold 0 {vbcore:.6g}
Lhold hold xdut.vbcore {HOLD_HENRY:g}
{describing.REFERENCE_PROBE}
{elements}
.options sparse
"""


def _bias(poly):
    """Control lines: the operating point, the reference checked, the poly noise restored and checked."""
    _, restore = _restore_poly_noise(poly)
    return f"""set num_threads=1
unset sqrnoise
op
let idd_before = -i(Vdd)
set idd_before = "$&idd_before"
{restore}
{describing.REFERENCE_CHECK}
let idd_shift = abs(-i(Vdd) - $idd_before)/$idd_before
let xi_dc = v(xi)
let xo_dc = v(xo)
let vbcore_dc = v(xdut.vbcore)
print iref_na idd_shift xi_dc xo_dc vbcore_dc"""


def _noise(output, source, path, poly=()):
    lines = []
    if poly:
        # a short run with a summary at every point, since only that keeps each device's total
        lines.append(f"noise {output} {source} dec 5 1k 1meg 1")
        lines.append("let poly_noise_v = 0")
        lines += [f"let poly_noise_v = poly_noise_v + onoise_total_rpoly{index}^2" for index in range(len(poly))]
        lines.append("let poly_noise_v = sqrt(poly_noise_v)")
        lines.append("print poly_noise_v")
    lines += [f"noise {output} {source} dec {POINTS_PER_DECADE} {START:g} {STOP:g}",
              "setplot previous", f"wrdata {path} onoise_spectrum inoise_spectrum"]
    return "\n".join(lines)


def loop_deck(setup, code, vbcore, poly):
    """The macro at its steady bias, the arm removed: XI per arm current, the arm's noise voltage and XI's noise."""
    return _macro(setup, code, vbcore, "* jitter estimate: noise across the arm and on XI", poly) + f"""
Iarm xo xi dc 0 ac 1
.control
{_bias(poly)}
ac lin 1 {FREQ} {FREQ}
let zxi_re = real(v(xi))
let zxi_im = imag(v(xi))
print zxi_re zxi_im
alter Iarm acmag=0
{_noise("v(xo,xi)", "Iarm", SPECTRA[0], poly)}
{_noise("v(xi)", "Iarm", SPECTRA[1])}
.endc
"""


def edge_deck(setup, code, vbcore, xi_dc, poly):
    """The macro at its steady bias with XI held: the squarer's own noise at its first stage."""
    return _macro(setup, code, vbcore, "* jitter estimate: the squarer at its trip level", poly) + f"""
Vxi xi 0 dc {xi_dc:.6g} ac 1
.control
{_bias(poly)}
let trip_offset = v(xdut.xsquarer.gate1) - v(xdut.xsquarer.trip)
print trip_offset
ac lin 1 {FREQ} {FREQ}
let gain_re = real(v(xdut.xsquarer.out1))
let gain_im = imag(v(xdut.xsquarer.out1))
print gain_re gain_im
{_noise("v(xdut.xsquarer.out1)", "Vxi", SPECTRA[2], poly)}
.endc
"""


BIAS_VALUES = ["iref_na", "idd_shift", "xi_dc", "xo_dc", "vbcore_dc"]


def _resistances(poly):
    return [f"rpoly{index}" for index in range(len(poly))]


def _checked_bias(found, vbcore, poly, name):
    if not found["poly_noise_v"] > 0:
        raise spice.SimulationError(f"{name}: the poly resistors make no noise")
    if found["idd_shift"] > IDD_SHIFT:
        raise spice.SimulationError(f"{name}: the restored poly noise moved the supply current by {found['idd_shift']:.3g}")
    if "trip_offset" in found and abs(found["trip_offset"]) > TRIP_OFFSET:
        raise spice.SimulationError(f"{name}: the squarer's input sits {found['trip_offset'] * 1e3:.2f} mV from its trip level")
    bad = [index for index in range(len(poly)) if not found[f"rpoly{index}"] > 0]
    if bad:
        raise spice.SimulationError(f"{name}: poly resistor {poly[bad[0]][2]} reads {found[f'rpoly{bad[0]}']:.4g} ohm")
    if abs(found["vbcore_dc"] - vbcore) > 1e-3:
        raise spice.SimulationError(f"{name}: vbcore sits at {found['vbcore_dc']:.4f} V, not at {vbcore:.4f} V")


def solver_check(log, name):
    """Raise unless every analysis of the log ran on the sparse solver, since KLU breaks .noise."""
    solvers = re.findall(r"using (\S+)[^\n]* as direct linear solver", log, re.I)
    if not solvers or any(solver.lower() != "sparse" for solver in solvers):
        raise spice.SimulationError(f"{name}: .noise must run on the sparse solver, not {', '.join(solvers) or 'an unnamed one'}")


def read_spectrum(path):
    """A wrdata file of onoise_spectrum and inoise_spectrum: frequency, output and input-referred density."""
    freq, (output, source) = spice.read_table(path, 2)
    freq, output = spectrum(freq, output)
    return freq, output, spectrum(freq, source)[1]


def combine(parts):
    """Independent parts added in power."""
    return math.sqrt(sum(value ** 2 for value in parts.values()))


def estimate(setup, code, vbcore, amplitude, esr=crystal.ESR_MAX):
    """Period jitter of clk in ps rms, an estimate: its parts and their total in power.

    vbcore is the core bias at the describing-function equilibrium and amplitude XI's peak there.
    """
    if not (amplitude > 0 and 0 < vbcore < setup.vdd):
        raise measure.MeasureError(f"no steady oscillation to estimate at: A {amplitude!r} V, vbcore {vbcore!r} V")
    poly = poly_resistors(subcircuits(netlists(setup)))
    if not poly:
        raise spice.SimulationError(f"no {POLY_RESISTOR} under the macro, so the poly noise check has nothing to check")

    loop = spice.run(setup, "jitter_loop", loop_deck(setup, code, vbcore, poly),
                     BIAS_VALUES + _resistances(poly) + ["zxi_re", "zxi_im", "poly_noise_v"])
    _checked_bias(loop, vbcore, poly, "jitter_loop")
    solver_check((setup.folder / "jitter_loop.log").read_text(), "jitter_loop")
    freq, arm_density, _ = read_spectrum(setup.folder / SPECTRA[0])
    pin_freq, xi_density, _ = read_spectrum(setup.folder / SPECTRA[1])

    edge = spice.run(setup, "jitter_edge", edge_deck(setup, code, vbcore, loop["xi_dc"], poly),
                     BIAS_VALUES + _resistances(poly) + ["trip_offset", "gain_re", "gain_im", "poly_noise_v"])
    _checked_bias(edge, vbcore, poly, "jitter_edge")
    solver_check((setup.folder / "jitter_edge.log").read_text(), "jitter_edge")
    edge_freq, out_density, in_density = read_spectrum(setup.folder / SPECTRA[2])
    if not (np.allclose(pin_freq, freq) and np.allclose(edge_freq, freq)):
        raise measure.MeasureError("the noise runs do not share one frequency grid")

    current = arm_current(amplitude, loop["zxi_re"], loop["zxi_im"])
    slope = crossing_slope(amplitude)
    gain = math.hypot(edge["gain_re"], edge["gain_im"])
    if not gain > 1:
        raise measure.MeasureError(f"the squarer's first stage has a gain of {gain:.4g} at f0")
    shape = out_density / in_density / gain

    parts = {
        "core": arm_jitter(freq, arm_density, current, crystal.L1),
        "crystal": arm_jitter(freq, np.full(len(freq), thermal_density(esr, setup.temp)), current, crystal.L1),
        "pin": edge_jitter(freq, xi_density * shape, slope),
        "squarer": edge_jitter(freq, out_density / gain, slope),
    }
    result = {key: value * 1e12 for key, value in parts.items()}
    result["total"] = combine(result)
    result["arm_current_ua"] = current * 1e6
    result["squarer_gain"] = gain
    result["trip_offset_mv"] = edge["trip_offset"] * 1e3
    for key, value in result.items():
        if key != "trip_offset_mv" and not (math.isfinite(value) and value > 0):
            raise measure.MeasureError(f"the jitter estimate's {key} is {value!r}")
    return result


def report(result):
    for key in ("core", "crystal", "pin", "squarer"):
        print(f"jitter_estimate_{key}_ps = {result[key]:.4g}")
    print(f"jitter_estimate_ps = {result['total']:.4g}")
