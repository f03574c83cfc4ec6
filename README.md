# Hooxal

Hooxal is a 32.768 kHz Pierce crystal oscillator hard macro on SKY130 for a microcontroller's
real-time clock. It runs from 1.62 to 1.98 V and 0 to 70 C, drives a 6 pF tuning-fork crystal,
and has a 6-bit load trim. One nfet with a pfet current-source load drives the crystal. A
weak-inversion beta multiplier gives the core a start-up bias whose transconductance is set by a
resistor ratio alone (gm = M ln K / R, with M = 8 and K = 8), and an amplitude regulator then
lowers the core bias until the crystal's loss is just paid, at an amplitude proportional to UT.

## Block diagram

```
 vdd ──┬──────────────┬───────────────────┬──────────────────────────┬──────────────┐
       │ xo_bias      │ xo_amp_reg        │ xo_core                  │ xo_squarer   │
       │ beta         │ capacitive tap of │ XI ─MIM─► M1 gate        │ AC-coupled,  │
       │ multiplier,  │ XI, weak-inversion│ M1 nfet, M2 = 8 pfet     │ replica-     │
       │ K = 8,       │ detector an eighth│ units, their diode Mbd   │ biased stage,│
       │ start-up leg │ of its own local  │ XO ─follower─► xs        │ local bias,  │
       │              │ reference, filter │ xs ─pmos Rf─► M1 gate    │ starved      │
       │ vbn, vbp ───►│──── vbcore ──────►│ pad bias on XI           │ Schmitt ────►│ clk
       │              │                   │                          │              │
 XI ───┴──────────────┴───────────────────┴────────┬─────────────────┴──────────────┘
 XO ───────────────────────────────────────────────┤
                         xo_cap_bank ×1 on XI, ×2 on XO  ◄── trim[5:0]
 vss ── common to all blocks
```

The crystal and the board sit outside the macro, in the benches (`benches/crystal.spice` and
`benches/board.spice`). The leaf cells are xschem schematics in `cells/`; the top level `hooxal`
is a hand-written SPICE subcircuit in `top/hooxal.spice`. `cells/xo_cap_bank.sch` is generated
by `cells/xo_cap_bank.py`. The reference, the core and the regulator are drawn (`layout/`), and
the banks and the squarer stay schematics.

## Results

Each figure names the run that made it. "Extracted" means the drawn reference, core and regulator
from their layouts with the banks and the squarer as schematics; every row of the models
configuration runs that way. The locked limits are the specification's; `signoff/pending` lists
every row that is not met yet and every part that is not built.

