Design failures
===============

Each failure met while the circuit was built and drawn, with its cause and its fix. Figures come
from schematic simulations at tt unless a corner or an extracted layout is named.

Pad diodes gave microamperes of false current
---------------------------------------------

The first board model used the kit's plain junction diodes (``diode_pw2nd_05v5`` and
``diode_pd2nw_05v5``) at 100 um2. In the core's open-loop bench the XO source then carried
2.9 uA at a reverse-biased pad, and the XO servo settled at a false point near 0 V. The plain
models carry an internal series resistance of a few hundred pico-ohm, whose conductance swamps
the nA currents of the macro in the matrix. The board now uses the kit's ESD diode models
(``diode_pw2nd_05v5_esd`` and ``diode_pd2nw_05v5_esd``), which put 1.1 ohm in series. They give
23 pA of reverse leakage and 58 nA at 0.3 V forward at fast_hot, for 100 um2.

Beta multiplier off its n UT ln K
---------------------------------

With the eight K units' body on vss, their source sits 68 mV above their body and the reference
current no longer follows n UT ln K / R, so the core's start-up gm would not be M ln K / R. The
K units now have their body on their common source (an isolated p-well in the layout), and each
of the four resistor segments grew from 92 to 118 um so that a branch stays near 25 nA
(30.8 nA in a unit mirror with its drain at vdd, refstart at tt).

XO pushed towards vdd by Rf's rectification
-------------------------------------------

Rf is a pmos in weak inversion, and its rectification is meant to lift the follower output above
the gate DC. In the first cut the follower passed XO's swing to its output, so Rf saw about
375 mV across it, and at 250 mV on XI the core's open-loop bench put XO's DC at 1.41 V, leaving
M2 0.27 V at XO's peak. The follower output now has 2.9 pF to vss and the follower runs at about
a tenth of the reference current, which keeps most of XO's swing off Rf. XO's DC at 250 mV fell
to 0.72 V.

A measure named after a node
----------------------------

In the regulator's open-loop bench a measure named ``vbcore`` made a vector that the next measure
of ``v(vbcore)`` read instead of the node, and the drift check saw 889 mV. Measures in the benches
now carry names that are not node names.

A drifting slicing level read as a frequency error
--------------------------------------------------

The first whole-circuit run at tt read the clock 75.7 ppm high on rising edges, against the
function rows' 50 ppm, although XI's own rising and falling edges put the crystal near -13 ppm.
XI's DC was still moving by about 8 mV in the last 100 cycles, because the transient starts it
from an estimate, and the squarer's input follows XI's DC through its coupling capacitor for
tens of milliseconds at tt. A slicing level that moves shifts the rising edges one way and the
falling edges the other. The frequency measure now averages the rising-edge and the falling-edge
estimates over the same window, which cancels a linear drift; the same run then read -19.3 ppm.
The squarer's slow re-centring itself is still open: its input pseudo-resistor is a pair of lvt
pfets that leak about 1 pA at tt, so its input re-centres in about 30 ms at tt and about 1 s at
slow_cold.

Open-loop benches that had not settled
--------------------------------------

At slow_cold the regulator's open-loop bench still moved by 7.9 mV in its last cycles at 300 mV,
and at fast_hot the whole-circuit envelope grew at 35% of the ESR, because the equilibrium had
been interpolated across a 100 mV step where the regulator cuts the core off sharply. Both
open-loop benches now continue a run that has not settled from the state it ended in, and the
equilibrium is refined by up to three more points inside the bracket.

Detector ripple on vbcore
-------------------------

At fast_hot the whole-circuit envelope still grew at 43% of the ESR after the equilibrium was
refined, while vbcore carried 100 mV of ripple at 32 kHz. The detector's mirror diode ran at
tens of nA, so the 1.8 pF on its gate made a pole near 80 kHz and passed the rectified pulses
into the core bias almost whole; M2 was then pulsed, which the open-loop core bench, with a
steady vbcore, does not see. A pfet resistance in weak inversion, biased from an lvt replica at
about 0.7 Gohm, now sits between the mirror diode and the copy's gate, with the 1.8 pF on the
gate side, about 1 ms as the plan intended. The offset sink grew from L 10 to L 5 to take the
replica's current. The envelope at fast_hot then settled to +3.6% of the ESR.

Corners swapped in the sizing script
------------------------------------

The first sizing run held the three corners as circuits of one ngspice process and chose each
with setcirc by its load order. It printed fast_hot's reference current (42.8 nA) under tt and
tt's under fast_hot, because ngspice numbers its circuits newest first. Choosing each circuit by
its title then showed a second fault. A reset of a circuit that had been reset before and was not
the newest reloaded the newest circuit's deck, so tt's circuit was replaced by a second fast_hot.
Each corner now has an ngspice process of its own, and every evaluation checks that the circuit
runs at its corner's supply.

Sink lengths past the kit's bins
--------------------------------

With the follower, Rf replica and pad-bias sinks allowed up to L 40 um, a sizing candidate at
L 22.7 um failed to parse, because the kit bins nfet_01v8 only up to L 20.2 um. That circuit
could not be reset again, so every later candidate in the same process failed too. The sink
bounds now end at L 20 um, and a worker starts its simulators afresh after any failure.

Mirror fingers narrower than the loads
--------------------------------------

