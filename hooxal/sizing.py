"""Corner sizing of the core and its bias by differential evolution over operating-point and AC benches."""

import argparse
import math
import os
import queue
import re
import subprocess
import sys
import threading
import time
import tomllib
from dataclasses import dataclass
from multiprocessing import Pool, util
from pathlib import Path

from scipy import optimize

from . import spice

ROOT = spice.ROOT
FOLDER = ROOT / "build" / "sizing"
NETLISTS = ROOT / "build" / "xschem"
TOP = ROOT / "top" / "hooxal.spice"
LIMITS = ROOT / "signoff" / "hooxal.limits.toml"
CELLS = ("xo_bias", "xo_core", "xo_amp_reg", "xo_cap_bank", "xo_squarer")
FREQ = 32768
CODES = (0, 63)
GRID = 0.01
AREA_TARGET = 2500.0
AREA_UNIT = 100.0
FAILED_COST = 1e3
STARTED_NA = 5.0
SEED = 1
REPLY_SECONDS = 600
SENTINEL = "sizing-reply-done"


@dataclass(frozen=True)
class Parameter:
    name: str
    field: str
    devices: tuple
    low: float
    high: float

    def cells(self):
        return sorted({cell for cell, _ in self.devices})


@dataclass(frozen=True)
class Measure:
    name: str
    unit: str
    minimum: float = None
    maximum: float = None

    def margin(self, value):
        """Distance inside the nearer bound, normalised by that bound; negative outside."""
        if not math.isfinite(value):
            raise spice.SimulationError(f"{self.name} is not a number")
        margins = []
        if self.minimum is not None:
            margins.append((value - self.minimum) / abs(self.minimum))
        if self.maximum is not None:
            margins.append((self.maximum - value) / abs(self.maximum))
        return min(margins)

    def penalty(self, value):
        return max(0.0, -self.margin(value))

    def bound(self):
        if self.minimum is not None and self.maximum is not None:
            return f"{self.minimum:g} to {self.maximum:g}"
        if self.minimum is not None:
            return f">= {self.minimum:g}"
        return f"<= {self.maximum:g}"


PARAMETERS = (
    Parameter("m1_w", "W", (("xo_core", "XM1"),), 2.0, 10.0),
    Parameter("m1_l", "L", (("xo_core", "XM1"),), 0.5, 2.0),
    # the regulator's diode is a ninth M2 unit, so it keeps the units' length
    Parameter("m2_l", "L", tuple(("xo_core", f"XM2{unit}") for unit in "abcdefgh") + (("xo_core", "XMbd"),),
              2.0, 8.0),
    Parameter("res_l", "L", tuple(("xo_bias", f"XR{segment}") for segment in range(1, 5)), 90.0, 150.0),
    # the kit bins nfet_01v8 up to L 20.2 um, and below L 10 the follower would carry more than a
    # fifth of the reference, which lets XO's swing through to Rf
    Parameter("sink_l", "L", (("xo_core", "XMfs"), ("xo_core", "XMrs")), 10.0, 20.0),
)

MEASURES = (
    # twice the 90 kohm limit (three times the worst-case ESR), to leave room for the extracted
    # core's wiring and for mismatch
    Measure("rneg_code0_kohm", "kohm", minimum=180.0),
    Measure("rneg_code63_kohm", "kohm", minimum=180.0),
    # M1's drain current at start-up bias. Below 150 nA the start-up time nears the 1 s stretch
    # row (130 nA gave 1.006 s by the describing function). The reference follows n UT ln K / R,
    # and fast_hot puts 70 C and low resistors together, so the current spans a factor of about
    # 1.9 across the corners; above 400 nA M1 at W/L 5 leaves weak inversion.
    Measure("core_na", "nA", minimum=150.0, maximum=400.0),
    # every other bias in the macro is scaled from the reference, so it is held near the spread
    # that the other blocks were designed for (23 to 43 nA across the corners)
    Measure("iref_na", "nA", minimum=20.0, maximum=45.0),
    # M1 and M2 saturate at about 4 UT in weak inversion. XO sits one M1 Vgs and one follower Vgs
    # above vss at start-up and falls with M1's gate DC as the amplitude grows, so the low side
    # keeps 0.25 V.
    Measure("xo_above_vss_v", "V", minimum=0.25),
    Measure("xo_below_vdd_v", "V", minimum=0.2),
    # the follower's sink saturates at about 4 UT, with 50 mV for its share of XO's swing
    Measure("xs_above_vss_v", "V", minimum=0.15),
)

