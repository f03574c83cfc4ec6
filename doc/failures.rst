Design failures
===============

Each failure met while the first-cut circuit was built, with its cause and its fix. Figures come
from schematic simulations at tt unless a corner is named.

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
