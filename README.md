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
| Clock frequency error at mid code | RESULT | RESULT | RESULT | ±50 ppm | osc, schematic |
| Supply current in steady oscillation | RESULT | | | ≤ 1.0 uA (stretch 0.5 uA) | osc, schematic |
| Clock duty cycle | RESULT | RESULT | RESULT | 40 to 60% | osc, schematic |
| XI amplitude in the transient | RESULT | RESULT | RESULT | 200 to 450 mV (model row) | osc, schematic |
| XO minimum | RESULT | RESULT | RESULT | | osc, schematic |
| Negative resistance at start-up, code 0 / 63 | 584 / 258 kohm | 482 / 187 kohm | 732 / 454 kohm | ≥ 90 kohm | rneg, schematic |
| Reference settling after a 10 us / 10 ms ramp | 5.4 us / 0 | 8.4 us / 0 | 3.2 us / 0 | ≤ 1 ms | refstart, schematic |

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
figures. `make check` runs the unit tests (`python3 -m pytest -q tests`) and `signoff run` on every
configuration in `signoff/`, then prints `signoff/pending`. `.ci/run` installs what they need and
runs `make check`.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off: runs every bench at every corner, holds each figure to the locked limits and plants the faults. Only a last line of SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on `signoff/pending`. |
| ngspice 45 | every simulation, with the kit's `libs.tech/combined` models |
| xschem | netlists the leaf cells, with the kit's xschemrc |
| Python 3 with numpy, scipy, matplotlib and pytest | the osc bench, the measurements and their tests |
| GNU make, patch | the build, and the planted faults |

The SKY130 kit is read from `$PDK_ROOT/sky130A`.