| Figure | tt | slow_cold | fast_hot | Limit | Run |
|---|---|---|---|---|---|
| Clock frequency error at mid code | -5.9 ppm | -24.2 ppm | +10.5 ppm | ±50 ppm | osc transient, extracted |
| Supply current in steady oscillation | 0.342 uA | 0.268 uA | 0.491 uA | ≤ 1.0 uA at tt (stretch 0.5 uA) | osc transient, extracted |
| Clock duty cycle | 50.0% | 50.7% | 49.2% | 40 to 60% | osc transient, extracted |
| XI amplitude, codes 32 / 0 / 63 | 313 / 328 / 299 mV | 259 / 276 / 238 mV | 388 / 401 / 373 mV | 200 to 450 mV | model bench, extracted |
| XI amplitude at code 0 with a 20 kohm crystal | | | 406 mV | 200 to 450 mV (a project row) | model bench, extracted |
| XI amplitude, twelve fixed seeds | 306 to 322 mV (mid code) | 232 to 252 mV (code 63) | | 200 to 450 mV | model bench, extracted |
| XI amplitude, transient | 312 mV | 259 mV | 386 mV | | osc transient, extracted |
| Envelope net resistance against the ESR | -9.6% | +1.0% | -9.0% | ±10% (a project row) | osc transient, extracted |
| XI minimum | 523 mV | 365 mV | 686 mV | ≥ 100 mV (a project row) | osc transient, extracted |
| XO minimum | 794 mV | 892 mV | 704 mV | | osc transient, extracted |
| XO and follower minima at code 0, 20 kohm | | | 503 mV, 332 mV | ≥ 100 mV, ≥ 50 mV (project rows) | osc transient, extracted |
| Trim range, code 0 to 63 | 93.0 ppm | 89.9 ppm | 96.5 ppm | ≥ 80 ppm | model bench, bank AC of the extracted macro |
| Largest trim step | 2.34 ppm | 2.30 ppm | 2.38 ppm | ≤ 3 ppm | model bench, bank AC of the extracted macro |
| Residual after the production trim at 25 C and 1.8 V, 1000 crystals, timebase ±0.1 ppm, handler 25 ± 1 C | -1.03 to +1.10 ppm | -1.28 to +1.28 ppm | -1.00 to +1.07 ppm | ±2 ppm | model bench, pins of the extracted macro (`doc/production.rst`) |
| Start-up to 90% with the typical ESR | 691 ms | 972 ms | 524 ms | ≤ 1 s at tt (stretch) | model bench, extracted |
| First clean clock edges | 430 ms | 643 ms | 352 ms | | model bench, extracted |
| Amplitude loop phase margin | 92.7° | 99.5° | 92.2° | ≥ 45° | model bench, extracted |
| Model Rneg at 10 mV against the AC, worst of codes 0 and 63 | -1.8% | -1.9% | +3.7% | ±15% | model bench: describing function against rneg's AC of the extracted macro |
| Period jitter, an estimate from .noise | 5.3 ns rms | 5.4 ns rms | 5.3 ns rms | | model bench, extracted |
| Negative resistance at start-up, code 0 / 63 | 574 / 276 kohm | 476 / 191 kohm | 606 / 392 kohm | ≥ 90 kohm | rneg AC, extracted |
| Negative resistance at start-up with 1 nA of board leakage, worst of each pin to each rail at codes 0 and 63 | 274 kohm | 190 kohm | 390 kohm | ≥ 90 kohm (a project row) | leak, extracted |
| Pins' DC at rest with 1 nA of board leakage, XI / XO | 1.025 to 1.055 / 1.097 V | 0.745 to 0.821 / 1.161 V | 1.306 to 1.322 / 1.016 V | 0.7 to 1.5 / 0.25 to 1.4 V (project rows) | leak, extracted |
| Supply current with a pin shorted to a rail or XI to XO, worst (XO to vdd) | 1.38 uA | 1.11 uA | 1.49 uA | ≤ 2 uA (a project row) | short transient, extracted |
| Full-scale code change 0 to 63 and 63 to 0: lowest pin, highest pin's margin below vdd, M1 off | 130 mV, 240 mV, 0 | 126 mV, 123 mV, 0 | -4 mV, 331 mV, 0 | ≥ -100 mV, ≥ -100 mV, 0 (project rows) | code-change bench, extracted |
| M1 start-up current, mid code | 243 nA | 180 nA | 345 nA | 150 to 400 nA (sizing bound) | sizing script at the present sizes, schematic |
| Reference current (unit mirror) | 30.8 nA | 23.3 nA | 42.8 nA | | refstart, extracted |
| Reference settling after a 10 us / 10 ms ramp | 3.2 us / 0 | 7.3 us / 0 | 2.4 us / 0 | ≤ 1 ms | refstart, extracted |
| Reference settling, twelve fixed seeds, 10 us ramp | | 6.5 to 8.5 us | 2.4 to 3.4 us | ≤ 1 ms (a project row) | refstart, extracted |
| Bank loss at codes 0, 31, 32 and 63, worst | 1.46 nS | 2.07 nS | 1.11 nS | ≤ 5 nS | bank AC, schematic |
| Squarer duty alone, 200 and 450 mV sine | 50.3%, 50.2% | 51.1%, 50.6% | 48.7%, 49.2% | 40 to 60% | squarer, schematic |
| Squarer duty, twelve fixed seeds, 200 mV | 48.3 to 51.3% | | | 40 to 60% (a project row) | squarer, schematic |
| Squarer recovery after XI's DC steps 0.21 V down / up | 0.034 / 0 ms | 0.034 / 0 ms | 0.064 / 0 ms | ≤ 5 ms (a project row) | squarer step, schematic |
| 32 kHz ripple the squarer puts on vbn or vbp | 0.11 uV | 0.09 uV | 0.16 uV | ≤ 10 uV (a project row) | squarer kick, schematic |