The first layout of xo_bias drew M10 and M11 as two fingers of W 1 um each, interdigitated
a b b a. The extraction then held four W 1 um pfets where the pmos units that copy vbp in the
other blocks are W 2 um, and the narrower device falls in another model bin. With the extracted
reference in the models configuration, rneg at tt drew 495.5 nA from the supply instead of
538.6 nA, and read 638 and 310 kohm at codes 0 and 63 against 596 and 272 kohm on the
schematic. M10 and M11 are now one finger each, as in the schematic, side by side between two
dummies, and the same run drew 539.5 nA.

A start-up device extracted back to front
-----------------------------------------

The extraction names the right-hand terminal of a one-finger device its drain, and the first
layout had M13's schematic drain (start) on the left. M13 sits at about 8 uV from drain to
source, where the model is not symmetric, and with its terminals exchanged the crystal's test
current moved vbn 4.4 times as much at 32 kHz (16.6 against 3.7 kV/A at code 0). rneg at tt
then read 625 and 295 kohm at codes 0 and 63 against 596 and 272 kohm on the schematic, with
the same reference current. Every device in the layout now has its schematic drain on the
right, and rneg read 595.2 and 272.2 kohm with the extracted reference.

Rule findings in the first draw of xo_core
------------------------------------------

Magic's full rules found four kinds of error in the first draw of the core, all mended in its
script:

- The xi pin left Cg's bottom plate on a metal 3 strip 0.05 um below the plate, joined to it at
  one end only. Metal 3 that is not part of the plate's own outline must keep 1.34 um from the
  MIM layer whatever its net (capm.11), and 0.3 um from the plate (met3.2). The strip is now a
  downward extension of the plate itself.
- The via stacks that bring the gate and xs up to the top plates had metal 3 pads below the
  minimum area (met3.6). They now have pads of 0.6 x 0.6 um, 1.34 um clear of both capacitors.
- The far ends of the three L 20 sinks lay 21 um from the ring, beyond the 15 um that the
  latch-up rule allows between n-diffusion and a substrate tap (LU.2). Tap lines now run
  between the stacked sinks and join the ring.
- At each dummy of the load row, the source via's metal 1 pad and the gate tie left a 0.04 um
  notch (met1.2). One metal 1 block now covers both.

Amplitude under mismatch at slow_cold
-------------------------------------

The model bench at slow_cold and code 63 solved 216 mV on the first circuit, and its twelve
fixed-seed samples ran from 185 to 259 mV, so the amplitude row failed under mismatch. The set point
is where the detector's rectified current reaches the pool less the core's need over eight, so
every current in that balance counts. Three pairs dominated: the detector's reference current
came through a pfet copy of vbp (W 2 L 4, about 6% a device) while the pool came through vbn, and
the mirror from the detector to vbcore was another W 2 L 4 pfet pair. The regulator now makes
its own reference diode from one pfet copy and mirrors the pool, the offset and the filter replica
from it, so that copy's error scales both sides alike. Every nfet on that diode is one W 2 L 4
unit (the detector four in series, an eighth of the two-unit reference), and the mirror to
vbcore is W 4 L 8. The detector at an eighth raised the set point, and a larger coupling MIM
(Cc 8.5 um against 7 um) raised the divider's share so that the exponential works at a steeper
point. At slow_cold and code 63 the same twelve seeds then gave 233 to 259 mV, 246 mV nominal
(model bench, schematic core and regulator with the extracted reference).

Squarer input re-centred by leakage alone
-----------------------------------------

The squarer's gate1 was held at trip by two lvt pfets with their gates on their own middle node,
which pass only their off-state leakage, about 1 pA at tt. gate1 therefore followed XI's DC in
about 30 ms at tt and 0.45 s at slow_cold, while that DC falls by about 205 mV during start-up, and
the duty sat near 18 or 82% for about half a second. gate1 is now re-centred through MOS
resistances biased from replicas on trip. With no swing, a 10 mV step of XI's DC decays with a time
constant of 0.68 ms at tt, 0.98 ms at slow_cold and 0.35 ms at fast_hot (squarer alone, schematic,
run by hand). Under a 200 mV sine, a step of 0.21 V leaves at most two cycles outside 40 to 60% at
any corner, and a step up leaves none (squarer_step, worst cycle 59.6% at slow_cold), because the
resistances conduct far more when gate1 is both offset and swinging.

A one-sided re-centring resistance rectified the swing
------------------------------------------------------

A replica-biased nfet from trip to gate1, as in the regulator's detector, conducts exponentially
when gate1 swings below trip and saturates above it, so gate1's DC rose until its mean current was
zero. With the nfet stack alone, gate1 sat 81 mV above trip at 200 mV and 245 mV above it at 450
mV, and the duty was 70.7% and 78.8% at tt (squarer alone, schematic, run by hand). An lvt pfet
stack biased from its own replica now sits in parallel, so the pair conducts alike in both
directions and only the ratio of the two stacks' currents shifts gate1. The pfet stack was
shortened from two L 10 units to two L 7 units to centre the duty at tt, which moved it from 51.9%
to 50.3% at 200 mV.

pfet replica out of saturation at fast_hot
------------------------------------------

