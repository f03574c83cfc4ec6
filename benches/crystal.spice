* ACT, "3 x 8 Series 3.0 x 8.0mm Watch crystal", Parameters Specification table,
* 6.0 pF load option, at its 25 C values: C1 3.0 fF, C0 1.8 pF, ESR 30 kohm maximum
* and 27 kohm typical. L1 puts the series resonance at 32761.70 Hz, so that the
* nominal part reads 32768 Hz at a 6.0 pF load.
.subckt crystal a b esr=30k kick=0
Lm a m1 7866.58
* kick sets the arm current at the operating point and lets go at once
Ikick m1 a pwl(0 {kick} 1n 0)
Cm m1 m2 3.0f
Rm m2 b {esr}
C0 a b 1.8p
.ends crystal

* the motional arm left out, for benches that put their own source across it
.subckt crystal_static a b
C0 a b 1.8p
.ends crystal_static
