"""The pins' admittance at every trim code, by AC of the whole macro with the core switched off."""

import re

import numpy as np

from . import describing, spice

CODES = 64
OMEGA = 2 * np.pi * describing.FREQ
ROW = re.compile(r"^drive([12])\s+(\d+)((?:\s+\S+){4})\s*$", re.M)


def _code_block(setup, code):
    lines = [f"alter Vtrim{bit} dc = {setup.vdd if (code >> bit) & 1 else 0}" for bit in range(6)]
    lines += [
        "op",
        "let iref_na = i(Vprobe)*1e9",
        "if iref_na lt 5",
        f'  echo "Error: the reference has not started at code {code}"',
        "end",
        "alter Vs1 acmag=1",
        "alter Vs2 acmag=0",
        f"ac lin 1 {describing.FREQ} {describing.FREQ}",
        "let y11_re = real(-i(Vs1))",
        "let y11_im = imag(-i(Vs1))",
        "let y21_re = real(-i(Vs2))",
        "let y21_im = imag(-i(Vs2))",
        f'echo "drive1 {code} $&y11_re $&y11_im $&y21_re $&y21_im"',
        "alter Vs1 acmag=0",
        "alter Vs2 acmag=1",
        f"ac lin 1 {describing.FREQ} {describing.FREQ}",
        "let y12_re = real(-i(Vs1))",
        "let y12_im = imag(-i(Vs1))",
        "let y22_re = real(-i(Vs2))",
        "let y22_im = imag(-i(Vs2))",
        f'echo "drive2 {code} $&y12_re $&y12_im $&y22_re $&y22_im"',
        "destroy all",
    ]
    return "\n".join(lines)


def deck(setup):
    """One run that steps the trim sources through every code, with an operating point and two AC solves each.

    vbcore is held at vdd, so M1 and M2 carry no current and the network is the one to which the
    core's own admittance is added. The banks, their holders and their switch drivers work as in
    the macro, from the macro's own reference.
    """
    blocks = "\n".join(_code_block(setup, code) for code in range(CODES))
    return setup.preamble("* pin admittance at every trim code, core off") + f"""
{describing.whole_circuit(0)}
Voff xdut.vbcore 0 {{vdd}}
{describing.REFERENCE_PROBE}
{describing.PIN_DRIVES}
.control
{blocks}
let swept = {CODES}
print swept
.endc
"""


def parse(log):
    """The Y parameters (y11, y12, y21, y22) of every code from a log, in code order.

    Each code prints one line for the drive at XI (y11, y21) and one for the drive at XO (y12, y22),
    each exactly once.
    """
    found = {}
    for match in ROW.finditer(log):
        key = (int(match[2]), int(match[1]))
        try:
            values = [float(word) for word in match[3].split()]
        except ValueError:
            raise spice.SimulationError(f"code {key[0]}: a Y parameter is not a number") from None
        if key in found:
            raise spice.SimulationError(f"code {key[0]} is printed twice")
        if not np.all(np.isfinite(values)):
            raise spice.SimulationError(f"code {key[0]}: a Y parameter is not finite")
        found[key] = [complex(values[0], values[1]), complex(values[2], values[3])]
    missing = sorted({code for code in range(CODES) for drive in (1, 2) if (code, drive) not in found})
    if missing:
        raise spice.SimulationError(f"no Y parameters for codes {missing[:4]}{'...' if len(missing) > 4 else ''}")
    return [(found[(code, 1)][0], found[(code, 2)][0], found[(code, 1)][1], found[(code, 2)][1])
            for code in range(CODES)]


class Pins:
    """Each pin's capacitance and conductance to ground and between the pins, per code, from Y."""

    def __init__(self, y):
        y11, y12, y21, y22 = (np.array([row[k] for row in y]) for k in range(4))
        self.y = y
        self.c_between = -y12.imag / OMEGA
        self.c_xi = (y11.imag + y12.imag) / OMEGA
        self.c_xo = (y22.imag + y12.imag) / OMEGA
        self.g_xi = (y11 + y12).real
        self.g_xo = (y22 + y12).real

    def shifted(self, xi, xo):
        """The same pins with a fixed capacitance added to each, such as the core's at its bias."""
        other = Pins.__new__(Pins)
        other.y = self.y
        other.c_between = self.c_between
        other.c_xi = self.c_xi + xi
        other.c_xo = self.c_xo + xo
        other.g_xi = self.g_xi
        other.g_xo = self.g_xo
        return other


def pins(setup):
    log = _run(setup)
    return Pins(parse(log))


def _run(setup):
    spice.run(setup, "pins", deck(setup), ["swept"])
    return (setup.folder / "pins.log").read_text()
