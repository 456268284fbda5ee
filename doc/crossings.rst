Crossings
=========

The specification's corners move process, supply, temperature and the passives
together. The crossings move them against each other. They are run outside CI
on the schematic netlists with the kit's models for each crossing, and each
section below holds the record of one bench.

Trim
----

``make crossings`` runs the trim bench (``benches/trim.py --local --corner
NAME``) at five crossings. The procedure measures mid code 3, predicts a code,
confirms it against its neighbours and keeps the code closest to 100 ns. The
bench also measures codes 0 and 7. The record below is from ``make crossings``
on the committed netlists, schematic.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, res and cap
     - Mid code 3 (ns)
     - Code 0 / code 7 (ns)
     - Chosen code, peaking time (ns)
     - Window 95 to 105 ns
   * - ff_hot_low_supply
     - ff, 1.71 V, 85 °C, low
     - 94.8
     - 84.2 / 108.9
     - 4, 98.3
     - met
   * - ff_hot_rc_high
     - ff, 1.89 V, 85 °C, high
     - 121.1
     - 106.9 / 140.0
     - 0, 106.9
     - missed by 1.9 ns
   * - ss_cold_rc_low
     - ss, 1.71 V, −20 °C, low
     - 80.7
     - 70.9 / 93.5
     - 7, 93.5
     - missed by 1.5 ns
   * - ss_hot_rc_high
     - ss, 1.71 V, 85 °C, high
     - 115.2
     - 101.9 / 132.9
     - 0, 101.9
     - met
   * - ff_cold_rc_low
     - ff, 1.89 V, −20 °C, low
     - 84.8
     - 74.4 / 98.5
     - 7, 98.5
     - met

The two crossings of the passives against process and temperature still miss,
and they stand in ``signoff/pending``. Their figures leave out the oxide spread
of the MOS capacitors, which the kit does not model. Added by hand, by scaling
the width of every shaping MOS capacitor by 1.037 at ff and 0.964 at ss in a
copy of the netlists (run once with the trim bench's deck at the end codes,
schematic, not committed), the figures become:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Code
     - As simulated (ns)
     - With the oxide spread (ns)
   * - ff_hot_rc_high
     - 0
     - 106.9
     - 109.8
   * - ss_cold_rc_low
     - 7
     - 93.5
     - 90.7
   * - ss_hot_rc_high
     - 0
     - 101.9
     - 99.3
   * - ff_cold_rc_low
     - 7
     - 98.5
     - 101.5

The same design at the lock's corners, from ``signoff sim
signoff/angcsa.toml trim --corner NAME``, schematic:

.. list-table::
   :header-rows: 1

   * - Corner
     - Mid code 3 (ns)
     - Code 0 / code 7 (ns)
     - Chosen code, peaking time (ns)
     - Code of a 27 °C trim, peaking time at the corner (ns)
   * - tt
     - 98.9
     - 86.8 / 114.7
     - 3, 98.9
     - 3, 98.9
   * - ss_cold
     - 104.5
     - 91.4 / 121.7
     - 2, 100.1
     - 1, 95.9
   * - ff_hot
     - 92.9
     - 82.1 / 107.1
     - 5, 100.0
     - 6, 103.5

Why the passive crossings miss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every crossing lands in the window only if the code-0 peaking time at
ff_hot_rc_high is at most 105/95 = 1.105 times the code-7 peaking time at
ss_cold_rc_low. Call that ratio X. The time constants carry the spreads below
between those two crossings. The resistor and capacitor figures come from DC
and AC runs of single kit devices with the crossing's model files (not committed).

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
ss, narrower at ff), so a narrow resistor moves up at ff and down at ss, which
is the direction of the passive crossings. The lock's corners pair ss with
high passives and ff with low ones, where the same shift narrows the spread.

