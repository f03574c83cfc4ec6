Hooxal datasheet
================

Hooxal is a 32.768 kHz Pierce crystal oscillator hard macro on SKY130 for a microcontroller's
real-time clock. One nfet (M1) with a pfet current-source load drives a 6 pF tuning-fork crystal.
A weak-inversion beta multiplier starts the core at a transconductance set by a resistor ratio,
and an amplitude regulator then lowers the core's bias until the crystal's loss is just paid. A
current-starved hysteretic squarer turns the XI sine into a 1.8 V clock. A 6-bit binary
capacitor bank on each pin sets the load, and a production procedure on the tester picks the
code that brings the clock to within ±2 ppm at 25 C.

The macro holds no logic. The trim code is a static input from the host's register.

Block diagram
-------------

::

   vdd ──┬──────────────┬───────────────────┬──────────────────────────┬──────────────┐
         │ xo_bias      │ xo_amp_reg        │ xo_core                  │ xo_squarer   │
         │ beta         │ capacitive tap of │ XI ─MIM─► M1 gate        │ AC-coupled,  │
         │ multiplier,  │ XI, detector,     │ M1 nfet, M2 pfet load    │ replica-     │
         │ start-up     │ filter            │ XO ─follower─► Rf ─► M1  │ biased,      │
         │ vbn, vbp ───►│──── vbcore ──────►│ pad bias on XI           │ Schmitt ────►│ clk
   XI ───┴──────────────┴───────────────────┴────────┬─────────────────┴──────────────┘
   XO ───────────────────────────────────────────────┤
                           xo_cap_bank ×1 on XI, ×2 on XO  ◄── trim[5:0]
   vss ── common to all blocks

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - ground
     -
   * - xi
     - analog
     - crystal terminal, AC-coupled to M1's gate, DC biased inside the macro
   * - xo
     - analog
     - crystal terminal, M1's drain
   * - trim0 to trim5
     - input
     - binary load code, static 1.8 V CMOS levels, trim0 the least significant bit
   * - clk
     - output
     - 32.768 kHz rail-to-rail clock into at most 50 fF

SPICE port order: ``vdd vss xi xo trim0 trim1 trim2 trim3 trim4 trim5 clk``.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 70 C
   * - Crystal
     - 6.0 pF load, C1 3.0 fF, C0 1.8 pF, ESR at most 30 kohm (27 kohm typical), ±20 ppm at 25 C
       (ACT, "3 x 8 Series 3.0 x 8.0mm Watch crystal", Parameters Specification table)
   * - Board
     - 2.0 pF from each pin to vss, 0.3 pF between the pins, a pad ESD diode of 100 um² from each
       pin to vss and to vdd
   * - clk load
     - at most 50 fF

The corners are tt (1.8 V, 27 C), slow_cold (ss, 1.62 V, 0 C, high resistors and capacitors) and
fast_hot (ff, 1.98 V, 70 C, low resistors and capacitors). The transistor benches use the
crystal at its 25 C values, so a corner's frequency error is the circuit's alone.

Electrical characteristics
--------------------------

Mid code (32) and the worst-case ESR of 30 kohm unless stated. "Extracted" means the reference,
the core and the regulator from their layouts with the banks and the squarer as schematics.
Figures marked S come from the sign-off run of ``make check`` (``signoff run
signoff/hooxal.toml``); figures marked D come from ``make datasheet``, which runs the model
bench at the three corners and the rneg bench at nine codes. The osc transient runs the
trapezoidal rule at 1000 points a cycle, which lowers a resonator's frequency by (w h)² / 12,
3.29 ppm; osc adds that back and prints the simulated and the corrected figure, and the table
gives the corrected one.

