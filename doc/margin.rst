Negative-resistance margin
==========================

The crystal starts when the core's small-signal negative resistance at the start-up bias exceeds
the ESR; the specification asks for at least 90 kohm at every code and corner, three times the
largest ESR. The pad bias on XI and the limit on M1's current both sit on the core's pins, so
they share this margin. This ledger keeps what each costs, at the codes that bound it.

The first table is the rneg bench (``signoff sim signoff/hooxal.toml rneg``, extracted core,
regulator and reference, schematic banks and squarer). The landed figures are the README's of
the design before the pad bias and the limit.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Landed design
     - With the pad bias and the limit
     - Margin over 90 kohm
   * - tt, 0
     - 607 kohm
     - 574.1 kohm
     - 484 kohm
   * - tt, 63
     - 283 kohm
     - 275.9 kohm
     - 186 kohm
   * - slow_cold, 0
     - 497 kohm
     - 476.1 kohm
     - 386 kohm
   * - slow_cold, 63
     - 194 kohm
     - 191.3 kohm
     - 101 kohm
   * - fast_hot, 0
     - 670 kohm
     - 605.8 kohm
     - 516 kohm
   * - fast_hot, 63
     - 411 kohm
     - 392.3 kohm
     - 302 kohm

Each part's share comes from the same bench's deck run by hand with the schematic core, once
whole, once without the pad's source Mxb, and once without the limit (the three limiter units
and the clamp M1r out, the follower's drain on vdd). A positive share is what the part costs.

.. list-table::
   :header-rows: 1

   * - Corner, code
     - Whole core
     - Pad bias's share
     - Limit's share
   * - tt, 0
     - 581.7 kohm
     - 32.2 kohm
     - -7.4 kohm
   * - tt, 63
     - 279.6 kohm
     - 8.8 kohm
     - -2.4 kohm
   * - slow_cold, 0
     - 482.5 kohm
     - 12.5 kohm
     - -6.1 kohm
   * - slow_cold, 63
     - 193.6 kohm
     - 3.4 kohm
     - -1.2 kohm
   * - fast_hot, 0
     - 605.1 kohm
     - 67.4 kohm
     - 11.8 kohm
   * - fast_hot, 63
     - 395.0 kohm
     - 22.8 kohm
     - -1.3 kohm

The pad bias is about 10 Mohm at rest, and its loss, about 1 / (R w² C_XI²), falls with the
pins' capacitance, so it costs most at code 0 and at fast_hot, where the margin is largest, and
3.4 kohm at slow_cold, code 63, where the margin is smallest. The limit does not conduct at the
start-up bias: the three limiter units pass more than the follower draws, and the clamp M1r sits
below its threshold, so its share is within a few kohm of zero either way. With 1 nA of board
leakage on either pin toward either rail, the leak bench reads at least 189.7 kohm at slow_cold,
code 63 (project row ``leak_negative_resistance``).

The limit was placed behind Rf rather than in M1's source, where a device in triode below its
limit would have taken gm from M1: at twice the start-up current the margin at slow_cold, code
63, would have fallen from 194 to about 93 kohm (Design review, row 30, an estimate from gm in
triode; no such circuit was run here).