These figures come from the sign-off run of `make check` on the sources as committed (osc,
rneg, refstart, bank, the squarer benches, leak, short, the code-change bench and the model
bench's mismatch rows) and from `make datasheet` (the model bench's nominal rows and rneg at nine
codes). `doc/datasheet.rst` is the reference manual, with the pins' leakage and shorts, the supply
current by block, the trim, the production procedure, code changes, start-up, the amplitude
loop, the jitter estimate and the layout, and its plots in `doc/plots/`. The amplitude is the
describing function's (`hooxal/model.py`), solved at the worst-case ESR of 30 kohm. osc starts
its whole-circuit transient at the same equilibrium with the crystal's nominal motional values
and that ESR, and its transient amplitude agrees with the describing function to 2 mV. The
envelope's growth from the start-up operating point (`make growth`, outside CI) gives 290.7 kohm
against 291.0 kohm by AC at mid code at slow_cold. A step of the ESR from 30 to 27 kohm at tt
(`make loopstep`, once, on the design before the pad bias) rose to 63% of its amplitude step in
52 ms against 51 ms from the loop's linearisation, then crept instead of settling, so its printed
overshoot of 19.7% is not established. Full-scale trim code changes at slow_cold (`make
codestep`) settle within 49.6 ms and lose no clock edge; the production procedure waits 60 ms.
The circuit's own growth from 20 mV at tt (`make rise`, outside CI, extracted) reaches 90% of
its final amplitude in 218.5 ms against the model's 235.0 ms and 99% in 396.7 ms against
345.0 ms; the slow_cold run was not made.

## Design

**Reference (xo_bias).** A beta multiplier of one and eight nfet units (W 2 um, L 2 um) in weak
inversion, with 3.5 Mohm of res_xhigh_po under the eight, gives about 25 nA a branch, so
I = n UT ln 8 / R. The eight units have their body on their common source, which keeps the
current at n UT ln K / R and makes the core's start-up gm M ln K / R. A start-up leg pulls vbp
down until one reference current pulls its gate low; an off lvt pfet's leakage holds that gate
high before start-up and a 50 fF capacitor lifts it on a fast ramp.

**Core (xo_core).** M1 (nfet, W 5 um, L 1 um) sees XI through a 0.5 pF MIM, so no junction
touches its gate and the pad keeps a DC of its own. M2 is eight pfet units that copy the diode
Mbd beside them on vbcore, so the core carries eight times the current that the regulator draws
from vbcore, about 240 nA at start-up at tt. An nfet follower on XO drives the
gate through Rf, two lvt pfets in weak inversion biased from a replica, about 1.6 Gohm. As the
amplitude grows, M1's gate DC falls to keep its mean current at M2's; Rf's own rectification
then lifts the follower output above the gate DC, so XO stays high. XI's pad bias is an lvt pfet
(W 0.5 L 2) from a diode one small Vsg below vdd, gated from a replica 17 times its width that
carries one reference unit, so it saturates near a seventeenth of the reference current, 1.4 to
2.5 nA, either way, and is about 10 Mohm at rest: the pins tolerate 1 nA of board leakage to
either rail. The follower's drain is fed by three reference units, and a diode M1r on its output
clamps it where M1 draws about three times its start-up current, so a pin shorted to a rail draws
at most 1.5 uA; 0.4 pF of gate capacitance on vbp beside the limit takes its kick-back. The
ledger of what the pad bias and the limit cost in start-up negative resistance is the design
document Negative-resistance margin.

**Amplitude regulator (xo_amp_reg).** A pfet copy of the reference, with the replica current
beside it, runs a local reference diode of two nfet units (W 2 L 4). The pool that biases the core,
the offset and the filter replica's sink are all mirrored from that diode in the same unit, so the
copy's own error scales both sides of the balance alike. A capacitive divider (Cc 8.7 um against
Cd 10.5 um and the detector's gate) gives about a third of XI to a detector of four units in
series, an eighth of the reference diode, whose gate an nfet resistance biased from a replica
re-centres on the reference. The detector's mean current grows as I0(A / n UT). A W 4 L 8 pfet
mirror copies it, through a replica-biased pfet resistance and 1.8 pF (about 1 ms), into vbcore,
where it is subtracted from the pool. The amplitude therefore settles where the detector's
rectified current reaches the pool less the core's need over eight, which follows UT.

**Trim bank (xo_cap_bank).** 43 fixed MIM units and six binary branches of 2^k units of 92 fF
each, bottom plates on the pin. Each branch's bottom node is switched to vss by an nfet that
closes on a Miller ramp: a MIM of a 32nd of the branch joins its gate to the bottom node, and the
gate is pulled up by about 10 pA, so a full-scale code change moves the pins slowly and M1 keeps
conducting. An off node has no holder; it rests near vss. XI takes one bank and XO two.