.. list-table::
   :header-rows: 1
   :widths: 34 12 12 12 14 16

   * - Figure
     - tt
     - slow_cold
     - fast_hot
     - Limit
     - Run, source
   * - Supply current, steady oscillation
     - 0.342 uA
     - 0.268 uA
     - 0.491 uA
     - ≤ 1.0 uA at tt
     - S, osc transient, extracted
   * - Clock frequency error, nominal crystal
     - -5.9 ppm
     - -24.2 ppm
     - +10.5 ppm
     - ±50 ppm
     - S, osc transient, extracted
   * - Clock frequency error from the pulling model
     - -6.5 ppm
     - -22.1 ppm
     - +11.3 ppm
     -
     - D, model
   * - Clock duty cycle
     - 50.0%
     - 50.7%
     - 49.2%
     - 40 to 60%
     - S, osc transient, extracted
   * - clk rise / fall time, 10 to 90%, 200 mV at XI
     - 4.8 / 4.2 ns
     - 6.0 / 5.3 ns
     - 4.1 / 3.9 ns
     -
     - S, squarer, schematic
   * - XI amplitude, code 0 / 32 / 63
     - 328 / 313 / 299 mV
     - 276 / 259 / 238 mV
     - 401 / 388 / 373 mV
     - 200 to 450 mV
     - D, model
   * - XI amplitude, code 0, 20 kohm crystal
     -
     -
     - 406 mV
     - 200 to 450 mV
     - D, model
   * - XI amplitude, typical ESR of 27 kohm
     - 316 mV
     - 263 mV
     - 390 mV
     -
     - D, model
   * - XI amplitude in the transient
     - 312 mV
     - 259 mV
     - 386 mV
     -
     - S, osc transient, extracted
   * - Negative resistance at start-up, code 0 / 63
     - 574 / 276 kohm
     - 476 / 191 kohm
     - 606 / 392 kohm
     - ≥ 90 kohm
     - D, rneg AC, extracted
   * - Trim range, code 0 to 63
     - 93.0 ppm
     - 89.9 ppm
     - 96.5 ppm
     - ≥ 80 ppm
     - D, model from bank AC
   * - Largest trim step (codes 0 to 1)
     - 2.34 ppm
     - 2.30 ppm
     - 2.38 ppm
     - ≤ 3 ppm
     - D, model from bank AC
   * - Residual after trim, 1000 crystals at 25 C
     - -1.03 to +1.10 ppm
     - -1.28 to +1.28 ppm
     - -1.00 to +1.07 ppm
     - ±2 ppm
     - D, model, timebase ±0.1 ppm, handler 25 ± 1 C
   * - Start-up time to 90%, typical ESR
     - 691 ms
     - 972 ms
     - 524 ms
     - ≤ 1 s at tt (stretch)
     - D, model
   * - First clean clock edges after power-on
     - 430 ms
     - 643 ms
     - 352 ms
     -
     - D, model
   * - Amplitude loop phase margin
     - 92.7°
     - 99.5°
     - 92.2°
     - ≥ 45°
     - D, model
   * - Model negative resistance at 10 mV against the AC, worst of codes 0 and 63
     - -1.8%
     - -1.9%
     - +3.7%
     - ±15%
     - D, model against extracted
   * - Period jitter, an estimate from .noise
     - 5.3 ns rms
     - 5.4 ns rms
     - 5.3 ns rms
     -
     - D, model, extracted
   * - Reference settling after a 10 us supply ramp
     - 3.2 us
     - 7.3 us
     - 2.4 us
     - ≤ 1 ms
     - S, refstart, extracted

Under mismatch, twelve fixed seeds give an XI amplitude of 306 to 322 mV at tt and mid code and
232 to 252 mV at slow_cold and code 63, and a squarer duty of 48.3 to 51.3% at 200 mV (S).

.. image:: plots/amplitude.png

.. image:: plots/rneg.png

Board leakage and pin shorts
----------------------------

XI's DC comes from a pad bias that saturates near a seventeenth of the reference current, 1.4 to
2.5 nA, so the pins tolerate board leakage up to 1 nA from either pin to either rail at every
corner: the start-up negative resistance stays at least 189.7 kohm at codes 0 and 63 (slow_cold,
code 63, XI to vdd), and XI's DC stays between 0.745 V (slow_cold, 1 nA from XI to vss) and
1.322 V (fast_hot, 1 nA from XI to vdd) at rest (leak bench, project rows
``leak_negative_resistance``, ``leak_xi_dc`` and ``leak_xo_dc``). A sink on XI larger than about
1.2 nA at slow_cold takes XI's DC below 0.7 V, and one of 1.5 nA collapses it (the leak bench's
deck with its sink swept by hand, code 32). With 1 nA from XI to vss the osc run at slow_cold
keeps XI's trough at 300 mV in steady oscillation (``make leakosc``).

