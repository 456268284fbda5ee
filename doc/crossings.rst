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

Every figure below is from one ``make crossings`` run on the committed
netlists (extracted CSA core), which calls ``signoff sim
crossings/crossings.toml`` for each bench at all five crossings with
``--samples 0``, and the CSA loop bench with ``--at cdet=0,10p``.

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
     - 72.3 / 62.7
     - 73.0 / 66.7
     - 65.6 / 60.0
     - 70.0 / 64.5
     - 68.1 / 62.8
   * - startup (≤ 500 µs), latched flag (0)
     - 181, 0
     - 206, 0
     - 87, 0
     - 223, 0
     - 86, 0
   * - tail at code 0 / 3 / 7 (≤ 1 %)
     - 0.38 / 0.45 / 0.57
     - 0.15 / 0.17 / 0.20
     - 0.46 / 0.54 / 0.65
     - 0.16 / 0.18 / 0.21
     - 0.33 / 0.37 / 0.41
   * - charge gain at mid code (12 to 18 mV/fC)
     - 13.43
     - 15.92
     - 14.18
     - 16.01
     - 13.88
   * - peaking time at mid code (ns)
     - 96.7
     - 122.7
     - 82.7
     - 117.7
     - 86.7
   * - CSA 10 to 90 % rise (ns, no row)
     - 36.9
     - 36.8
     - 24.8
     - 35.3
     - 26.0
   * - idle power (mW, no row at these corners)
     - 2.54
     - 2.86
     - 2.48
     - 2.52
     - 2.82
   * - ENC at the trimmed code (≤ 750 e rms)
     - 584
     - 518
     - 411
     - 501
     - 422
   * - ENC formula over ngspice (0.5 to 2)
     - 0.90
     - 0.90
     - 0.94
     - 0.89
     - 0.93

Every bench keeps working at every crossing, and every figure with a row in
the specification stays inside that row's limit. The CSA rise is longer than
the 25 ns target when hot, which is part of the unscaled delay that the trim
below must absorb. The ENC at ff_hot_low_supply is above the 550 e stretch
goal.

Trim
----

The trim bench in the same run picks the code whose peaking time lies in the
95 to 105 ns window, or the nearest end code.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Mid code 3 (ns)
     - Code 0 / code 7 (ns)
     - Chosen code, peaking time (ns)
     - Window 95 to 105 ns
   * - ff_hot_low_supply
     - 97.0
     - 86.8 / 111.0
     - 4, 101.0
     - met
   * - ff_hot_rc_high
     - 122.9
     - 109.2 / 141.6
     - 0, 109.2
     - missed by 4.2 ns
   * - ss_cold_rc_low
     - 82.4
     - 73.1 / 95.1
     - 7, 95.1
     - met, 0.1 ns inside
   * - ss_hot_rc_high
     - 117.5
     - 104.8 / 135.1
     - 0, 104.8
     - met, 0.2 ns inside
   * - ff_cold_rc_low
     - 86.3
     - 76.4 / 99.8
     - 7, 99.8
     - met

The code range is 1.30 (code 7 over code 0) at every crossing, while the
mid-code peaking time spreads by 122.9/82.4 = 1.49 between the two passive
crossings. Landing both in the window needs a code range of at least
1.49/(105/95) = 1.35. Eight codes with steps of at most 6 % reach at most
1.06⁷ = 1.50 (1.42 with equal binary steps), so the bound allows it, but the
present binary legs of 5.96 % give 1.42 in resistance and 1.30 in peaking
time, because part of the delay (the CSA rise and the amplifiers' bandwidth)
is not scaled by the code.

The spread was 1.71 before τ1 and τ3 moved off the MIM capacitors. The three
attempts and their figures are in the design notes (section "Trim range at
the crossings of passives against process"): wider trim legs against the
poly-width corner, τ3 on a MOS capacitor behind OTA2, and C1 as a series pair
of MOS capacitors. What is left of the spread comes from res_high_po
(+13.8/−14.7 % at the passive extremes, 5.5 % more over −20 to 85 °C from its
tc1) and from the CSA rise, which grows from 24.8 ns to 36.8 ns between the
two passive crossings. The MOS oxide spread, which the kit's models leave out
and which is not in the figures above, is worked in by hand below.

Why the passive crossings miss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every crossing lands in the window only if the code-0 peaking time at
ff_hot_rc_high is at most 105/95 = 1.105 times the code-7 peaking time at
ss_cold_rc_low. Call that ratio X. It is 109.2/95.1 = 1.148 in the table
above. The bound of 1.35 on the code range leaves out that the delay outside
the code does not scale, so X is the sharper test.

Between those two crossings the shaping elements spread as below. The figures
come from DC and AC runs of single kit devices with each crossing's model
files (not committed).

.. list-table::
   :header-rows: 1

   * - Element
     - ff_hot_rc_high over ss_cold_rc_low
   * - res_high_po body, w = 0.35 µm
     - 1.509
   * - res_high_po body, w = 0.7 µm (the trim legs)
     - 1.455
   * - res_high_po body, very wide (sheet +13.8 % and −14.5 %, 514 ppm/K over 105 K)
     - 1.41
   * - cap_mim_m3_1, 6.92 µm square
     - 1.322
   * - pfet_01v8_lvt MOS capacitor, gate at 0.6 V, as simulated
     - 1.027
   * - the same with the oxide spread (+3.7 % at ff, −3.6 % at ss) added by hand
     - 1.105
   * - trim_res, code 7 over code 0 (tt)
     - 1.418

The kit ties the poly width of res_high_po to the fet corner (11 nm wider at
ss, narrower at ff), so a narrow resistor moves up at ff and down at ss, in
the direction of the passive crossings. With all three time constants on MOS
capacitors and no delay outside the code, X would be
1.455 × 1.027 / 1.418 = 1.054 as simulated, and 1.455 × 1.105 / 1.418 = 1.134
with the oxide spread, which misses whatever the rest of the design does.
Even a geometric code set spanning 1.50 would leave 1.455 × 1.105 / 1.50 =
1.072, about 3 % for every delay that no code scales.

Runs of netlist copies with the trim bench's deck at the end codes (the
committed netlists with the extracted core, schematic elsewhere, not
committed) give the size of each remaining part. They read about 0.7 ns above
the table at ff_hot_rc_high.

.. list-table::
   :header-rows: 1

   * - Netlist copy
     - ff_hot_rc_high, code 0 (ns)
     - ss_cold_rc_low, code 7 (ns)
     - X
   * - as committed
     - 109.9
     - 95.1
     - 1.156
   * - every shaping MOS capacitor 3.7 % wider at ff and 3.6 % narrower at ss (the oxide spread by hand)
     - 112.8
     - 92.4
     - 1.221
   * - charge injected straight into OTA1's summing nodes, no charge amplifier delay
     - 93.0
     - 82.9
     - 1.122
   * - shaper amplifiers replaced by ideal ones
     - 98.8
     - 88.7
     - 1.114

With the oxide spread the other two crossings keep the window
(ss_hot_rc_high 102.6 ns at code 0, ff_cold_rc_low 103.0 ns at code 7 in the
same copies). The charge amplifier's delay adds about 3 % to X and the shaper
amplifiers' about 4 %, and neither a faster charge amplifier nor ideal shaper
amplifiers bring X to 1.105 once the oxide spread is counted. The two passive
crossings are out of reach with the kit's passives and eight binary codes of
at most 6 %, and they stay listed with their best figures.