trip sits at 0.42 to 0.53 V, so a regular pfet replica, or one with its well on vdd, would need its
gate below vss. An lvt replica of W 32 with its well on trip ran at a source-gate voltage of 16 mV
at fast_hot, where the lvt pfet's current at zero bias is close to the 4.5 nA it carries. Its drain
was then out of saturation, its stack carried 2.5 times the nfet stack's current, and gate1 sat 14
mV below trip in oscillation. The wells of the pfet replica and its stack now sit on vgn, about 0.4
V above trip, whose body effect raises that voltage to about 60 mV at fast_hot and keeps the
stack's p+ ends reverse-biased while gate1 swings above trip.

Junction leakage inside the resistance stacks
---------------------------------------------

The stacks carry only a few pA, and each inner node of a stack loses about 1 pA through the
junctions that the schematic gives every device. With five W 0.42 L 10 nfets in series, the
operating point left gate1 3.8 to 6.1 mV below trip, and the duty bench's check of 1 mV rejected
it. The nfet stack is now three L 17 units (the kit has no model for W 0.42 above L 20), so the
inner leaks of the two stacks largely cancel at gate1: 1.5 mV at tt, 1.7 mV at slow_cold and 1.3 mV
at fast_hot. The duty bench now accepts 5 mV, still far below what a failed operating point leaves.

Half-size mirrors from narrow devices
-------------------------------------

The local bias diodes were first fed at half a unit from devices of half the width (W 1). The
narrow devices are not half a unit: an nfet unit mirrored from the local diode carried 63 nA
against 30.9 nA from the shared vbn, and a pfet unit from the local diode 13 nA. Each half-unit
feed and each local diode is now a stack of two full units, which mirrors within 8% (33.4 against
30.9 nA for the nfet unit at tt).

Squarer kick-back on the shared bias lines
------------------------------------------