PRINTED = ("vdd_v", "iref_na", "core_na", "xo_v", "xs_v", "rneg_code0_kohm", "iref63_na", "rneg_code63_kohm")
PROMPT = re.compile(r"^(?:ngspice \d+ -> )+")
ESCAPE = re.compile(r"\x1b\[[0-9;]*[A-Za-z]")
FAILED_OP = re.compile(r"transient op|no convergence", re.I)


# netlists

def read_netlist(folder, cell):
    path = Path(folder) / f"{cell}.spice"
    if not path.is_file():
        raise spice.SimulationError(f"{path} does not exist; run make netlists")
    return path.read_text().replace("\n+", " ")


def instances(text):
    return {line.split()[0].lower(): line for line in text.splitlines() if line[:1] in "xX"}


def field(line, name):
    match = re.search(rf"\s{name}=(\S+)", line, re.I)
    if not match:
        raise spice.SimulationError(f"no {name}= in {line.split()[0]}")
    return match[1]


def present_sizes(netlists=NETLISTS):
    """The sizes that the schematics hold now. A group whose devices disagree is refused."""
    sizes = {}
    for parameter in PARAMETERS:
        found = set()
        for cell, device in parameter.devices:
            line = instances(read_netlist(netlists, cell)).get(device.lower())
            if line is None:
                raise spice.SimulationError(f"{device} is not in {cell}")
            found.add(spice.number(field(line, parameter.field)))
        if len(found) != 1:
            raise spice.SimulationError(f"{parameter.name}: the devices disagree ({sorted(found)})")
        sizes[parameter.name] = found.pop()
    return sizes


def parametrised(cell, text):
    """The leaf netlist with its sized devices taking W or L from .subckt parameters."""
    own = [parameter for parameter in PARAMETERS if cell in parameter.cells()]
    devices = instances(text)
    defaults = []
    for parameter in own:
        first = next(device for owner, device in parameter.devices if owner == cell)
        defaults.append(f"{parameter.name}={spice.number(field(devices[first.lower()], parameter.field)):g}")

    lines = [f"* written by hooxal.sizing from {cell}.spice"]
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("**") or line.startswith("*.") or words[0].lower() == ".end":
            continue
        if words[0].lower() == ".subckt" and defaults:
            line += " params: " + " ".join(defaults)
        for parameter in own:
            if words[0] in {device for owner, device in parameter.devices if owner == cell}:
                line = re.sub(rf"(\s){parameter.field}=\S+", rf"\g<1>{parameter.field}={{{parameter.name}}}", line,
                              count=1)
        lines.append(line)
    return "\n".join(lines) + "\n"


def area(values, netlists=NETLISTS, top=TOP):
    """W L of every transistor and resistor in the macro at the given sizes, in um2. MIM is left out."""
    copies = {}
    for line in Path(top).read_text().splitlines():
        words = line.split()
        if words and words[0][:1] in "xX" and words[-1] in CELLS:
            copies[words[-1]] = copies.get(words[-1], 0) + 1
    if sorted(copies) != sorted(CELLS):
        raise spice.SimulationError(f"{top} holds {sorted(copies)}, not every cell")

    total = 0.0
    for cell, count in copies.items():
        for line in instances(parametrised(cell, read_netlist(netlists, cell))).values():
            model = next((word for word in line.split() if word.startswith("sky130_fd_pr__")), None)
            if model is None:
                raise spice.SimulationError(f"{line.split()[0]} in {cell} is not a kit device")
            if "cap_mim" in model:
                continue
            if "res_" in model:
                width = float(re.search(r"_(\d+p\d+)$", model)[1].replace("p", "."))
            elif "fet" in model:
                width = size(field(line, "W"), values)
            else:
                raise spice.SimulationError(f"{line.split()[0]} in {cell} is neither a transistor nor a resistor")
            total += count * width * size(field(line, "L"), values)
    return total


def size(word, values):
    name = word.strip("{}")
    return values[name] if name in values else spice.number(word)


# corners and decks

def corners(limits=LIMITS):
    with open(limits, "rb") as handle:
        found = tomllib.load(handle).get("corner", [])
    if not found:
        raise spice.SimulationError(f"no corners in {limits}")
    return found


def kit():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise spice.SimulationError("PDK_ROOT is not set")
    return Path(root) / "sky130A" / "libs.tech" / "combined"