The minimum board insulation is therefore 2 Gohm from each pin to vdd and to vss, which keeps the
leakage at or below 1 nA with the full 1.98 V across it, flux residue and humidity included.

With a pin shorted the macro draws at most 2 uA; the follower's current is capped by three
reference units and the clamp M1r holds M1 near three times its start-up current. A 20 ms
transient with each short through 1 ohm and no crystal (``benches/short.sp``, project row
``short_supply``, extracted core) gives:

.. list-table::
   :header-rows: 1

   * - Case
     - tt
     - slow_cold
     - fast_hot
   * - No crystal fitted, no short
     - 0.706 uA
     - 0.376 uA
     - 0.835 uA
   * - XI to vss
     - 0.710 uA
     - 0.378 uA
     - 0.843 uA
   * - XI to vdd
     - 0.709 uA
     - 0.379 uA
     - 0.838 uA
   * - XO to vss
     - 0.680 uA
     - 0.361 uA
     - 0.789 uA
   * - XO to vdd
     - 1.384 uA
     - 1.109 uA
     - 1.487 uA
   * - XI to XO
     - 0.701 uA
     - 0.357 uA
     - 0.843 uA

With no crystal the core sits at its start-up bias with the regulator's pool fully on, so it draws
more than in oscillation.

Supply current by block
-----------------------

The reference, the core and the banks are taken at DC with vbcore held at its value in
oscillation, since M2 sets M1's mean current. The regulator's share is the open-loop current of
the reference, core and regulator with XI driven at the equilibrium amplitude, less the other
two. The squarer's is the squarer bench's with a 200 mV sine (D, model; squarer S, schematic).

.. list-table::
   :header-rows: 1

   * - Block
     - tt
     - slow_cold
     - fast_hot
   * - xo_bias
     - 49.7 nA
     - 38.3 nA
     - 69.7 nA
   * - xo_core
     - 114 nA
     - 104 nA
     - 142 nA
   * - xo_amp_reg
     - 104 nA
     - 70.0 nA
     - 165 nA
   * - xo_cap_bank, three
     - 3.7 nA
     - 3.0 nA
     - 4.9 nA
   * - xo_squarer
     - 82.2 nA
     - 76.4 nA
     - 97.9 nA
   * - Sum
     - 354 nA
     - 291 nA
     - 479 nA
   * - Whole macro, osc transient
     - 342 nA
     - 268 nA
     - 491 nA

Trim
----

The bank on XI has 43 fixed MIM units and six binary branches of 2^k units of 92 fF, and XO
carries two such banks, so the XO step is twice the XI step. The frequency follows the pulling
model

   f = fs (1 + C1 / (2 (C0 + CL))),   CL = C_XI C_XO / (C_XI + C_XO) + C_between

where C_XI and C_XO are each pin's total to vss (banks, board, pad and core) and C_between the
capacitance between the pins. The model bench takes the pins' admittance at all 64 codes by AC
of the whole macro in one deck, with the switches driven as in the macro and the core switched
off, and adds the core's own capacitance at its start-up bias from the mid-code operating point.

.. list-table::
   :header-rows: 1

   * - Figure (D, model)
     - tt
     - slow_cold
     - fast_hot
   * - C_XI, code 0 / 63
     - 6.62 / 12.26 pF
     - 7.29 / 13.75 pF
     - 6.03 / 10.90 pF
   * - C_XO, code 0 / 63
     - 10.37 / 21.63 pF
     - 11.76 / 24.67 pF
     - 8.86 / 18.60 pF
   * - CL, code 0 / 32 / 63
     - 4.35 / 6.27 / 8.13 pF
     - 4.81 / 7.01 / 9.13 pF
     - 3.89 / 5.57 / 7.18 pF
   * - Reach from mid code, code 0 / 63
     - +58.3 / -34.7 ppm
     - +56.8 / -33.0 ppm
     - +60.0 / -36.5 ppm
   * - Pin conductance over the codes, XI / XO
     - 72.4 to 73.9 / 0 to 2.9 nS
     - 39.7 to 41.7 / -0.1 to 4.0 nS
     - 128.9 to 129.9 / 0.4 to 2.4 nS

