Design review
=============

The plan was reviewed before design work started, and again by a second reading of the plan and
the specification. Each fault below was found with a concrete failing case. The table gives the
fix that the first-cut circuit carries, or the reason for none, and the test or run that covers it.
A row still open names the entry of ``signoff/pending`` that holds it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 30 29

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The gate DC falls with amplitude, because M2 fixes M1's mean current. With Rf straight from
       XO, XO's trough reaches about -0.15 V at fast_hot and M1 is in triode at its current peak.
     - high
     - An nfet source follower on XO drives Rf, and Rf is a pmos in weak inversion whose own
       rectification lifts the follower output above the gate DC as the amplitude grows. The gate
       is AC-coupled from XI through a MIM, so no junction touches it. The pad ESD diodes
       (100 um2 each) are in every bench.
     - osc prints ``xo_min_mv``, ``xi_min_mv`` and ``xs_min_mv`` at every corner, and the project
       rows ``xo_headroom`` and ``follower_headroom`` hold XO and the follower output at fast_hot,
       code 0 and a 20 kohm crystal (451 mV and 308 mV in the schematic osc run).
   * - 2
     - An off bank branch pulled to vdd through a conducting pfet of a few Mohm is half on at
       32 kHz, adds 160 kohm of loss at code 0 and breaks the trim span and step.
     - high
     - The off bottom plate is held near vdd by a pfet of about 10 pA, disabled while the branch
       is on, which is about 4 Gohm at fast_hot. The switch junction stays reverse-biased by at
       least 1.17 V at 450 mV peak.
     - ``benches/bank_ac.sp`` and the project row ``bank_loss`` (at most 5 nS); the model bench
       takes both pins' C and G at all 64 codes and judges ``trim_range`` and ``trim_step`` (94 to
       99 ppm, 2.46 to 2.48 ppm over the corners).
   * - 3
     - The production procedure misses 2 ppm when its second correction uses the typical pulling
       model: about 1% of 1000 crystals fall outside.
     - high
     - The procedure (``hooxal/production.py``) rescales C1 from the slope between its two
       readings before rounding to the nearest code, and its readings carry the counter's
       quantisation.
     - ``tests/test_production.py`` with the crystal at -14.5 ppm, C1 +19% and C0 -20% (ends at
       +1.0 ppm); ``residual_low`` and ``residual_high`` over 1000 crystals at every corner (-1.34
       to +1.20 ppm).
   * - 4
     - The Pierce formula without the (gm C3)^2 term reads 9 to 17% high, which alone breaks
       the 15% agreement row.
     - medium
     - The osc bench uses the full two-node admittance of the whole netlist, taken by AC at
       start-up bias, and replaces only the real part of y21 by the large-signal transconductance.
     - ``tests/test_admittance.py`` checks the admittance against the closed form with the
       (gm C3)^2 term; ``model_agreement`` holds the equations' Rneg against the AC of the
       extracted macro at codes 0 and 63 (+2.5% at worst).
   * - 5
     - A transient started at the operating point cannot settle in 300 cycles, because the
       envelope time constant is about 0.5 s.
     - medium
     - osc starts the transient at the describing-function equilibrium, with the arm current,
       the gate DC, XO's DC, vbcore and the regulator's filter nodes set from the open-loop
       benches, and runs 1000 points a cycle.
     - osc prints ``envelope_rnet_pct`` and ``vbcore_drift_mv``; the project row
       ``envelope_settled`` holds the net resistance within 10% of the ESR.
   * - 6
     - A detector that reads XI's absolute level is nearly blind, and one that re-centres slowly
       puts a right-half-plane zero in the loop.
     - high
     - The detector is AC-coupled to XI through a capacitive divider, and its gate re-centres
       through an nmos resistance biased from the reference, about 0.2 ms.
     - the regulator's open-loop bench of the describing function, shared by the model bench and
       osc, which drives XI's pad with a sine at the pad's operating-point DC (the gate's falling
       DC lives behind the MIM, where the detector does not look); ``amplitude_loop_stability``
       from the loop's linearisation in the model bench (92 to 94 degrees), and ``make loopstep``
       once at tt (a step of the ESR from 30 to 27 kohm rises to 63% in 52 ms against 51 ms from
       the linearisation, then creeps; its printed overshoot of 19.7% is not established).
   * - 7
     - With the crystal's temperature coefficient in the transistor benches, the crystal alone
       is -56 to -88 ppm at 70 C and the function row fails for a reason outside the circuit.
     - high
     - The transistor benches use the crystal at its 25 C values; the coefficient belongs to the
       model only.
     - ``function``, ``function_typical``.
   * - 8
     - Start-up counted in small-signal time constants ignores the fall of the large-signal Gm;
       130 nA of start-up bias gives 1.006 s.
     - medium
     - The core starts at eight times the reference current (about 200 nA), which the regulator
       removes.
     - ``rneg`` and osc's ``startup_rneg_kohm``; ``startup_time`` integrates the describing
       function from the thermal floor in the model bench (746 ms at tt).
   * - 9
     - A code change while running steps XI and XO by 0.4 to 0.6 V, M1 cuts off and the squarer
       loses edges.
     - medium
     - Each switch gate is driven by a current-starved inverter, with edges of 2 to 7.5 us.
     - ``make codestep``, outside CI because a run takes about 20 CPU minutes (32 to 24 and 31 to
       32 at fast_hot and tt: settled within 44 ms, at most one edge lost); the production
       procedure waits 60 ms after each change.
   * - 10
     - The pad's ESD diode conducts at XI's trough when hot: at -0.3 V a 100 um2 kit ESD diode
       carries about 60 nA at fast_hot, which would take over the gate bias.
     - high
     - XI is AC-coupled to M1's gate, and the pad has its own DC, about 0.75 to 1.3 V at rest,
       from the saturating pad bias of row 17. The trough stays several hundred mV above vss. The ESD diodes (kit ESD diode models, 100 um2) are in every
       bench, the open-loop ones too.
     - osc's ``xi_min_mv`` and the project row ``pad_trough`` (at least 100 mV; 270 mV at
       slow_cold in the schematic osc run).
   * - 11
     - The follower cannot take its output below vss, so at fast_hot, code 0 and 20 kohm the
       gate DC that M1 needs may be out of its reach.
     - high
     - The pmos Rf's rectification puts the follower output about UT ln I0(A/UT) above the gate
       DC, so the follower never has to reach the gate's low DC. The amplitude is set near
       270 mV at typical, 330 mV at fast_hot.
     - osc's ``xs_min_mv`` in the project row ``follower_headroom`` (at least 50 mV), run at
       fast_hot, code 0 and a 20 kohm crystal.
   * - 12
     - The XI amplitude falls below 200 mV under mismatch at slow_cold. Code 63 needs 1.5 times
       the mid-code gm, and twelve seeds of the first circuit's model gave 185 to 259 mV there.
     - high
     - The regulator mirrors its pool, offset and filter replica from its own reference diode, so
       the pfet copy of the reference scales both sides of the balance alike. Every nfet on that
       diode is one W 2 L 4 unit, the detector is an eighth of the reference, the mirror into
       vbcore is W 4 L 8, and the divider gives the detector a larger share of XI.
     - the project row ``amplitude_mismatch_cold`` (slow_cold, code 63, twelve seeds) and
       ``amplitude_strong_crystal`` (fast_hot, code 0, 20 kohm), both in the model bench.
   * - 13
     - The squarer's input re-centres through leakage, about 0.45 s at slow_cold, while XI's DC
       falls about 205 mV during start-up, so the duty sits near 18 or 82% for half a second.
     - medium
     - gate1 re-centres on the replica's trip level through an nfet and an lvt pfet stack in
       parallel, each biased from its own replica, so the resistance conducts alike both ways and
       does not rectify the swing.
     - the project row ``squarer_recovery`` (at most 5 ms after a step of XI's DC by 0.21 V down
       and up, at every corner, ``benches/squarer_step.sp``).
   * - 14
     - The squarer's first stage kicks back onto the shared vbn 8.6 times more than AC shows, and
       the ripple reaches the core's bias through vbcore.
     - low
     - Every squarer device takes its bias from local nfet and pfet diodes with 1 pF of MIM each,
       fed from vbn and vbp through half-unit stacks.
     - the project row ``squarer_kickback`` (ripple on vbn and vbp at most 10 uV,
       ``benches/squarer_kick.sp``) and the growth bench (``make growth``), run once outside CI:
       415.8 kohm from the envelope's growth at tt and mid code against 416.2 kohm by AC, and
       298.3 against 298.6 kohm at slow_cold.
   * - 15
     - The amplitude rows at mid code hide the extreme codes, where the core needs the least and
       the most gm.
     - medium
     - The amplitude is judged at codes 0 and 63 as well.
     - the project row ``amplitude_codes`` (codes 0 and 63 at every corner, model bench).
   * - 16
     - The trim's largest step is about 2.5 ppm at code 0 against the 3 ppm limit, and rounding
       alone then uses about 1.3 ppm of the 2 ppm residual.
     - medium
     - The bank's unit stays at 92 fF, which gives 2.48 ppm at code 0, where the pulling slope is
       steepest, and the procedure's own error is kept to the counter's 0.01 ppm and the rescale
       of C1.
     - ``trim_step`` and the residual rows at every corner, in the model bench.
   * - 17
     - XI's DC came from a weak-inversion pfet with tens of pA of reach: a DC sink on XI, whole
       macro at code 32, pulled XI from 0.95 V to below vss between 75 and 100 pA at tt.
     - high
     - Mxb, an lvt pfet between XI and a diode one small vsg below vdd, gated from a replica 17
       times its width at one reference unit, saturates near a seventeenth of the reference
       current either way and is about 10 Mohm at rest. Its loss at start-up is in the ledger
       Negative-resistance margin.
     - the project rows ``leak_negative_resistance``, ``leak_xi_dc`` and ``leak_xo_dc`` at every
       corner (1 nA from each pin to each rail, codes 0 and 63, ``benches/leak.sp``); a sink swept
       by hand on XI at code 32 leaves the rows' window at 3.1 nA at tt and 1.2 nA at slow_cold;
       the osc run at slow_cold with 1 nA from XI to vss (``make leakosc``), XI's trough 300 mV at code 32 and 253 mV at code 0 with 20 kohm (extracted).
   * - 18
     - With XO held at vdd the follower and Rf lift M1's gate into strong inversion: 181 uA at tt
       and 300 uA at fast_hot.
     - medium
     - Three reference units feed the follower's drain, and the diode M1r clamps xs where M1
       draws about three times its start-up current, behind Rf and not in M1's source.
     - the project row ``short_supply`` at every corner (each pin to each rail and XI to XO
       through 1 ohm, no crystal, a 20 ms transient, ``benches/short.sp``): at most 1.38, 1.11
       and 1.49 uA at tt, slow_cold and fast_hot, each with XO at vdd.
   * - 19
     - A code change from 0 to 63 at tt stepped XI by -745 mV and XO by -844 mV; XI's troughs
       reached -0.33 V and M1 was off for about 8 ms.
     - medium
     - Each bank switch closes on a Miller ramp from its gate to its bottom plate, and no holder
       lifts an off plate towards vdd.
     - the project rows ``code_change_xi_low``, ``code_change_xi_top``, ``code_change_xo_low``,
       ``code_change_xo_top`` and ``code_change_m1_on`` at every corner for 0 to 63 and 63 to 0
       (``hooxal/codechange.py``, the motional arm driven); the run on the bank as it stood is in
       Design failures; the full codestep runs at slow_cold (``make codestep``),
       0 to 63 settled in 12.2 ms and 63 to 0 in 49.6 ms with no clock edge lost (extracted).
   * - 20
     - The residual assumed a perfect tester and a crystal without temperature.
     - high
     - The tester in the model has a timebase error of ±0.1 ppm and a handler at 25 ± 1 C, drawn
       per part with a fixed seed; each crystal has its turnover temperature and coefficient from
       the cited datasheet's spreads; the residual is taken at 25 C and 1.8 V with each corner's
       process; a read waits 60 ms, and the ESR is not drawn.
     - ``residual_low`` and ``residual_high`` at every corner in the model bench, with a unit test
       for each error term (``tests/test_production.py``); Production trim gives the budget.
   * - 21
     - ``model_agreement`` compared the macro's AC with a sum of AC pieces of the same run, so it
       could not fail.
     - high
     - ``rneg_error_pct`` is now the describing function's negative resistance at 10 mV, from
       its own open-loop benches and equations, against rneg's AC of the extracted macro, at
       codes 0 and 63.
     - ``model_agreement`` at every corner (at most 1.8%, 1.1% and 3.7% at slow_cold, tt and
       fast_hot in the model runs of this design); ``make growth`` at slow_cold, 290.7 kohm from the envelope's growth at slow_cold and mid code against 291.0 kohm by AC (extracted).
   * - 22
     - The evidence under ``--out`` did not reproduce the printed figures; osc's frequency carried
       the trapezoidal bias; an unsettled power-on returned the run's length.
     - medium
     - Runs are named by purpose and code; osc adds (w h)²/12 back to its frequency and prints
       both; a node still outside its band at a run's end raises NotSettled.
     - unit tests of the names, of the trapezoidal correction and of settle_time on a signal that
       never settles; osc prints ``freq_simulated_ppm``, ``trap_error_ppm`` and
       ``freq_error_ppm``.
   * - 29
     - A code-step bench with the pins driven by sources cannot fail, since a source behind Rs
       pulls a pin back in Rs times 12 pF.
     - high
     - The code-change bench drives the motional arm with a sine current at the equilibrium
       current beside C0, the board and the pad diodes, and no other DC path.
     - the code-change rows; its run on the bank as it stood showed M1 off for 7.05, 9.95 and
       2.56 ms at tt, slow_cold and fast_hot (Design failures).
   * - 30
     - A current limiter in M1's source would sit in triode below its limit and cost gm.
     - medium
     - The limit is a clamp behind Rf with the follower's current capped, and one ledger keeps
       the margin that the pad bias and the limit share.
     - ``negative_resistance`` at every corner (191.3 kohm at slow_cold, code 63, rneg,
       extracted) and the ledger Negative-resistance margin.
   * - 31
     - ``make`` on a fresh clone with an empty HOME stopped at osc, whose target did not build the
       drawn blocks.
     - high
     - Every target that simulates depends on the netlists and the layouts.
     - ``make`` on a fresh clone with an empty HOME, run before the change was handed in.
   * - 33
     - A growth transient of the whole macro at 100 points a cycle grew at a negative resistance
       5 to 32% below the describing function's as the amplitude rose.
     - high
     - No slow node lagged: the shortfall came from the time steps at the squarer's edges and
       M1's pulses, and falls to 1% at 1000 points a cycle (Design failures). The
       circuit is unchanged for it. The mended bank has since added one slow state, its off
       plates' DC, which the rise bench carries (Design failures, Open weaknesses).
     - the rise bench (``make rise``, outside CI, 200 points a cycle without the squarer):
       at tt (code 32, typical ESR, extracted) the circuit reaches 50, 90 and 99% of its final
       312.3 mV in 112.1, 218.5 and 396.7 ms from 20.6 mV, against the model's 116.5, 235.0 and
       345.0 ms (+3.9, +7.5 and -13.0%) and its 316.2 mV; the start-up row's time to 90% is
       therefore the model's within 10%, on the slow side. The last percent comes later than the
       model's. The run at slow_cold, about 3.5 CPU-hours, was not made.