**Squarer (xo_squarer).** A 200 fF MIM couples XI to a current-starved first stage whose input
gate1 is held at the stage's own trip level, taken from a replica. An nfet stack and an lvt pfet
stack in parallel, each biased from a replica on the trip level, re-centre gate1 in 0.35 to 1 ms,
and the pair conducts alike in both directions, so it does not rectify the swing. Every device
takes its bias from local nfet and pfet diodes with 1 pF of MIM each, fed from vbn and vbp
through half-unit stacks, so the stage's kick-back stays off the shared bias lines. A starved
Schmitt trigger, a long-L inverter and an output inverter give the 1.8 V clock.

## Layout

`make layout` runs one Magic Tcl script a block (`layout/xo_bias.tcl`, `layout/xo_core.tcl`,
`layout/xo_amp_reg.tcl`, with the drawing procedures of `layout/common.tcl`). Each places the
kit's generated devices and draws every wire, and writes `build/layout/CELL.gds`.
`signoff/core.toml` (kind analog) checks the three with the kit's DRC, LVS and a capacitance
extraction, and holds one row on each block alone at the three corners. The models configuration
simulates the extracted blocks.

| Block | Size | Area | Row on the block alone | tt / slow_cold / fast_hot |
|---|---|---|---|---|
| xo_bias | 34.2 x 41.5 um | 1419 um² | reference current in a unit mirror, 20 to 50 nA | 30.8 / 23.3 / 42.8 nA |
| xo_core | 59.3 x 45.6 um | 2703 um² | M1's gm at start-up bias, 3 to 7 uS | 4.45 / 4.79 / 3.96 uS |
| xo_amp_reg | 65.0 x 44.7 um | 2903 um² | core-bias current at zero amplitude, 20 to 45 nA | 30.8 / 29.6 / 31.9 nA |

The three blocks together take 7,025 um², against the 150 x 150 um
of the drawn core. In xo_bias the beta multiplier's unit sits at the centre of a 3 x 3 array with
the eight K units around it and dummy columns at both ends; the K units share one isolated p-well
over deep n-well tapped to their common source, and the unit has a p-well island of its own. The
resistor's four segments are folded into 32 pieces in one row with a dummy at each end. In
xo_core, M2's eight units sit in one row with Mbd at the centre and a dummy at each end, the
replica pairs sit side by side in wells of their own, and Cg and Cxs cover the transistors inside
a ring of substrate taps. In xo_amp_reg the fourteen nfet units on the local reference form one
array of two rows of seven between dummy columns, with the reference at the centre and the
detector on either side, so every group shares the array's centroid. Mpf and Mpm sit side by side
between dummies, and Cf and Cbc cover the transistors with one bottom plate on vdd.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and each
must turn a passing check into a failing one.

| Fault | Part | Fails |
|---|---|---|
| the reference's start-up leg drawn to vbn instead of vbp, so the zero-current state survives | `layout/xo_bias.tcl` | refstart's settling, `spec:reference_startup` |
| the detector's ratio written as its inverse, its units in parallel and the reference's in series | `layout/xo_amp_reg.tcl` | the model's amplitude (no oscillation), `spec:amplitude` |
| one K unit of the beta multiplier drawn to vbn instead of vbp | `layout/xo_bias.tcl` | `lvs` in `signoff/core.toml` |

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | |
| xi | analog | crystal terminal, AC-coupled to the core's gate |
| xo | analog | crystal terminal, core drain |
| trim0 to trim5 | input | binary load code, static 1.8 V CMOS levels, mid code 32 |
| clk | output | 32.768 kHz rail-to-rail clock into at most 50 fF |

SPICE port order: `vdd vss xi xo trim0 trim1 trim2 trim3 trim4 trim5 clk`.

## Commands