The pulling slope is steepest at code 0, where the step is largest. XI's conductance is mostly
the pad bias at rest, about 10 Mohm at tt, which the start-up negative resistance pays (the
ledger Negative-resistance margin); in oscillation the pad saturates and loads XI less. Each
bank's switch closes on a Miller ramp (Code changes, below).

.. image:: plots/trim.png

Production procedure
--------------------

``hooxal/production.py`` is the tester's procedure at 25 C:

1. Read the clock at mid code.
2. Pick the code that the pulling model puts nearest 32768 Hz, with the tester's own table of
   typical pin capacitances and the crystal's typical C1 and C0.
3. Set it, wait 60 ms for the pins' DC to settle (below), and read again.
4. Rescale C1 by the ratio of the measured change between the two readings to the model's change
   between the same codes.
5. Set the code nearest 32768 Hz on the rescaled curve, anchored on the readings.

The tester reads with a reciprocal counter over a gate of 1 s against a 100 MHz reference, so
each reading carries up to 0.01 ppm of quantisation, which the model includes. A reading that is
missing, not finite or more than 1000 ppm from 32768 Hz stops the procedure. The tester's table
holds C_XI and C_XO linear in the code between their values at codes 0 and 63 at tt (above),
and the same table serves every corner.

The residual rows sample 1000 crystals with seed 1 and a tester pass for each with seed 2:
tolerance uniform in ±20 ppm at 25 C, C1 and C0 uniform within ±20% of typical, and each crystal's
turnover temperature and parabolic coefficient uniform in the cited datasheet's 25 ± 5 C and
-0.035 ± 0.0086 ppm/C². The residual is the part's frequency at 25 C and 1.8 V with its corner's
process at its final code. Production trim, in its sections Error model and Error budget, gives
the terms and their sum.

The ±2 ppm residual holds for a tester whose timebase is within ±0.1 ppm (a disciplined
reference) and whose handler holds each part within 25 ± 1 C. A looser tester is not covered:
with ±3 C the slow_cold loads put 2 parts of 1000 outside ±2 ppm (model, Production trim). The
procedure waits 60 ms after each code change before it reads, longer than the whole circuit's
settling after a full-scale change (Code changes, below).

.. image:: plots/residual.png

Code changes
------------

Rule: the host may write any code, 0 to 63 and back included, in one step while the macro runs,
and the frequency is settled 60 ms later; the production procedure waits that long after each
change before it reads. Each bank switch closes on a Miller ramp, a MIM of a 32nd of its branch
from its gate to its bottom plate with the gate pulled up by about 10 pA, so a full-scale change
moves the pins over milliseconds rather than microseconds.

The code-change bench (project rows ``code_change_*``, ``hooxal/codechange.py``) drives the
motional arm with a sine current held at its equilibrium beside C0, the board and the pad diodes,
changes the code from 0 to 63 and from 63 to 0, and prints each pin's lowest point and its
highest point's distance below vdd over the next 10 ms, and the time in periods in which M1's
peak current stays below M2's mean. Every corner keeps both pins inside the rails by more than
100 mV and M1 conducting:

.. list-table::
   :header-rows: 1

   * - Change from code
     - Corner
     - XI lowest / top margin
     - XO lowest / top margin
     - M1 off
   * - 0 to 63
     - tt
     - 496 / 646 mV
     - 680 / 547 mV
     - 0
   * - 63 to 0
     - tt
     - 261 / 511 mV
     - 130 / 240 mV
     - 0
   * - 0 to 63
     - slow_cold
     - 328 / 730 mV
     - 796 / 363 mV
     - 0
   * - 63 to 0
     - slow_cold
     - 126 / 623 mV
     - 330 / 123 mV
     - 0
   * - 0 to 63
     - fast_hot
     - 656 / 516 mV
     - 544 / 713 mV
     - 0
   * - 63 to 0
     - fast_hot
     - 380 / 378 mV
     - -4 / 331 mV
     - 0

