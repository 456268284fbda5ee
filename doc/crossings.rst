Crossings
=========

The specification's corners move process, supply, temperature and the passives
together. The crossings move them against each other. They are run outside CI
with ``signoff sim crossings/crossings.toml BENCH --corner NAME``, whose
configuration holds the five crossings below and the channel's benches, with
the extracted CSA core (merged fingers, as in the sign-off) and the schematic
netlists of the other blocks. ``make crossings`` runs every bench at every
crossing and writes the logs to ``build/crossings``. The limits quoted are the
specification's rows, which the sign-off judges at tt, ss_cold and ff_hot only.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (°C)
     - Res and cap
   * - ff_hot_low_supply
     - ff
     - 1.71
     - 85
     - low
   * - ff_hot_rc_high
     - ff
     - 1.89
     - 85
     - high
   * - ss_cold_rc_low
     - ss
     - 1.71
     - −20
     - low
   * - ss_hot_rc_high
     - ss
     - 1.71
     - 85
     - high
   * - ff_cold_rc_low
     - ff
     - 1.89
     - −20
     - low

Benches
-------

Every figure below is from one ``signoff sim crossings/crossings.toml`` run of
each bench at all five crossings on the committed netlists (extracted CSA core).
The pulse, tail and startup benches ran with ``--samples 0`` and the loop bench
of the CSA with ``--at cdet=0,10p``.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ff_hot_low_supply
     - ff_hot_rc_high
     - ss_cold_rc_low
     - ss_hot_rc_high
     - ff_cold_rc_low
   * - csa_pm, cdet 0 / 10 pF (≥ 60°)
     - 81.9 / 94.6
     - 77.9 / 91.0
     - 73.8 / 90.0
     - 77.7 / 92.0
     - 75.7 / 89.9
   * - csa_cm_pm (≥ 55°)
     - 86.2
     - 82.4
     - 87.5
     - 92.7
     - 83.2
   * - shaper_pm / shaper_cm_pm (≥ 60° / 55°)
     - 79.4 / 61.2
     - 81.4 / 65.6
     - 76.2 / 61.1
     - 78.8 / 62.7
     - 78.2 / 64.6
   * - startup (≤ 500 µs), latched flag (0)
     - 181, 0
     - 206, 0
     - 87, 0
     - 222, 0
     - 72, 0
   * - tail at code 0 / 3 / 7 (≤ 1 %)
     - 0.37 / 0.44 / 0.56
     - 0.14 / 0.15 / 0.15
     - 0.41 / 0.49 / 0.58
     - 0.19 / 0.23 / 0.28
     - 0.30 / 0.34 / 0.38
   * - charge gain at mid code (12 to 18 mV/fC)
     - 14.26
     - 14.16
     - 15.06
     - 14.11
     - 14.89
   * - peaking time at mid code (ns)
     - 94.7
     - 133.7
     - 77.7
     - 125.7
     - 82.7
   * - CSA 10 to 90 % rise (ns, no row)
     - 37.1
     - 36.0
     - 25.0
     - 34.5
     - 26.2
   * - idle power (mW, no row at these corners)
     - 2.54
     - 2.85
     - 2.48
     - 2.52
     - 2.82
   * - ENC at the trimmed code (≤ 750 e rms)
     - 590
     - 511
     - 422
     - 499
     - 432
   * - ENC formula over ngspice (0.5 to 2)
     - 0.90
     - 0.91
     - 0.93
     - 0.90
     - 0.93

Every bench keeps working at every crossing, and every figure with a row in
the specification stays inside that row's limit. The CSA rise is longer than
the 25 ns target when hot, which is part of the unscaled delay that the trim
below must absorb. The ENC at ff_hot_low_supply is above the 550 e stretch
goal.

Trim
----

The trim bench (``signoff sim crossings/crossings.toml trim``, same run
conditions) picks the code whose peaking time lies in the 95 to 105 ns window,
or the nearest end code.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Mid code 3 (ns)
     - Code 0 / code 7 (ns)
     - Chosen code, peaking time (ns)
     - Window 95 to 105 ns
   * - ff_hot_low_supply
     - 94.4
     - 84.9 / 107.0
     - 5, 100.7
     - met
   * - ff_hot_rc_high
     - 133.6
     - 118.5 / 153.6
     - 0, 118.5
     - missed by 13.5 ns
   * - ss_cold_rc_low
     - 78.1
     - 69.7 / 89.2
     - 7, 89.2
     - missed by 5.8 ns
   * - ss_hot_rc_high
     - 125.8
     - 112.1 / 144.1
     - 0, 112.1
     - missed by 7.1 ns
   * - ff_cold_rc_low
     - 82.8
     - 73.6 / 94.8
     - 7, 94.8
     - missed by 0.2 ns

The code range is 1.30 (code 7 over code 0) at every crossing, while the
mid-code peaking time spreads by 133.6/78.1 = 1.71 between the two passive
crossings. Landing both in the window needs a code range of at least
1.71/(105/95) = 1.55. Eight codes with steps of at most 6 % reach at most
1.06⁷ = 1.50, so no code scheme closes the gap while the spread stays. Each
passive extreme moves res_high_po by +13.8/−14.7 % and the MIM by
+12.6/−11.8 %, so an RC built of both spreads by 1.70 on its own, and the
temperature adds about 10 % at a corner (5.5 % from res_high_po's tc1, the
rest from the CSA rise and the amplifiers' bandwidth). Only a τ that does not
rest on the MIM corner (a MOS capacitor, whose oxide spread of ±3.7 % the
models leave out and must be added by hand) can bring the spread under the
1.50 × 1.105 = 1.66 that the best code range allows.