`make` installs the Python packages that the benches import, netlists the schematics and runs the
main job, the osc bench at typical, which prints its figures. `make check` builds the netlists and
the layouts, runs the unit tests (`python3 -m pytest -q tests`) and `signoff run` on every
configuration in `signoff/`, then prints `signoff/pending`. `.ci/run` installs what they need and
runs `make check`. These targets run outside CI and their results are recorded: `make size` (the
corner sizing, `hooxal/sizing_result.txt`), `make crossings` (`doc/crossings.rst`),
`make growth` (the envelope's growth against the AC negative resistance, above),
`make rise` (the circuit's own growth from 20 mV to its steady amplitude against the model's
envelope, `outside/growth.toml`),
`make codestep` (trim code changes from the equilibrium at fast_hot, and full-scale ones at
slow_cold, `outside/codestep.toml`), `make leakosc` (osc at slow_cold with 1 nA from XI to vss),
`signoff sim outside/bankstep.toml bankstep` (one bank's capacitance and loss after a full-scale
code change),
`make loopstep` (the amplitude loop's response to a step of the ESR, `outside/loopstep.toml`) and
`make datasheet` (the model bench at the three corners and the rneg bench at nine codes, then the
plots in `doc/plots/`; the layout picture needs `PYTHON_EXE` set to a Python with the klayout
module).

The macro holds no logic, because the trim code is a static input from the host's register and
the production procedure runs on the tester, so there is no logic bench, no Icarus reset test and
no OpenROAD flow.

## Corner sizing

`hooxal/sizing.py` sizes the core and its bias at the three corners of the locked limits, by
operating-point and AC benches alone. It writes parametrised copies of the leaf netlists into
`build/sizing/`, with the sizes as `.subckt` parameters, and one deck a corner. Each deck holds the
whole macro with the board, the crystal's C0, a unit mirror on vbn and a test current across the
motional arm, as the rneg bench does. A candidate is run as an operating point and a 32.768 kHz AC
point at code 0 and again at code 63. An operating point that fell back to a transient one, or
whose reference did not start, fails the candidate.

| Parameter | Sets | Present | Bounds |
|---|---|---|---|
| m1_w | W of M1 | 5 um | 2 to 10 um |
| m1_l | L of M1 | 1 um | 0.5 to 2 um |
| m2_l | L of the eight M2 units and of their diode Mbd | 4 um | 2 to 8 um |
| res_l | L of each of the reference's four res_xhigh_po_0p35 segments | 118 um | 90 to 150 um |
| sink_l | L of the follower and Rf replica sinks Mfs and Mrs | 20 um | 10 to 20 um |

Each measure's penalty is its distance outside its bound divided by the bound, at its worst
corner. The area of every transistor and resistor in the macro, the three banks included and the
MIM left out, adds one unit per 100 um² above 2,500 um². scipy's differential evolution minimises
the sum with seed 1, 15 candidates a parameter and 80 iterations, on eight workers that each keep
one pipe-mode ngspice process a corner, which loads its corner's models once and moves the sizes
with `alterparam` and `reset`. The chosen point is then run once more on its own, and a failure
there stops the script.

The recorded run (`hooxal/sizing_result.txt`, 900 evaluations in 238 s on eight workers) found
its whole first population inside every bound and stopped after nine generations on a point that
costs nothing. The present sizes cost nothing too, with more negative resistance at slow_cold and
code 63, and they are the sizes at which the core was drawn and checked, so the schematics keep
them (`doc/failures.rst` gives the figures). The table gives the figures at the present sizes
(`python3 -m hooxal.sizing --present`, schematic).

| Measure | Bound | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Negative resistance at start-up, code 0 | ≥ 180 kohm | 581.3 | 482.3 | 604.8 |
| Negative resistance at start-up, code 63 | ≥ 180 kohm | 279.4 | 193.5 | 394.5 |
| M1 drain current at start-up | 150 to 400 nA | 242.6 | 179.8 | 345.0 |
| Reference current in a unit mirror | 20 to 45 nA | 30.77 | 23.26 | 42.76 |
| XO above vss at start-up | ≥ 0.25 V | 1.097 | 1.161 | 1.016 |
| XO below vdd at start-up | ≥ 0.2 V | 0.703 | 0.459 | 0.964 |
| Follower output xs above vss | ≥ 0.15 V | 0.507 | 0.535 | 0.471 |

The sized devices take 1,253 um² against the 2,500 um² target.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner, holds each figure to the locked limits and plants the faults. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on `signoff/pending`. |
| ngspice 45 | every simulation, with the kit's `libs.tech/combined` models |
| xschem | netlists the leaf cells, with the kit's xschemrc |
| Magic, Netgen and KLayout | the layouts, and signoff's DRC, LVS and extraction of them |
| Python 3 with numpy, scipy, matplotlib and pytest | the osc and model benches, the sizing script, the measurements and their tests |
| GNU make, patch | the build, and the planted faults |

The SKY130 kit is read from `$PDK_ROOT/sky130A`.
