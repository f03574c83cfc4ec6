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
       │ K = 8,       │ rectifier against │ units on vbcore          │ biased stage,│
       │ start-up leg │ a quarter-size    │ XO ─follower─► xs        │ starved      │
       │              │ reference, filter │ xs ─pmos Rf─► M1 gate    │ Schmitt,     │
       │ vbn, vbp ───►│──── vbcore ──────►│ pad bias on XI           │ inverters ──►│ clk
       │              │                   │                          │              │
 XI ───┴──────────────┴───────────────────┴────────┬─────────────────┴──────────────┘
 XO ───────────────────────────────────────────────┤
                         xo_cap_bank ×1 on XI, ×2 on XO  ◄── trim[5:0]
 vss ── common to all blocks
```

The crystal and the board sit outside the macro, in the benches (`benches/crystal.spice` and
`benches/board.spice`). The leaf cells are xschem schematics in `cells/`; the top level `hooxal`
is a hand-written SPICE subcircuit in `top/hooxal.spice`. `cells/xo_cap_bank.sch` is generated
by `cells/xo_cap_bank.py`.

## Results

Schematic simulations of the first-cut circuit. Each figure names the run that made it. The
locked limits are the specification's; `signoff/pending` lists every row that is not met yet and
every part that is not built.

| Figure | tt | slow_cold | fast_hot | Limit | Run |
|---|---|---|---|---|---|
| Clock frequency error at mid code | -9.6 ppm | -23.4 ppm | +5.8 ppm | ±50 ppm | osc transient, schematic |
| Supply current in steady oscillation | 0.274 uA | 0.220 uA | 0.364 uA | ≤ 1.0 uA at tt (stretch 0.5 uA) | osc transient, schematic |
| Clock duty cycle | 53.1% | 52.3% | 51.3% | 40 to 60% | osc transient, schematic |
| XI amplitude, describing function | 271 mV | 234 mV | 328 mV | 200 to 450 mV (a model row) | osc open-loop benches, schematic |
| XI amplitude, transient | 272 mV | 234 mV | 329 mV | | osc transient, schematic |
| Envelope net resistance against the ESR | +1.4% | -4.1% | +3.6% | ±10% | osc transient, schematic |
| XI minimum | 440 mV | 270 mV | 610 mV | ≥ 100 mV | osc transient, schematic |
| XO minimum | 729 mV | 862 mV | 544 mV | | osc transient, schematic |
| XO and follower minima at code 0, 20 kohm | | | 451 mV, 308 mV | ≥ 100 mV, ≥ 50 mV | osc transient, schematic |
| M1 start-up current and gm, mid code | 233 nA, 5.45 uS | 201 nA, 5.10 uS | 277 nA, 5.75 uS | about 200 nA | a .op of the top by hand, outside CI; ss and ff transistors with typical passives, schematic |
| M1 start-up gm, xo_core alone (25 nA from vbcore) | 4.46 uS | 4.80 uS | 3.97 uS | 3 to 7 uS (a project row) | core bench, extracted layout |
| Core-bias current at zero amplitude, xo_amp_reg alone (25 nA into vbp's diode) | 30.8 nA | 29.6 nA | 31.9 nA | 20 to 45 nA (a project row) | regulator bench, extracted layout |
| Negative resistance at start-up, code 0 / 63 | 596 / 272 kohm | 498 / 196 kohm | 721 / 480 kohm | ≥ 90 kohm | rneg AC, schematic |
| Reference current (unit mirror) | 30.8 nA | 23.3 nA | 42.8 nA | | refstart, schematic |
| Reference settling after a 10 us / 10 ms ramp | 5.4 us / 0 | 8.4 us / 0 | 3.2 us / 0 | ≤ 1 ms | refstart, schematic |
| Bank loss at codes 0, 31, 32 and 63, worst | 2.28 nS | 2.41 nS | 2.03 nS | ≤ 5 nS | bank AC, schematic |
| Squarer duty alone, 200 and 450 mV sine | 50.5%, 50.3% | 50.4%, 50.3% | 50.9%, 50.3% | 40 to 60% | squarer, schematic |

osc solves the equilibrium at the worst-case ESR of 30 kohm and runs its transient with the
crystal's nominal motional values and that ESR, so that the transient starts where it was solved.
The amplitude rows of the specification are model rows, so the describing-function amplitude is
shown here as osc prints it but is not yet judged; the model bench is on the pending list.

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
from vbcore, about 200 nA at start-up. An nfet follower on XO drives the
gate through Rf, two lvt pfets in weak inversion biased from a replica, about 1.6 Gohm. As the
amplitude grows, M1's gate DC falls to keep its mean current at M2's; Rf's own rectification
then lifts the follower output above the gate DC, so XO stays high. The pad is biased one Vsg
below vdd through another replica-biased lvt pfet of about 0.8 Gohm, which also supplies the ESD
diodes' leakage when hot.

**Core layout (xo_core).** `layout/xo_core.tcl` places the kit's generated devices and draws
every wire (`make layout`). The cell is 59.1 x 39.4 um inside a ring of substrate taps on vss.
The top row holds M2's eight units with Mbd at the centre and a dummy at each end, so the mirror
has a common centroid. Below it the pad-bias pair (Mxr, Mxb) and the Rf replica with Rf's two
halves (Mrr, Mrf1, Mrf2) sit side by side in n-wells of their own on vxb and xs. The three long
sinks are stacked with substrate taps between them, and M1 and the follower sit under Cg. Cxs
and Cg cover the transistors. Cg's bottom plate is xi, whose pad capacitance dwarfs the plate's
own to the substrate, and its top plate is M1's gate, screened from the wiring below by the
bottom plate. Extraction puts about 5 fF from the gate to everything but xi.

**Amplitude regulator (xo_amp_reg).** A capacitive divider takes about 0.28 of XI to the gate
of a detector nfet a quarter the size of a diode-connected reference unit; an nfet resistance
biased from a replica re-centres that gate in about 0.2 ms. The detector's mean current grows as
I0(A / n UT), and its mirrored copy, filtered through a replica-biased pfet resistance and
1.8 pF (about 1 ms), is subtracted from the core's bias diode. The amplitude therefore settles
where the detector's rectified current reaches a fixed multiple of its reference, which follows UT.

**Regulator layout (xo_amp_reg).** `layout/xo_amp_reg.tcl` draws the regulator in 64.3 x 44.1 um
inside a ring of substrate taps on vss. The fourteen W 2 L 4 nfet units on the local reference
form one array of two rows of seven between dummy columns. The reference's two units take the
middle column with the detector's four on either side, the pool and the offset sit on opposite
diagonals, and the replica sink takes both ends, so every group has its centroid at the array's
centre. Two
variables of the script say whether the detector's and the reference's units are joined in series
or in parallel. Mpf and Mpm sit side by side between two dummies of their size in the pmos row at
the top, next to Mp2 and Mpb, and Mgr and Mfr share an lvt well on vpf. Every pin drops on
metal 2 to one metal 1 track per net in the channel beside its row, and nets that reach more
than one channel join on metal 2 spines beside the array. Cf and Cbc cover the transistors with
one bottom plate on vdd, and Cc and Cd sit side by side below them. Extraction puts about 60 fF
on dg, where the schematic had a 3 fF estimate, half of it to the substrate from dg's tracks and
Cc's bottom plate. The divider's ratio falls, and the model's XI amplitude at tt and mid code
rises from 305 mV on the schematic to 324 mV with only the regulator extracted (318 to 339 mV at
code 0, 288 to 304 mV at code 63). The regulator bench reads 29.6 to 31.9 nA over the three
corners, and with the pool doubled or halved in the schematic netlist it read 59 to 64 nA and
15 to 16 nA (by hand, outside CI), both outside the row's bounds.

**Trim bank (xo_cap_bank).** 43 fixed MIM units and six binary branches of 2^k units of 92 fF
each, bottom plates on the pin. Each branch's bottom node is switched to vss by an nfet whose
gate is driven by a current-starved inverter (edges of 2 to 7.5 us). An off node is held near
vdd by a pfet of about 10 pA, disabled while the branch is on. XI takes one bank and XO two.

**Squarer (xo_squarer).** A 208 fF MIM couples XI to a current-starved first stage whose input
is biased at its own trip point by a replica through a back-to-back lvt pseudo-resistor. A
starved Schmitt trigger, a long-L inverter and an output inverter give the 1.8 V clock.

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

`make` netlists the schematics and runs the main job, the osc bench at typical, which prints its
figures. `make size` runs the corner sizing below, outside CI. `make check` runs the unit tests (`python3 -m pytest -q tests`) and `signoff run` on every
configuration in `signoff/`, then prints `signoff/pending`. `.ci/run` installs what they need and
runs `make check`.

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
| m2_l | L of the eight M2 units and of the regulator's diode Mpd | 4 um | 2 to 8 um |
| res_l | L of each of the reference's four res_xhigh_po_0p35 segments | 118 um | 90 to 150 um |
| sink_l | L of the follower and Rf replica sinks Mfs and Mrs | 20 um | 10 to 20 um |
| pad_sink_l | L of the pad-bias sink Mxs | 20 um | 10 to 20 um |

Each measure's penalty is its distance outside its bound divided by the bound, at its worst
corner. The area of every transistor and resistor in the macro, the three banks included and the
MIM left out, adds one unit per 100 um² above 2,500 um². scipy's differential evolution minimises
the sum with seed 1, 15 candidates a parameter and 80 iterations. The chosen point is then run
once more on its own, and a failure there stops the script. A candidate inside every bound costs
nothing, so the search has no preference among such points and can end close to a bound. The
table gives the figures at the present sizes (`python3 -m hooxal.sizing --present`, schematic).

| Measure | Bound | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| Negative resistance at start-up, code 0 | ≥ 180 kohm | 595.8 | 497.8 | 721.3 |
| Negative resistance at start-up, code 63 | ≥ 180 kohm | 272.3 | 196.1 | 479.8 |
| M1 drain current at start-up | 150 to 300 nA | 232.9 | 174.8 | 324.6 |
| Reference current in a unit mirror | 20 to 45 nA | 30.77 | 23.26 | 42.76 |
| XO above vss at start-up | ≥ 0.25 V | 1.050 | 1.128 | 0.948 |
| XO below vdd at start-up | ≥ 0.2 V | 0.750 | 0.492 | 1.032 |
| Follower output xs above vss | ≥ 0.15 V | 0.506 | 0.534 | 0.468 |

Each worker keeps three ngspice processes in pipe mode, one a corner, each on one thread. Each
loads its corner's models once and moves the sizes with `alterparam` and `reset`. One candidate
takes about 1.0 s of CPU for the three corners, so `make size` runs 7,290 candidates in about
2 CPU hours, about 15 minutes on eight free cores, and needs about 5 GB of memory. It writes its
printout to `hooxal/sizing_result.txt`, from which the chosen sizes are carried into the
schematics.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner, holds each figure to the locked limits and plants the faults. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on `signoff/pending`. |
| ngspice 45 | every simulation, with the kit's `libs.tech/combined` models |
| xschem | netlists the leaf cells, with the kit's xschemrc |
| Python 3 with numpy, scipy, matplotlib and pytest | the osc bench, the measurements and their tests |
| GNU make, patch | the build, and the planted faults |

The SKY130 kit is read from `$PDK_ROOT/sky130A`.
