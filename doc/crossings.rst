Crossings
=========

The three corners of the locked limits put slow transistors with high passives at low supply and
cold, and fast transistors with low passives at high supply and hot. Each block's shortest bench
was also run once at the crossings that the specification's ranges allow, outside CI, by
``make crossings``. Two cases move the supply at a corner's process, passives and temperature.
Two put the passives against the transistors, from ``outside/passives.toml``, whose corners CI
does not run. The figures below come from that one run on the drawn reference, core and regulator
(extracted) with the banks and the squarer as schematics.

.. list-table::
   :header-rows: 1

   * - Case
     - Command
   * - ff, 70 C, 1.62 V
     - ``signoff sim signoff/hooxal.toml refstart rneg bank squarer model --corner fast_hot --at vdd=1.62 --samples 0``
   * - ss, 0 C, 1.98 V
     - ``signoff sim signoff/hooxal.toml refstart rneg bank squarer model --corner slow_cold --at vdd=1.98 --samples 0``
   * - ss, low passives, 0 C, 1.62 V
     - ``signoff sim outside/passives.toml refstart rneg bank squarer model --corner ss_low_passives --samples 0``
   * - ff, high passives, 70 C, 1.98 V
     - ``signoff sim outside/passives.toml refstart rneg bank squarer model --corner ff_high_passives --samples 0``

.. list-table::
   :header-rows: 1

   * - Figure
     - ff, 70 C, 1.62 V
     - ss, 0 C, 1.98 V
     - ss, low passives
     - ff, high passives
     - Limit
   * - Reference current in a unit mirror
     - 39.6 nA
     - 25.7 nA
     - 31.5 nA
     - 31.7 nA
     -
   * - Reference settling after a 10 us / 10 ms ramp
     - 1.5 us / 0
     - 3.5 us / 0
     - 5.5 us / 0
     - 2.5 us / 0
     - at most 1 ms
   * - Negative resistance at start-up, code 0 / 63
     - 662 / 386 kohm
     - 533 / 213 kohm
     - 647 / 358 kohm
     - 550 / 224 kohm
     - at least 90 kohm
   * - Worst bank loss at codes 0, 31, 32, 63
     - 2.18 nS
     - 2.19 nS
     - 1.95 nS
     - 2.49 nS
     - at most 5 nS
   * - Squarer duty at 200 / 450 mV
     - 48.4 / 49.1%
     - 51.4 / 50.7%
     - 51.1 / 50.5%
     - 48.7 / 49.5%
     - 40 to 60%
   * - XI amplitude at codes 32, 0, 63 (model)
     - 384, 396, 370 mV
     - 270, 287, 250 mV
     - 315, 325, 301 mV
     - 330, 349, 306 mV
     - 200 to 450 mV
   * - XI amplitude at code 0, 20 kohm (model)
     - 402 mV
     - 292 mV
     - 333 mV
     - 356 mV
     - 200 to 450 mV

Every block works and every row holds at the four crossings, so no case was added as a row. The
lowest amplitude, 250 mV at ss, 0 C, 1.98 V and code 63, sits above the 240 mV of slow_cold at
the same code, and the highest, 402 mV at ff, 70 C, 1.62 V with the 20 kohm crystal, sits below
the 408 mV of fast_hot. Each ``signoff sim`` of the run exits with 1, because the model bench's
rows that wait for the pulling model, the production procedure, the loop and the agreement
(listed in ``signoff/pending``) are not measured; make records the exit and goes on to the next
case.