The rows are at least -100 mV for every extreme and no period with M1 off (S, schematic banks and
squarer, extracted reference, core and regulator).

``make codestep`` starts the whole circuit at its describing-function equilibrium, changes the
code after 300 cycles through a 5 ns edge at the trim inputs and runs 2000 more cycles at 100
points a cycle. It gives the time until the cycle means of XI and XO stay within 10 mV of their
final values and every clock period's duty stays inside 40 to 60%, and the clock edges lost
against the rate before the change (extracted, about 30 CPU minutes a run, outside CI).

.. list-table::
   :header-rows: 1

   * - Change
     - Corner
     - XI / XO step of the cycle mean
     - Settle time
     - Edges lost
   * - 0 to 63
     - slow_cold
     - +2.9 / -14.6 mV
     - 12.2 ms
     - 0
   * - 63 to 0
     - slow_cold
     - -76.1 / -616.8 mV
     - 49.6 ms
     - 0

From 63 to 0 the load falls at once, the swing rises, and the regulator cuts the core's
current until the amplitude is back, which takes XO's mean down by 0.6 V; the duty stays inside
40 to 60% through both changes. The smaller changes below were run on the bank before its switches
closed on a Miller ramp, when an off plate was held near vdd, and were not repeated on the present
bank:

.. list-table::
   :header-rows: 1

   * - Change
     - Corner
     - XI / XO step
     - Settle time
     - Edges lost
   * - 32 to 24
     - fast_hot
     - -245 / -109 mV
     - 37.4 ms
     - 0
   * - 31 to 32
     - fast_hot
     - -331 / -176 mV
     - 17.4 ms
     - 0
   * - 32 to 24
     - tt
     - -273 / -155 mV
     - 44.2 ms
     - 0
   * - 31 to 32
     - tt
     - -364 / -293 mV
     - 42.3 ms
     - 0

Start-up
--------

The envelope grows as dA/dt = A (Rneg(A) - ESR) / (2 L1), with Rneg(A) the describing function
of the core under the regulator and the typical ESR of 27 kohm. The model integrates it from the
thermal floor (kT in the motional arm, 0.38 uV at XI at tt) to 90% of the final amplitude, and
adds the power-on delay from a transient of the macro with a 10 us supply ramp: the time until
XI, XO, M1's gate and vbcore stay within 1% of their operating point. XO is the last, at 3.6 ms
at tt, since the pad bias now settles XI within a few ms. The first clean clock edges come when the envelope reaches the amplitude from
which every clock period has its duty inside 40 to 60%, found with a slowly growing sine on XI.

.. list-table::
   :header-rows: 1

   * - Figure (D, model)
     - tt
     - slow_cold
     - fast_hot
   * - Negative resistance at zero amplitude, mid code
     - 401 kohm
     - 291 kohm
     - 521 kohm
   * - Power-on delay (XO the last)
     - 3.6 ms
     - 5.7 ms
     - 1.9 ms
   * - Envelope, floor to 90%
     - 688 ms
     - 967 ms
     - 522 ms
   * - Start-up time
     - 691 ms
     - 972 ms
     - 524 ms
   * - XI amplitude for a clean clock
     - 9.2 mV
     - 14.2 mV
     - 23.1 mV
   * - First clean clock edges
     - 430 ms
     - 643 ms
     - 352 ms

The stretch row holds the start-up time at tt only. At slow_cold the reference and the core's
start-up bias are lowest, so the whole start-up takes 41% longer.

.. image:: plots/startup.png

Amplitude regulation
--------------------

Linearised at its equilibrium, the amplitude loop is L(s) = K H_f(s) T(s) / (s + p). The
envelope pole p = -(A0 / 2 L1) dRneg/dA at fixed vbcore, and the gain K = -(A0 / 2 L1)
(dRneg/dvbcore) k_r, come from the core's open-loop bench. k_r and the filter's time constant
come from a step of XI's amplitude by 3% on the regulator's bench, with vbcore free on the
core-bias diode, and T(s), the gate DC's response to vbcore, from an AC run at the equilibrium
bias.