With all three time constants on MOS capacitors and no delay outside the code,
X would be 1.455 × 1.027 / 1.418 = 1.054 as simulated, and
1.455 × 1.105 / 1.418 = 1.134 with the oxide spread. The latter misses
whatever the rest of the design does. Eight codes in steps of at most 6 % span
at most 1.50 (1.42 with equal binary steps), and 1.455 × 1.105 / 1.50 = 1.072
would leave only 3 % for every delay that no code scales. Note that a MIM
capacitor on any one time constant adds about a third of its 1.322 to X.

The delays that no code scales grow from the cold to the hot crossing and so
widen X further. The charge amplifier's 10 to 90 % rise is 22.0 ns at ss_cold
and 28.8 ns at ff_hot in the pulse bench (``signoff sim signoff/angcsa.toml
pulse``), and the shaper amplifiers' closed-loop bandwidth falls with
temperature, because their bias currents are fixed. Two runs of netlist copies
(trim bench deck at the passive crossings, schematic, not committed) split the
kept design's X = 1.143 as follows:

.. list-table::
   :header-rows: 1

   * - Netlist copy
     - ff_hot_rc_high, code 0 (ns)
     - ss_cold_rc_low, code 7 (ns)
     - X
   * - as committed
     - 106.9
     - 93.5
     - 1.143
   * - charge injected straight into OTA1's summing nodes, no charge amplifier delay
     - 92.6
     - 83.3
     - 1.112
   * - shaper amplifiers replaced by ideal ones
     - 95.5
     - 87.0
     - 1.098

So the charge amplifier adds about 3 % to X and the shaper amplifiers about
4 %. Ideal shaper amplifiers would just bring the simulated X inside 1.105, but
neither they nor a faster charge amplifier do so once the oxide spread is
counted, which alone adds about 6 % (X = 1.211 with it). The
passive crossings are out of reach with the kit's passives and eight binary
codes of at most 6 %, and the rows stay listed with their best figures.

Attempts
~~~~~~~~

Each attempt was run with ``make crossings`` and with the trim bench at the
lock's corners (``signoff sim signoff/angcsa.toml trim --corner tt``,
``ss_cold``, ``ff_hot``), schematic. The other rows come from ``signoff sim``
of pulse, tail, linearity, shaper_loop, startup and op at the same corners.
The noise bench stopped on its charge-amplifier device groups in every run, so
enc is not part of this record. The design notes give each change in full.
X is the ratio defined above.

.. list-table::
   :header-rows: 1

   * - Design
     - ff_hot_rc_high, code 0 (ns)
     - ss_cold_rc_low, code 7 (ns)
     - ss_hot_rc_high, code 0 (ns)
     - ff_cold_rc_low, code 7 (ns)
     - X
     - Other rows at the lock's corners
   * - before the attempts
     - 116.0
     - 87.1
     - 109.3
     - 92.7
     - 1.332
     - met, tail_mismatch 0.999 % at ff_hot
   * - 1: trim legs 1 µm wide, lsb 5.96 %
     - 116.3
     - 88.9
     - 113.1
     - 91.4
     - 1.308
     - met
   * - 2: τ3 on a MOS capacitor behind OTA2
     - 113.3
     - 91.6
     - 109.6
     - 94.9
     - 1.236
     - tail_mismatch missed at ff_hot (1.020 %)
   * - 3: C1 as two MOS capacitors in series, OTA2 Miller 0.2 pF
     - 107.8
     - 93.4
     - 103.7
     - 97.4
     - 1.154
     - tail_mismatch missed at ff_hot (1.029 %)
   * - 4: Cpz 2 % over 5 Cf, trim legs 0.7 µm wide
     - 107.4
     - 93.1
     - 102.6
     - 97.9
     - 1.154
     - met
   * - 5 (kept): R3's switch ends on OTA2's side, ladder capacitors 3.8 pF
     - 106.9
     - 93.5
     - 101.9
     - 98.5
     - 1.143
     - met