def header(corner, models):
    """The corner's model lines, as the sign-off tool writes them."""
    process = corner["process"]
    res = corner.get("res", "typical")
    cap = corner.get("cap", "typical")
    nominal = {"typical": "nom"}
    files = [f"continuous/parameters_fet_{process}", f"continuous/parameters_res_{nominal.get(res, res)}",
             f"continuous/parameters_cap_{nominal.get(cap, cap)}"]
    files += [f"continuous/models_{kind}" for kind in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += [f"corners/{process}", f"corners/{process}/specialized_cells", f"rescap/res_{res}__cap_{cap}",
              f"rescap/res_{res}__cap_{cap}__lin"]
    lines = [f".param {name}={value}" for name, value in
             (("MC_MM_SWITCH", 0), ("MC_PR_SWITCH", 0), ("corner_factor", 1), ("process_mc_factor", 1),
              ("mismatch_factor", 1))]
    lines += [f".include {Path(models) / name}.spice" for name in files]
    lines += [f".temp {corner['temp']}", f".param vdd={corner['vdd']}"]
    return "\n".join(lines)


def deck(corner, models, cells):
    trims = "\n".join(f"Vtrim{bit} trims{bit} 0 dc 0\nRtrim{bit} trims{bit} trim{bit} 10k" for bit in range(6))
    includes = "\n".join(f".include {Path(cells) / cell}.spice" for cell in CELLS)
    return f"""* hooxal sizing at {corner['name']}
{header(corner, models)}
{includes}
.include {TOP}
.include {ROOT / "benches" / "crystal.spice"}
.include {ROOT / "benches" / "board.spice"}
Vdd vdd 0 {{vdd}}
{trims}
Xdut vdd 0 xi xo trim0 trim1 trim2 trim3 trim4 trim5 clk hooxal
Cclk clk 0 50f
Xboard xi xo vdd 0 board
Xc0 xo xi crystal_static
Vprobe vdd probe 0
XMprobe probe xdut.vbn 0 0 sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Iarm xo xi dc 0 ac 1
.end
"""


def prepare(folder=FOLDER, netlists=NETLISTS):
    """Parametrised leaf netlists, one deck a corner and the ngspice settings, in the run folder."""
    models = kit()
    cells = Path(folder) / "cells"
    cells.mkdir(parents=True, exist_ok=True)
    for cell in CELLS:
        (cells / f"{cell}.spice").write_text(parametrised(cell, read_netlist(netlists, cell)))
    for corner in corners():
        text = deck(corner, models, cells)
        missing = [word for word in re.findall(r"^\.include (\S+)", text, re.M) if not Path(word).is_file()]
        if missing:
            raise spice.SimulationError(f"{missing[0]} does not exist")
        (Path(folder) / f"corner_{corner['name']}.sp").write_text(text)
    (Path(folder) / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")


def commands(corner, values):
    """One corner's runs at one candidate: start-up bias and AC at code 0, then at code 63."""
    lines = ["destroy all"]
    for parameter in PARAMETERS:
        lines += [f"alterparam {cell} {parameter.name}={values[parameter.name]:.6g}" for cell in parameter.cells()]
    lines.append("reset")
    for code in CODES:
        lines += [f"alter vtrim{bit} dc={corner['vdd'] if (code >> bit) & 1 else 0}" for bit in range(6)]
        lines += ["op", "let started = i(vprobe)*1e9"]
        if code == CODES[0]:
            lines += ["let iref_na = started",
                      "let core_na = @m.xdut.xcore.xm1.msky130_fd_pr__nfet_01v8[id]*1e9",
                      "let xo_v = v(xo)",
                      "let xs_v = v(xdut.xcore.xs)",
                      "let vdd_v = v(vdd)",
                      "print vdd_v iref_na core_na xo_v xs_v"]
        else:
            lines += [f"let iref{code}_na = started", f"print iref{code}_na"]
        lines += [f"ac lin 1 {FREQ} {FREQ}",
                  "let z = v(xo) - v(xi)",
                  f"let rneg_code{code}_kohm = real(z)/1e3",
                  f"print rneg_code{code}_kohm"]
    return lines


# results

def parse(text, vdd):
    """One corner's printed values from its ngspice output. Anything amiss raises."""
    failed = [line.strip() for line in text.splitlines() if FAILED_OP.search(line)]
    if failed:
        raise spice.SimulationError(f"the operating point failed: {failed[0]}")
    found = spice.check(text, PRINTED)
    if abs(found["vdd_v"] - vdd) > 1e-6:
        raise spice.SimulationError(f"the circuit runs at {found['vdd_v']:g} V, not at the corner's {vdd:g} V")
    for name in ("iref_na", "iref63_na"):
        if found[name] < STARTED_NA:
            raise spice.SimulationError(f"the reference has not started ({name} = {found[name]:.3g})")
    return found


def measures(found, vdd):
    return {
        "rneg_code0_kohm": found["rneg_code0_kohm"],
        "rneg_code63_kohm": found["rneg_code63_kohm"],
        "core_na": found["core_na"],
        "iref_na": found["iref_na"],
        "xo_above_vss_v": found["xo_v"],
        "xo_below_vdd_v": vdd - found["xo_v"],
        "xs_above_vss_v": found["xs_v"],
    }


def worst(measure, by_corner):
    """The corner whose value lies least inside the bounds, with that value and its penalty."""
    if not by_corner:
        raise spice.SimulationError(f"no corner gave {measure.name}")
    corner = min(by_corner, key=lambda name: measure.margin(by_corner[name]))
    return corner, by_corner[corner], measure.penalty(by_corner[corner])


def area_penalty(area_um2):
    return max(0.0, (area_um2 - AREA_TARGET) / AREA_UNIT)


def cost(by_corner, area_um2):
    """Every measure's worst penalty over the corners, and the area's."""
    total = area_penalty(area_um2)
    for measure in MEASURES:
        total += worst(measure, {corner: found[measure.name] for corner, found in by_corner.items()})[2]
    return total


def report(values, by_corner, area_um2):
    lines = [f"{'measure':<18} {'bound':>12} {'worst':>10}  {'corner':<10} {'penalty':>8}"]
    for measure in MEASURES:
        corner, value, penalty = worst(measure, {name: found[measure.name] for name, found in by_corner.items()})
        lines.append(f"{measure.name:<18} {measure.bound():>12} {value:>10.4g}  {corner:<10} {penalty:>8.4f}")
    lines.append(f"{'area_um2':<18} {'<= ' + format(AREA_TARGET, 'g'):>12} {area_um2:>10.1f}  {'':<10} "
                 f"{area_penalty(area_um2):>8.4f}")
    lines.append(f"{'total cost':<53} {cost(by_corner, area_um2):>8.4f}")

    lines += ["", f"{'measure':<18} " + " ".join(f"{name:>10}" for name in by_corner)]
    for measure in MEASURES:
        lines.append(f"{measure.name:<18} " + " ".join(f"{found[measure.name]:>10.4g}" for found in by_corner.values()))

    lines += ["", f"{'parameter':<12} {'value':>8} {'low':>8} {'high':>8}  sets"]
    for parameter in PARAMETERS:
        devices = " ".join(f"{cell}.{device}" for cell, device in parameter.devices)
        lines.append(f"{parameter.name:<12} {values[parameter.name]:>8.2f} {parameter.low:>8g} {parameter.high:>8g}  "
                     f"{parameter.field} of {devices}")
    return "\n".join(lines)


# simulation

class Simulator:
    """One long-lived ngspice in pipe mode, holding one corner's circuit, loaded once."""

    def __init__(self, corner, folder=FOLDER):
        self.corner = corner
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p"], cwd=folder, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        self.lines = queue.Queue()
        threading.Thread(target=self._read, daemon=True).start()
        try:
            self._load(Path(folder) / f"corner_{corner['name']}.sp")
        except BaseException:
            self.close()
            raise

    def _load(self, path):
        reply = self.send([f"source {path}"])
        if re.search(r"error|failed", reply, re.I):
            raise spice.SimulationError(f"{path.name} did not load: {reply.strip()[-300:]}")
        loaded = re.findall(r"^\s*(?:Current)?\s*\d+\s+\* hooxal sizing at (\S+)\s*$", self.send(["setcirc"]), re.M)
        if loaded != [self.corner["name"]]:
            raise spice.SimulationError(f"circuits {loaded} loaded, not {self.corner['name']}")

    def _read(self):
        for line in self.process.stdout:
            self.lines.put(line.rstrip("\n"))
        self.lines.put(None)

    def send(self, lines):
        """Output of a batch of commands, without the prompts and the echoed commands."""
        self.process.stdin.write("\n".join(lines) + f"\necho {SENTINEL}\n")
        self.process.stdin.flush()
        sent = {line.strip() for line in lines} | {f"echo {SENTINEL}"}
        reply = []
        while True:
            try:
                line = self.lines.get(timeout=REPLY_SECONDS)
            except queue.Empty:
                raise spice.SimulationError(f"ngspice gave no reply in {REPLY_SECONDS} s") from None
            if line is None:
                raise spice.SimulationError("ngspice exited: " + " | ".join(reply[-5:]))
            line = PROMPT.sub("", ESCAPE.sub("", line))
            if line == SENTINEL:
                return "\n".join(reply)
            if line.strip() not in sent:
                reply.append(line)

    def evaluate(self, values):
        vdd = self.corner["vdd"]
        return measures(parse(self.send(commands(self.corner, values)), vdd), vdd)

    def close(self):
        if self.process.poll() is None:
            self.process.stdin.close()
            self.process.wait()


class Session:
    """One simulator a corner, used in turn.

    ngspice can hold the corners as circuits of one process, but a reset of a circuit that has
    been reset before and is not the newest reloads the newest circuit's deck instead, so each
    corner has a process of its own.
    """

    def __init__(self, folder=FOLDER):
        self.simulators = []
        try:
            for corner in corners():
                self.simulators.append(Simulator(corner, folder))
        except BaseException:
            self.close()
            raise

    def evaluate(self, values):
        """Every measure at every corner, as {corner: {measure: value}}."""
        return {simulator.corner["name"]: simulator.evaluate(values) for simulator in self.simulators}

    def close(self):
        for simulator in self.simulators:
            simulator.close()


_session = None


def _close_session():
    global _session
    if _session is not None:
        _session.close()
        _session = None


def _start_worker():
    util.Finalize(None, _close_session, exitpriority=10)


def candidate_cost(vector):
    """The cost of one candidate in this worker's own simulators. A failed simulation costs FAILED_COST."""
    global _session
    values = dict(zip((parameter.name for parameter in PARAMETERS), snap(vector)))
    try:
        if _session is None:
            _session = Session()
        return cost(_session.evaluate(values), area(values))
    except spice.SimulationError:
        # a circuit that failed to parse cannot be reset again, so the simulators start afresh
        _close_session()
        return FAILED_COST


def snap(vector):
    return [round(value / GRID) * GRID for value in vector]


def search(start, workers, population, iterations):
    generation = 0

    def progress(intermediate_result):
        nonlocal generation
        generation += 1
        print(f"generation {generation}: best cost {intermediate_result.fun:.4f}", file=sys.stderr, flush=True)

    pool = Pool(workers, initializer=_start_worker)
    try:
        result = optimize.differential_evolution(
            candidate_cost, [(parameter.low, parameter.high) for parameter in PARAMETERS],
            x0=[start[parameter.name] for parameter in PARAMETERS], seed=SEED, popsize=population,
            maxiter=iterations, tol=0, polish=False, updating="deferred", workers=pool.map, callback=progress)
        pool.close()
    except BaseException:
        pool.terminate()
        raise
    finally:
        pool.join()
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m hooxal.sizing")
    parser.add_argument("--workers", type=int, default=8)
    parser.add_argument("--population", type=int, default=15, help="candidates per parameter")
    parser.add_argument("--iterations", type=int, default=80)
    parser.add_argument("--present", action="store_true", help="evaluate the present sizes only")
    parser.add_argument("--output", type=Path, help="also write the printout to this file")
    args = parser.parse_args(argv)

    prepare()
    start = present_sizes()
    if args.present:
        chosen = [start[parameter.name] for parameter in PARAMETERS]
        title = "the present sizes"
    else:
        began = time.perf_counter()
        result = search(start, args.workers, args.population, args.iterations)
        chosen = result.x
        title = (f"differential evolution with seed {SEED}, {args.population} candidates a parameter, "
                 f"{args.iterations} iterations, {result.nfev} evaluations in {time.perf_counter() - began:.0f} s "
                 f"on {args.workers} workers")

    # the printout comes from a clean run of the chosen point, which must not fail
    values = dict(zip((parameter.name for parameter in PARAMETERS), snap(chosen)))
    session = Session()
    try:
        by_corner = session.evaluate(values)
    finally:
        session.close()
    text = (f"Generated by python3 -m hooxal.sizing at {title}, schematic netlists.\n\n"
            + report(values, by_corner, area(values)) + "\n")
    print(text, end="")
    if args.output:
        args.output.write_text(text)


if __name__ == "__main__":
    spice.command("sizing", main)