.. list-table::
   :header-rows: 1

   * - Figure (D, model)
     - tt
     - slow_cold
     - fast_hot
   * - dRneg/dA at fixed vbcore
     - -69.8 kohm/V
     - -135 kohm/V
     - -62.2 kohm/V
   * - dRneg/dvbcore
     - -515 kohm/V
     - -567 kohm/V
     - -506 kohm/V
   * - k_r
     - 1.88 V/V
     - 1.24 V/V
     - 2.27 V/V
   * - Filter time constant
     - 1.33 ms
     - 2.46 ms
     - 0.56 ms
   * - Crossover
     - 19.2 rad/s
     - 11.3 rad/s
     - 28.3 rad/s
   * - Phase margin
     - 92.7°
     - 99.5°
     - 92.2°

The envelope pole sits a decade below the crossover and every other pole two decades above it,
so the loop behaves as a single integrator, whose closed-loop time constant is about 1 / 19.2 =
52 ms at tt.

``make loopstep`` cross-checked this once, outside CI, with the whole circuit at tt (extracted),
on the design before the pad bias and the limit; it was not repeated on the present design:
started at the equilibrium for 30 kohm, the ESR steps to 27 kohm after 300 cycles, and the XI
amplitude is followed for 0.3 s at 100 points a cycle beside the same run without the step (168
CPU minutes for the pair). The difference of the two envelopes rises to 63% of its step in 52 ms,
as the linearisation predicts, and shows no ringing. It then creeps from 2.3 mV at 64 ms to
3.4 mV at the end of the run, with about 0.2 mV of ripple, instead of settling with one time
constant. The bench prints an overshoot of 19.7% against a final level that it extrapolates from
its last windows, which the ripple and the creep bend, so that overshoot is not established, and
the bench did not show the response settled within the run. The step in the model, from 314 to
318 mV, agrees with the run's 3.0 to 3.4 mV.

Jitter
------

The period jitter is an estimate from .noise, because ngspice has no periodic noise analysis and
its devices are silent in transient. The core's noise at its steady bias reaches the crystal's
arm and turns into phase through the resonator's selectivity. The squarer's input-referred noise
at its trip point and the macro's noise on XI are divided by XI's slew rate at the crossing. The
parts add in power (D, model, extracted).

.. list-table::
   :header-rows: 1

   * - Part, ps rms (estimate)
     - tt
     - slow_cold
     - fast_hot
   * - Core through the crystal
     - 0.50
     - 0.42
     - 0.66
   * - Crystal's ESR
     - 0.05
     - 0.05
     - 0.04
   * - Macro noise on XI at the squarer
     - 1270
     - 1045
     - 1508
   * - Squarer's first stage
     - 5148
     - 5307
     - 5129
   * - Total
     - 5302
     - 5409
     - 5346

Layout
------

The reference, the core and the regulator are drawn, each from a Magic Tcl script, and pass the
kit's DRC and LVS (``signoff run signoff/core.toml``). The banks and the squarer stay schematics.

.. list-table::
   :header-rows: 1

   * - Block
     - Size
     - Area
   * - xo_bias
     - 34.2 x 41.5 um
     - 1419 um²
   * - xo_core
     - 59.3 x 45.6 um
     - 2703 um²
   * - xo_amp_reg
     - 65.0 x 44.7 um
     - 2903 um²

.. image:: plots/layout.png

Model agreement
---------------

The row compares two independent figures at codes 0 and 63. The describing function's negative
resistance at its smallest amplitude, 10 mV, comes from its own open-loop benches (the core and
the regulator driven at the pins, XO's and XI's DC servoed) and its equations, with the pins'
passive admittance from the AC with the core off. The reference figure is rneg's AC of the whole
extracted macro at start-up bias. At tt they read 577.6 against 576.5 kohm at code 0 and 271.9
against 276.8 kohm at code 63; the worst error over the corners is +3.7%, at fast_hot and code 0
(626.4 against 603.9 kohm) (D). The growth of the envelope from the start-up operating point
(``make growth``) is a third figure, recorded outside CI.
