Production trim
===============

The tester trims every part at 25 C and 1.8 V with the procedure of ``hooxal/production.py``: a
reading at mid code, a code picked from the pulling model, a second reading, C1 rescaled from the
slope between the two, and the code nearest 32768 Hz on the rescaled curve. The residual is the
part's frequency at 25 C at its final code, against 32768 Hz. The rows ``residual_low`` and
``residual_high`` hold it within ±2 ppm over 1000 sampled crystals at each process corner.

Conditions of the residual
--------------------------

The residual rows take the loads at 25 C and 1.8 V with the corner's process models. The model
bench runs the pins' AC at every code and the two mid-code operating points (core on and core off)
a second time for them, with ``.temp 25`` and ``.param vdd=1.8`` placed after the corner's header,
where ngspice keeps the last of each. The bench fails unless every analysis in those logs reports
25 C. The trim range and step rows keep the corner's own temperature and supply.

The supply is the nominal 1.8 V because the tester holds it there while it trims, so the loads
that decide the final code are the loads at 1.8 V. In use, a supply elsewhere in 1.62 to 1.98 V
moves the frequency away from the trimmed value as temperature does. That pushing is a condition
of use, not an error of the trim, and it is not measured here.

The tester's table of pin capacitances is the one at tt and 27 C. At 25 C the pins at tt differ
from it by less than 3 fF. At the other corners the procedure takes up the difference, because it
anchors the curve on its readings and rescales C1 from their slope.

Error model
-----------

Each crystal and each part's pass through the tester are drawn with fixed seeds (seed 1 for the
crystals and the counter's phase, seed 2 for the tester). Every draw is uniform within its limits.
The uniform shape is an assumption, because the datasheets and a tester state limits only.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - Term
     - Model
     - Source
   * - Tolerance at 25 C
     - ±20 ppm at 6.0 pF
     - ACT, "3 x 8 Series 3.0 x 8.0mm Watch crystal", Parameters Specification table
   * - C1, C0
     - ±20% about 3.0 fF and 1.8 pF
     - assumed, since the datasheet gives typical values only
   * - Turnover T0
     - 25 ± 5 C
     - same table
   * - Parabolic coefficient K
     - -0.035 ± 0.0086 ppm/C²
     - same table
   * - Timebase error
     - ±0.1 ppm a part, positive fast
     - the tester's stated limit (a disciplined reference)
   * - Handler temperature
     - 25 ± 1 C a part
     - the tester's stated limit
   * - Counter
     - reciprocal, 1 s gate, 100 MHz reference, 0.01 ppm a reading with a random phase
     - the tester's counter
   * - Settle time after a code change
     - 60 ms, every change
     - the code-step bench (``make codestep``): at most 49.6 ms, from code 63 to 0 at slow_cold

A crystal's frequency moves from its 25 C value by K ((T - T0)² - (25 - T0)²), so its tolerance
stays the one stated at 25 C. The counter reads a part at the handler's temperature, and a
reference that runs fast by e reads every frequency low by e. The model refuses a reading taken
less than the settle time after a code change, because it holds no frequency for the pins'
recovery.

The ESR is not drawn. The frequency model has no term for the ESR or the amplitude, since the
crystal's datasheet gives a maximum drive level (1.0 uW) but no change of frequency with drive.

Error budget
------------

The trim corrects whatever the readings show, so each error of the readings returns in the
residual with its sign reversed. A handler at 25 + dT shifts a reading by K (2 (25 - T0) dT + dT²).
The worst case takes the largest K and T0 at 20 or 30 C, which gives |K| (10 dT + dT²) towards
positive residuals and |K| (10 dT - dT²) towards negative ones, because the curvature always lowers
the reading. The quantisation is half the largest step between the two codes that bracket
32768 Hz for any crystal within the spreads. It falls on a crystal with C1 +20% and C0 -20%, whose
steps are the steepest, near code 20 at tt and code 12 at slow_cold.

.. list-table::
   :header-rows: 1

   * - Term (ppm), timebase ±0.1 ppm, handler 25 ± 1 C
     - tt
     - slow_cold
     - fast_hot
   * - Quantisation, half the largest landing step
     - 1.14
     - 1.31
     - 1.02
   * - Timebase
     - 0.10
     - 0.10
     - 0.10
   * - Handler, high / low
     - 0.48 / 0.39
     - 0.48 / 0.39
     - 0.48 / 0.39
   * - Counter
     - 0.01
     - 0.01
     - 0.01
   * - Worst-case sum, high / low
     - +1.73 / -1.65
     - +1.90 / -1.81
     - +1.61 / -1.52
   * - Residual with a perfect tester, 1000 crystals
     - -0.92 to +1.03
     - -1.29 to +1.16
     - -0.81 to +0.91
   * - Residual with the stated tester, 1000 crystals
     - -1.03 to +1.10
     - -1.28 to +1.28
     - -1.00 to +1.07

These figures come from the model bench at each corner (``make datasheet``, which runs
``signoff sim signoff/hooxal.toml model --samples 0``), with the pins from the AC of the macro with the extracted reference,
core and regulator and the banks as schematics. The worst-case sum leaves the procedure's own error
out (the nearest code picked on the rescaled model rather than on the part), which the perfect
tester's residual shows to stay inside the half step over the sample.

At slow_cold the worst case leaves 0.10 ppm of the ±2 ppm. With the loads of the slow_cold run on
the bank as it stood before its switches closed on a Miller ramp (worst case 0.04 ppm then), the
residual over the 1000 crystals reached (model):

.. list-table::
   :header-rows: 1

   * - Timebase, handler
     - Residual
     - Parts outside ±2 ppm
     - Worst-case sum
   * - ±0.1 ppm, ±1 C
     - -1.34 to +1.28 ppm
     - 0
     - +1.96 / -1.88 ppm
   * - ±0.1 ppm, ±2 C
     - -1.50 to +1.60 ppm
     - 0
     - +2.53 / -2.18 ppm
   * - ±0.1 ppm, ±3 C
     - -1.69 to +2.29 ppm
     - 2
     - +3.18 / -2.40 ppm
   * - ±0.5 ppm, ±1 C
     - -1.53 to +1.71 ppm
     - 0
     - +2.36 / -2.28 ppm

The residual of ±2 ppm therefore holds for a tester whose timebase is within ±0.1 ppm and whose
handler holds the part within 25 ± 1 C, with 0.10 ppm to spare in the worst case at slow_cold. A
looser tester is never the answer to a short budget. The lever is the step where the pulling is
steepest and the crystals land: at slow_cold that is the low codes, where the crystal at the
spreads' corner steps by 2.62 ppm on the present bank (2.75 ppm on the bank before the Miller
ramp). A landing step of at most 2.4 ppm there would
leave 0.2 ppm in the worst case; the bank's unit is unchanged.