The first stage's tail and load, and the Schmitt trigger's starving devices, sat on the shared vbn
and vbp lines, which also bias the regulator and the core. At 0.8 mV on XI the squarer put 154 uV
of 32.768 kHz ripple on vbn, and at 200 mV it put 132 uV on vbn and 438 uV on vbp (squarer_kick at
tt, squarer alone with the duty bench's reference stand-in, schematic). Every squarer device now
takes its bias from local diodes with 1 pF each, fed through half-unit stacks from the shared
lines. The same bench then reads 0.015 uV on vbn and 0.0001 uV on vbp at 0.8 mV, and 0.11 uV and
0.009 uV at 200 mV. The local stacks and the replica feed cost about 30 nA, so the squarer draws 82
nA at tt and 200 mV, against 52 nA before.

Squarer slicing offset under mismatch
-------------------------------------

Twelve fixed seeds at tt and 200 mV put the squarer's duty between 48.3 and 51.3% and its slicing
offset at XI between -10.7 and +8.0 mV, with a sigma of 5.6 mV (the squarer bench under mismatch,
schematic). The circuit before these changes gave 47.0 to 51.6% and -18.9 to +9.8 mV on the same
seeds.

A start-up fault that missed the drawn reference
------------------------------------------------

The planted start-up fault moved M12's drain from vbp to vbn in the schematic and rebuilt the
netlists, but the models configuration simulates the extracted layout of xo_bias, so the patch
no longer changed what refstart simulates. The fault now makes the same slip in the layout
script, with a metal 2 strap from M12's drain to the vbn line in place of the jog to the vbp
trunk, and rebuilds the layout. The extracted devices then differ from the clean ones only in
M12's drain, and refstart on the extracted layout read settle_ms = 2 ms at all three corners
after both ramps, against at most 7.3 us without the fault.

A notch in the regulator's shared bottom plate
----------------------------------------------

Cf and Cbc share one bottom plate on vdd, joined by metal 3 in the 0.84 um gap between their
top plates. The first draw of xo_amp_reg filled the gap only over the height of the top plates,
which left 0.2 um notches at both ends of the gap and a small hole where the plate's extension
over the vdd rail begins. KLayout's deck read the two plates as separate bottom plates 0.44 um
apart (capm.2b, at least 1.2 um) and flagged the hole (m3.7), and Magic's rules flagged the
notches (met3.2, met3.3d). The fill now spans the plates' full height with their margins.

Regulator state from a run that had not settled
-----------------------------------------------

The regulator's open-loop bench first let vbcore float, and near the core's cut-off vbcore is a
node driven by a few nA, so at slow_cold one amplitude took eight continued runs. Holding vbcore
at its start-up value and reading the regulator's output as the holding current settled faster,
and a DC sweep of the same node (the bias curve) turns that current into vbcore. The first
version took the holding current once its change over ten periods fell below 1%, but the filter
behind the detector settles over milliseconds at slow_cold. osc at slow_cold then started its
transient 6.8 mV below the vbcore at which the loop settles, and the envelope's net resistance
read -12.0% of the ESR against the 10% of the project row. The bench now takes three consecutive
ten-period windows of the holding current, extrapolates them as a first-order settling, and
continues a run until the last window lies within 1% of the reference current of that value. The
same osc run then read +0.2% with a vbcore drift of -1.2 mV.

Extracted divider raised the amplitude
--------------------------------------

Extraction of the drawn regulator put about 60 fF on the detector's gate, where the schematic had
a 3 fF estimate, so the divider gave the detector a smaller share of XI. The model's amplitude
rose by 10 to 20 mV at every corner, to 246 to 422 mV over the extreme codes and the 20 kohm
crystal (model bench, extracted core, reference and regulator). Cc grew from 8.5 to 8.7 um,
which brought the range back to 240 to 408 mV, about equally far from both limits.

A sizing search with every candidate inside its bounds
------------------------------------------------------

The cost of the sizing script is the sum of the penalties outside the bounds and of the area
above its target, so every candidate inside every bound costs nothing. In the recorded run
(``make size``, ``hooxal/sizing_result.txt``) the whole first population was already inside every
bound, and differential evolution stopped after nine generations on a point chosen by its seed
(M1 W 3.77 L 1.29, unit L 3.6, resistor segments 122 um, sinks L 10.5 and 12.5). The present sizes
cost nothing either (``python3 -m hooxal.sizing --present``), with more negative resistance at
slow_cold and code 63 (195.5 against 186.2 kohm), and they are the sizes that the drawn core was
drawn and checked at. The schematics therefore keep them. Before that run the start-up current's
upper bound was moved from 300 to 400 nA, because the reference follows n UT ln K / R and fast_hot
puts 70 C and low resistors together, so the current spans a factor of about 1.9 over the corners
and no resistor length kept both 300 nA at fast_hot and 180 kohm at slow_cold.

Trim reach with the loads 20% off
---------------------------------

The production procedure was run over 1000 sampled crystals with a fixed seed
(``hooxal.production.residuals``, model), the tester holding the plan's typical loads and the
true loads scaled from them. With the true loads equal to the tester's, the residuals ran from
-1.01 to +1.01 ppm, with them 10% below from -0.91 to +0.91 ppm and 10% above from -1.28 to
+1.10 ppm. With the true loads 20% below, 75 crystals between +14.2 and +20 ppm ended at code 63
at up to +7.43 ppm, because the smaller load cannot pull them down to 32768 Hz. With them 20%
above, 54 crystals between -19.9 and -15.7 ppm ended at code 0 at down to -7.79 ppm. The crystals
within reach stayed inside -0.78 to +0.82 ppm and -1.21 to +1.27 ppm, so the procedure is not
the cause. The model bench's AC of the pins then gave loads within about 10% of typical at
every corner (CL 4.25 to 8.15 pF at tt, 4.68 to 9.14 pF at slow_cold, 3.85 to 7.23 pF at
fast_hot), and with the tester's table typed from tt the residuals stay inside -1.34 to +1.20 ppm
at the three corners (``make datasheet``, model).

Poly resistor bodies silent in .noise
-------------------------------------

The kit models the body of ``res_xhigh_po`` as a resistor whose value is an expression of its own
voltages, and ngspice gives such a resistor no noise. In a check with one 118 um piece, only its
two head resistors made noise. The jitter estimate's decks now put a plain resistor of each
body's own value, taken from its operating point, beside each of the reference's 32 extracted
pieces, with a noiseless conductance of the opposite sign, so the operating point stays where it
was (the supply current moved by 1.1e-6 at slow_cold). A short noise run checks that they
contribute. At tt the restored noise raises the estimate's part from the macro's noise on XI from
1394 to 1442 ps and the core's part through the crystal from 0.424 to 0.437 ps (the estimate's
development runs at the model bench's equilibrium, extracted).

A noise summary count that cut the spectrum
-------------------------------------------

ngspice keeps each device's integrated noise only when the noise command is given a summary
count, and with a count of 1000 over a 451-point sweep the spectrum kept a single row. The poly
check now has a short run of its own (5 points a decade, 1 kHz to 1 MHz, a summary at every
point), and the spectra come from separate runs without a count.

A test tolerance that passed a factor of 2 pi
---------------------------------------------

``pytest.approx`` adds an absolute tolerance of 1e-12 to every comparison, more than the jitter
figures in seconds (3e-14 s in the test near the carrier). A test therefore passed with the
crossing slope written as f0 I in place of w0 I. Every comparison in the jitter tests now sets
``abs=0``, and each known answer was checked to fail under that change and under a halved weight.

A power-on transient with no operating point
--------------------------------------------

The start-up figure's power-on transient ramped the supply from 0 V with the board's ESD diodes
on both pins. At slow_cold every gmin and source stepping of its first point failed, and the
transient's own first point stopped on the diode from XI to vss with no solution, at 0 and at
50 mV of supply alike. Without the diodes the run went through. The ramp now starts at 0.3 V,
below every threshold, where the operating point solves, and runs through 100 ohm with gear
integration (no resonator is in this run). XI's pad bias then settles 85 ms after the ramp at tt
(model bench, extracted).

A supply split with no supplies
-------------------------------

The first deck for the supply current by block gave every block its own vdd pin and wrote the
sources into a string that never reached the deck. Every block then floated, and the run stopped
at its check that the reference had started (1.9 pA in the unit mirror). The sources are in the
deck, and the model bench at tt gives 49.7 nA for the reference and 84.7 nA for the core
(extracted).

Clock edges counted from jittering periods
------------------------------------------

At 100 points a cycle single clock periods in the whole circuit jitter by up to 2% on rising
edges and 9% on falling edges, because the starved squarer's edges follow where the time steps
fall on XI. The code-step bench first took the clock's rate from the last ten periods before the
step, which was 0.05% off, and over the 2000 periods after the step from 32 to 24 at fast_hot it
counted two edges more than were due. Each polarity's rate and phase now come from a straight-line
fit of its last 100 edges before the step, and the same waveform then read no edge lost or gained.

Envelope drift at coarse time steps
-----------------------------------

Started at the describing-function equilibrium at tt, the whole circuit's XI amplitude fell at a
net resistance of -85 kohm with 30 points a cycle and of -1.7 kohm with 100 over cycles 150 to 300,
where the osc bench reads -60 ohm with 1000. The step from 30 to 27 kohm that probes the amplitude
loop would have been swamped. M1's current and the detector's flow in short pulses near XI's peaks,
which coarse steps integrate poorly, so the transient's own equilibrium moves with the step size,
while trap itself leaves the resonator undamped. 1000 points a cycle over the loop's few hundred
milliseconds would cost six to seven CPU hours a run, so the ESR-step bench runs at 100 points and
runs the same deck without the step beside it. The difference of the two envelopes, added to the
level before the step, is the loop's response, since the drift is the same in both. In the
recorded run the run without the step lost 14.9 mV over 0.3 s and wandered by about 3 mV, and
the difference kept a ripple of about 0.2 mV.

XI's DC held by tens of picoamperes
-----------------------------------

XI's DC came from one weak-inversion pfet (W 0.42 L 8) biased by a replica at about a tenth of the
reference current, about 0.8 Gohm, whose reach was its own subthreshold current of tens of pA. A
DC sink on XI with the whole macro at code 32 pulled XI from 0.95 V to below vss between 75 and
100 pA at tt, so a humid board or a real I/O pad would have stopped the crystal. The pad bias is
now a saturating source: Mxb (lvt, W 0.5 L 2) between XI and a diode Mxd one small vsg below
vdd, its gate from a replica Mxra and Mxrb 17 times its width carrying one reference unit, so it
saturates near a seventeenth of the reference current and is about 10 Mohm at rest. A sink swept
on XI at code 32 (the leak bench's composed deck with its sink swept by hand, extracted core)
takes XI out of the leak rows' window of 0.7 to 1.5 V at 3.1 nA at tt and 1.2 nA at slow_cold,
and to below 0.2 V at 3.4 and 1.5 nA; a source on XI up to 19 nA leaves XI inside the window at
both corners. The rest conductance costs negative resistance at start-up, which the ledger
Negative-resistance margin carries.

The describing function first treated the pad bias as part of the linear network, at its
conductance at rest. In oscillation it saturates and loads XI far less, so the core bench now
servos XI's DC to zero mean pad current and the describing function adds the difference between
the pad's in-phase conductance and its rest conductance (``gxi``, -51 nS at 333 mV at tt, core
bench of the osc run) to the pins' admittance. Its regulator bench first held XI's DC at the
operating point's value; with a pad of nA reach that drives the pad off its balance and pulses
its replica, so that bench servos XI's DC too.

XO at vdd lifted M1 into strong inversion
-----------------------------------------

With XO held at vdd, the follower and Rf lifted M1's gate into strong inversion, and the macro
drew 181 uA at tt and 300 uA at fast_hot (operating point, XO tied through 1 ohm to vdd). A
limiter in M1's source would have cost gm in its triode region. The follower's drain is now fed
by three reference units (pfet W 2 L 4 each, gates on vbp), the most the follower can draw, and
a diode M1r (nfet W 0.42 L 1) on the follower's output clamps xs where M1, 9 to 16 times M1r's
width, draws about three times its start-up current. The first cut used two units, and the
follower's drain then swung by 1.3 V each cycle as the limit engaged at XI's peaks and kicked vbp
through the limiter's gate capacitance; three units keep it out of the limit in oscillation, and
0.4 pF of gate capacitance (Mcl, pfet W 4 L 12) sits on vbp beside the limiter. The short bench
(``benches/short.sp``, a 20 ms transient with each pin shorted through 1 ohm and no crystal)
gives at most 1.38 uA at tt (XO to vdd) and 1.11 uA at slow_cold (project row ``short_supply``).

A gate node isolated by a pfet that was off at slow_cold
--------------------------------------------------------

The first drawn core fed the limiter's gates from vbp through a pfet of W 0.42 L 8 with its gate
at vss, about 0.7 Mohm at tt, meant to keep the limiter's kick-back on a gate node of its own.
At slow_cold vbp sits at 0.62 V, below that pfet's threshold, so the pfet was off, the gate node
floated up to 0.73 V on the well's leakage, the limiter starved the follower, and XO rested at
vdd with M1 off: the model bench read a start-up negative resistance of -81 kohm at slow_cold
(operating point of the model bench, extracted core). The limiter's gates are now on vbp
directly, with Mcl beside them. The leak bench at slow_cold then reads XO at 1.16 V and at least
190 kohm at start-up.

A power-on operating point that did not converge
------------------------------------------------

The start-up bench solves the operating point at its supply ramp's first value. At slow_cold
with 0.3 V there, once the core's pad bias and limiter added gates on vbn and vbp, ngspice found
a singular matrix in the reference's resistor chain, whose nodes are held by junctions alone at
0 C, and the model bench stopped. Neither smaller pivots nor source or gmin steps helped; only a
shunt on every node or a larger gmin did, and those add currents of the order of the start-up
gate's leakage. From 0.35 V the operating point converges at every corner, and the ramp starts
there, still below every threshold.

A servo that rode on the drive
------------------------------

With the new pad bias the osc run at tt (extracted) read an envelope net resistance of -64.6% of
the ESR, and vbcore drifted 41 mV from its start within 100 cycles, while the amplitude stayed
within 3 mV of the describing function's. The regulator bench's XI servo integrated the pin's
whole current, its capacitive current at the fundamental too, into the source that sets XI's DC,
so that source carried a ripple at the fundamental and XI swung 311.7 mV where the run was named
333 mV (regulator bench at 333 mV, tt, by hand). The regulator's state was therefore the one for
a smaller amplitude, and the detector's gate sat 4.2 mV below its level in the whole circuit.
XI's servo now takes the current through two low-pass poles of three periods each. In the same
bench XI then swings 332.8 mV and the detector's gate sits within 0.1 mV of the whole circuit's.
The same filter on XO's servo made it ring at fast_hot, where its loop crosses near the poles, so
XO's servo integrates its current whole, as before. The osc runs then read -9.6%, +1.0% and -9.0%
at tt, slow_cold and fast_hot (osc, extracted; project row ``envelope_settled``, at most ±10%).

Full-scale code changes cut M1 off
----------------------------------

Each off branch of the trim bank holds its bottom plate near vdd through a holder of about 10 pA,
and the branch's switch pulls it to vss within microseconds once its code bit rises. A change from
code 0 to 63 therefore moves every switched plate of all three banks by about vdd at once. Nothing
holds either pin at that speed, so both pins fall, and Cg carries XI's step onto M1's gate. The
code-change bench (``hooxal/codechange.py``) shows it. It drives the motional arm with a sine
current beside C0, the board and its pad diodes, sets the current's amplitude with a servo on the
arm's power balance during 12 ms, changes the code and runs 10 ms more at 40 points a cycle.
Its XI amplitude before the change is within 5 mV of the model bench's at codes 0 and 63 at every
corner. M1
counts as off in a period when its peak drain current stays below the mean current that M2
sources into XO. On the bank as it stood (``signoff sim signoff/hooxal.toml codechange --at
code=0,63 -j 2``, schematic bank and squarer input, extracted reference, core and regulator):

.. list-table::
   :header-rows: 1

   * - Change
     - Corner
     - XI lowest / top margin
     - XO lowest / top margin
     - M1 off
   * - 0 to 63
     - tt
     - -347 / 853 mV
     - -149 / -57 mV
     - 7.05 ms
   * - 0 to 63
     - slow_cold
     - -470 / 937 mV
     - 66 / -51 mV
     - 9.95 ms (the whole run)
   * - 0 to 63
     - fast_hot
     - -196 / 714 mV
     - -356 / -64 mV
     - 2.56 ms
   * - 63 to 0
     - tt
     - 160 / 570 mV
     - -1 / 740 mV
     - 0
   * - 63 to 0
     - slow_cold
     - 23 / 704 mV
     - 115 / 474 mV
     - 0
   * - 63 to 0
     - fast_hot
     - 219 / 390 mV
     - -6 / 1011 mV
     - 0

The top margin is the distance of the highest point below vdd. A change from 63 to 0 raises both
pins' swing at once, since the motional current is the same and the load is smaller, so the
regulator then lowers M1 and M2 together to 0.1 to 0.25% of M1's peak before the change. That is
the amplitude loop at work and is not counted as M1 off. The same runs at 80 points a cycle at tt
moved the pins' lowest points by at most 6 mV and M1's off time from 7.05 to 7.23 ms.

Each switch now closes on a Miller ramp. A MIM of a 32nd of the branch (C_m) joins the switch's
gate to its bottom plate, and the gate is pulled up by one finger of the bank's diode, about
10 pA, so the plate falls at 10 pA over C_m and the pin takes 32 times 10 pA from each branch that
is ramping. In the off state an nfet of W 0.42 L 1 holds the gate at vss. A first cut with C_m
alone failed: the gate, held by 10 pA only, followed the plate's swing almost whole, and in each
trough the off pull-down conducted backwards (its gate at vss, its drain below it) and pumped the
gate up, so the ramp ran fast. At tt it still took XI to -191 mV and M1 off for 4.3 ms, and a
later version with this fault alone left M1 off for 0.21 ms at fast_hot (both by hand from the
bench's deck). The gate now has twice C_m to ground, so it carries a third of the swing. Part of
that capacitance comes from a second inverter's output on bits 2 to 5, which lifts the gate by a
ninth of vdd as the pull-down lets go and shortens the wait before the ramp.

The holders that kept the off plates near vdd are gone. With them, every off plate sat near
1.56 V at tt, and a ramp of any speed had to move that charge through XI's pad bias, which
supplies only tens of pA. In the first cut XI's DC fell by about 0.4 V over the 10 ms after the
change and was still falling. Without a holder an off plate settles with its troughs just below
vss, where its switch conducts backwards, at 0.13 to 0.2 V mean at tt, and the ramp moves only
that. The holders also made most of the off-state loss: bank loss at code 0 fell from 1.84 to
0.02 nS at tt. A bank with no holders and the old fast switches left M1 off for 0.37 ms at tt (by
hand), so the ramp is still needed.

On the mended bank the same bench gives (same command, schematic bank and squarer input,
extracted reference, core and regulator):

.. list-table::
   :header-rows: 1

   * - Change
     - Corner
     - XI lowest / top margin
     - XO lowest / top margin
     - M1 off
   * - 0 to 63
     - tt
     - 373 / 763 mV
     - 610 / 686 mV
     - 0
   * - 0 to 63
     - slow_cold
     - 210 / 845 mV
     - 763 / 434 mV
     - 0
   * - 0 to 63
     - fast_hot
     - 491 / 668 mV
     - 374 / 963 mV
     - 0
   * - 63 to 0
     - tt
     - 157 / 629 mV
     - -4 / 400 mV
     - 0
   * - 63 to 0
     - slow_cold
     - 7 / 721 mV
     - 11 / 200 mV
     - 0
   * - 63 to 0
     - fast_hot
     - 220 / 459 mV
     - -12 / 600 mV
     - 0

After a change from 0 to 63, M1's lowest peak is 90, 99.9 and 78% of its peak before the change
at tt, slow_cold and fast_hot. A change from 63 to 0 releases every plate at vss at once. Each
jumps to its off level within a few periods, a fast step up of both pins, and the regulator then
cuts the core as before. The runs take 1.5 to 1.9 CPU minutes each, and at 80 points a cycle the
figures at tt moved by at most 10 mV. The bank-step bench (outside
CI, ``signoff sim outside/bankstep.toml bankstep --at code=0,63 -j 1``, one schematic bank with a
0.3 V sine on its pin) gives the time until the bank's capacitance stays within 1% of a unit of its
final value. From code 0 to 63 this is 11.2 ms at tt, 16.1 ms at slow_cold and 8.2 ms at fast_hot,
with a loss of up to 287, 328 and 274 nS per bank while the plates ramp. From 63 to 0 it is at most
0.17 ms. The bank loss row now reads at most 1.46, 2.06 and 1.11 nS (bank, schematic). The model's
trim figures, taken by hand with its own functions on the pins' AC of the extracted macro, are a
span of 92.3, 89.6 and 94.7 ppm (97.0, 94.3 and 99.2 before), a largest step of 2.31, 2.29 and
2.32 ppm, and production residuals of -0.94 to +0.99, -1.14 to +1.10 and -0.84 to +0.86 ppm.

Coarse time steps read as a slow start-up tail
----------------------------------------------

A growth of the whole circuit at tt with the typical ESR of 27 kohm (code 32, extracted,
trapezoidal at 100 points a cycle, from about 20 mV on XI at the start-up operating point, 320 ms)
grew at a net resistance about 20 kohm below the describing function's at every amplitude from
30 to 280 mV. It reached 285 mV in 282 ms against the model's 219 ms, and at 320 ms, at 292 mV,
still grew at 7.1 kohm against about 23 kohm. No slow node lags. vbcore was 0.891 V there, and
the describing function gives 0.892 V at 292 mV (its 0.918 V belongs to the 314 mV equilibrium
at 30 kohm).

Started at 100 mV with every slow node at the describing function's state for 100 mV, as the osc
bench starts at the equilibrium, the whole circuit showed the same shortfall within 100 cycles,
while M1's gate, vbcore, the detector's gate and the filter node stayed within 0.3 mV of the
describing function's values (run by hand, tt, extracted). The shortfall fell as the step was
refined. The table gives the negative resistance from the envelope over cycles 40 to 100 (40 to
60 for the whole circuit at 1000 points), against 278.0 kohm from the describing function.

.. list-table::
   :header-rows: 1

   * - Points a cycle
     - Whole circuit
     - Without the squarer
   * - 100
     - 247.7 kohm
     - 271.3 kohm
   * - 200
     - 263.9 kohm
     - 268.3 kohm
   * - 300
     - 269.9 kohm
     -
   * - 1000
     - 274.9 kohm
     - 273.5 kohm

At 100 points ngspice rejected 681 steps in 100 cycles with the squarer and none without it,
because every clock edge cuts the step, and the integration around those cuts takes energy from
the crystal. At 1000 points the squarer changes the rate by less than 1%. Without the squarer the
error changes sign at large amplitude, where M1's and the detector's currents flow in short
pulses at XI's peaks. At 280 mV (60.9 kohm from the describing function) the envelope over
cycles 40 to 200 read 77.0 kohm at 100 points and 65.1 kohm at 200 without the squarer, and
63.5 kohm for the whole circuit at 1000.

XO's DC does leave the describing function's value during growth, without changing the rate.
While gm exceeds what pays the ESR, XO swings 1.2 times XI at 122 degrees at 100 mV, where the
core's bench drives 0.59 times at 180 degrees. The follower output holds XO's peaks, so XO's DC
settled 53 mV below the bench's (0.992 against 1.045 V) with M1's gate DC unchanged.

The describing function therefore stands for the start-up, loop and amplitude figures, and the
circuit is unchanged. The rise bench runs the circuit's own growth from 20 mV without the squarer
at 200 points a cycle (0.6 CPU-s a cycle, against 0.86 for the whole circuit at 100), and the
ESR-step bench takes the same choice as a parameter (``squarer=0``).

A growth tail slower than the model's
-------------------------------------

The rise bench at tt (``signoff sim outside/growth.toml rise --corner tt``, code 32, the typical
ESR, extracted, 200 points a cycle without the squarer, 449 ms) stopped at its own check: over its
last 300 cycles the envelope still grew at a net 0.829 kohm, 3.07% of the ESR, against the 3% at
which the bench takes the amplitude as final. Its waveform, taken by hand through the bench's own
functions, gives a final amplitude of 312.3 mV against the model's 316.2 mV, and times from
20.6 mV to 50, 90 and 99% of it of 112.1, 218.5 and 396.7 ms against the model's 116.5, 235.0 and
345.0 ms. The envelope was 304.6 mV at 300 ms, 309.5 mV at 400 ms and 312.2 mV at 440 ms, so the
last percent creeps. That fits the bank's off plates, whose DC settles over tens of ms (Open
weaknesses, below), but the run holds no node that shows it. The bench now runs 1.6 times the
model's time to 99% instead of 1.3. The start-up row judges the time to 90%, which the model
gives within 7.5%, on the slow side.

Plan figures against simulation
-------------------------------

The plan's figures were estimates; where the simulation disagrees, the circuit follows
the simulation and no limit moves.

.. list-table::
   :header-rows: 1

   * - Figure
     - Plan
     - Simulation (tt unless named)
   * - Beta-multiplier resistor for 25 nA a branch
     - about 3 Mohm
     - 3.5 Mohm (four 118 um segments of res_xhigh_po_0p35), refstart
   * - Reference current in a unit mirror
     - 25 nA
     - 30.8 nA, a unit mirror with its drain at vdd carries about 24% more than the branch (refstart)
   * - Negative resistance at start-up, code 63
     - 273 kohm at tt, at least 180 kohm at slow_cold
     - 276 kohm at tt, 191 kohm at slow_cold (rneg, extracted)
   * - XI amplitude
     - 300 mV at 27 C, 340 mV at 70 C
     - 313 mV at tt, 259 mV at slow_cold, 388 mV at fast_hot (model bench, extracted)
   * - Steady supply current
     - 230 nA
     - 342 nA (osc transient, extracted)
   * - Mid-code frequency error of the nominal crystal
     - about -11 ppm
     - -5.9 ppm (osc transient, extracted)

Open weaknesses
---------------

These were found in the block benches and are not mended yet.

- The core bench drives XO in antiphase with XI, while in the whole circuit XO sits 8 to 14
  degrees from antiphase (osc at tt, cycles 0 to 39, by hand). The envelope rows hold, but the
  osc runs read -9.6% at tt and -9.0% at fast_hot against -0.2% and +1.3% before the pad bias,
  with vbcore 2.2 mV above its start at tt, and -25% and -23% at code 0 with a 20 kohm crystal,
  which no row judges. A core bench that drives XO at the network's own phase would take this up.
- An off plate of the trim bank has no DC path but its switch, so in oscillation its mean rises
  from 0 at the operating point to 0.1 to 0.2 V, where the switch conducts in the troughs, with a
  time constant of tens of ms for the larger branches (three banks alone with the pins driven at
  tt's equilibrium, by hand). The pins' AC is taken at the operating point's plate levels. Started
  with the plates at their settled levels, the osc deck at tt (by hand, 40 cycles) ended with
  vbcore within 0.3 mV of the run started from the operating point's plates, and XI's and XO's
  DC within 5 and 14 mV.

- The ESR-step bench's envelope difference rises to 63% of its step in 52 ms, as the describing
  function's slope predicts, but then creeps from 2.3 mV at 64 ms to 3.4 mV at the end of the
  0.3 s run instead of settling with one time constant, and its ripple of about 0.2 mV is 6% of the
  step. The final level is extrapolated from the last three 15 ms windows, which the ripple bends,
  so the run's printed final level (3.0 mV above the start) and overshoot (19.7%) are not
  established. No slow node lags in the start-up growth (see the coarse time steps above), while
  at 100 points a cycle with the squarer the integration's own loss moves with the amplitude and
  over the run, which fits the creep. The bench takes ``squarer=0`` and ``points=200`` for a run
  that would tell the two apart, and that run has not been made.
- Besides its Miller capacitor, which scales with the branch, each off node of the bank carries
  about 3 fF whatever the branch size, which makes the LSB step 87.7 fF and the 31 to 32 step
  0.10 LSB large at tt (bank AC, schematic).
- The reference's start-up gate is held high by an off lvt pfet's leakage, between about
  0.01 pA at slow_cold and 1.3 nA at fast_hot. Twelve fixed seeds at slow_cold and at fast_hot
  all started and settled within 8.5 us after the 10 us ramp (refstart, project row
  ``reference_startup_mismatch``, extracted reference).
- With the first squarer, the operating point of rneg could leave the Schmitt trigger in either
  state. With only M14's source and drain exchanged in the reference's netlist, vbn, vbp and
  start kept their values, but clk settled high, the supply current fell from 539.5 to 493.2 nA
  and the negative resistance at code 0 rose from 596 to 668 kohm (rneg at tt, by hand outside
  CI). The squarer now has bias mirrors of its own, and this was not tried again.
