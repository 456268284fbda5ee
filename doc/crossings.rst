Crossings
=========

The specification's corners move process, supply, temperature and the passives
together. The crossings move them against each other. They are run outside CI
with ``signoff sim crossings/crossings.toml BENCH --corner NAME``, whose
configuration holds the five crossings below and the channel's benches, with
the extracted CSA core (merged fingers, as in the sign-off), pole-zero networks
and trim resistor leaves, and the schematic netlists of the shaper amplifiers,
the ladder and the bias. ``make crossings`` runs every bench at every crossing
and writes the logs to ``build/crossings``. The limits quoted are the
specification's rows, which the sign-off judges at tt, ss_cold and ff_hot only.

The figures in this document were recorded before the pole-zero network and
the trim resistor leaves were drawn, and were not run again, except the two
runs under Present circuit.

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

Present circuit
---------------

Two benches have been run at the crossings on the present circuit, on the
sources of commit 1036b86 with ``--samples 0``.

.. list-table::
   :header-rows: 1

   * - Run
     - Figure
   * - ``signoff sim crossings/crossings.toml trim --corner ss_hot_rc_high``
     - code 0 at 109.95 ns, 4.95 ns above the window (mid code 3 at 120.26 ns, code 7 at 134.20 ns)
   * - ``signoff sim crossings/crossings.toml shaper_loop --corner ss_cold_rc_low``
     - OTA1's common-mode phase margin 55.02° against 55°

Benches
-------

Every figure below is from one ``make crossings`` run on the netlists of that
time (extracted CSA core, schematic pole-zero network and shaper), which calls
``signoff sim crossings/crossings.toml`` for each bench at all five crossings
with ``--samples 0``, and the CSA loop bench with ``--at cdet=0,10p``.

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
     - 72.5 / 59.5
     - 74.1 / 63.7
     - 67.8 / 55.4
     - 71.6 / 61.7
     - 69.9 / 58.0
   * - startup (≤ 500 µs), latched flag (0)
     - 185, 0
     - 206, 0
     - 88, 0
     - 236, 0
     - 80, 0
   * - tail at code 0 / 3 / 7 (≤ 1 %)
     - 0.52 / 0.60 / 0.73
     - 0.04 / 0.04 / 0.04
     - 0.55 / 0.62 / 0.71
     - 0.25 / 0.28 / 0.32
     - 0.35 / 0.38 / 0.40
   * - charge gain at mid code (12 to 18 mV/fC)
     - 14.17
     - 17.09
     - 15.26
     - 17.32
     - 14.87
   * - peaking time at mid code (ns)
     - 96.7
     - 120.7
     - 81.7
     - 115.7
     - 84.7
   * - CSA 10 to 90 % rise (ns, no row)
     - 52.4
     - 52.1
     - 35.9
     - 49.2
     - 37.7
   * - idle power (mW, no row at these corners)
     - 2.54
     - 2.86
     - 2.48
     - 2.52
     - 2.82
   * - ENC at the trimmed code (≤ 750 e rms)
     - 559
     - 495
     - 387
     - 472
     - 400
   * - ENC formula over ngspice (0.5 to 2)
     - 0.91
     - 0.90
     - 0.94
     - 0.90
     - 0.94

Every bench kept working at every crossing in that run. The figures closest
to their rows' limits were the common-mode phase margin of OTA1's loop at
ss_cold_rc_low and the charge gain with the passives high, 17.32 mV/fC at
ss_hot_rc_high and 17.09 mV/fC at ff_hot_rc_high against 18 mV/fC. The CSA rise
is longer than the 25 ns target at every crossing, and longest when hot
(52.4 ns), which is part of the unscaled delay that the trim below must absorb.
The rise includes the load of the pole-zero network (eight copies of Mf and
Cf), and this record does not split it between the core and that load. The
ENC at ff_hot_low_supply (559 e) is above the 550 e stretch goal.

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
     - 96.3
     - 87.1 / 108.6
     - 4, 99.6
     - met
   * - ff_hot_rc_high
     - 121.1
     - 108.4 / 137.6
     - 0, 108.4
     - missed by 3.4 ns
   * - ss_cold_rc_low
     - 81.4
     - 73.6 / 92.1
     - 7, 92.1
     - missed by 2.9 ns
   * - ss_hot_rc_high
     - 116.0
     - 105.2 / 130.8
     - 0, 105.2
     - missed (see Present circuit)
   * - ff_cold_rc_low
     - 85.1
     - 75.9 / 97.0
     - 7, 97.0
     - met, 2.0 ns inside

Three crossings missed the window in that run. The two with the passives high
and the temperature at 85 °C missed above it at code 0, the fastest code, and
ss_cold_rc_low missed below it at code 7, the slowest code. The code range was
1.24 to 1.28 (code 7 over code 0) across the crossings, while the mid-code
peaking time spread by 121.1/81.4 = 1.49 between the two passive crossings.
Landing both in the window needs a code range of at least 1.49/(105/95) =
1.35.
Eight codes with steps of at most 6 % reach at most 1.06⁷ = 1.50 (1.42 with
equal binary steps of 6 % of code 0), so the bound allows it. The schematic
trim legs of that run, with an lsb of 5.3 %, gave 1.37 in resistance and 1.24
to 1.28 in peaking time, because part of the delay (the CSA rise and the
amplifiers' bandwidth) is not scaled by the code. The lsb stays under 6 %,
because a time constant steps by up to 0.6 % more than its resistor (design
notes, section "Time-constant steps above 6 %"). The drawn trim resistor
leaves have an lsb of 5.0 % and span 1.34 in resistance (design notes, section
"Msb step of R1 over 6 %").

The spread was 1.71 before τ1 and τ3 moved off the MIM capacitors. The three
attempts and their figures are in the design notes (section "Trim range at
the crossings of passives against process"): wider trim legs against the
poly-width corner, τ3 on a MOS capacitor behind OTA2, and C1 as a series pair
of MOS capacitors. What is left of the spread comes from res_high_po
(+13.8/−14.7 % at the passive extremes, 5.5 % more over −20 to 85 °C from its
tc1) and from the CSA rise, which grows from 35.9 ns to 52.1 ns between the
two passive crossings. The MOS oxide spread, which the kit's models leave out
and which is not in the figures above, is worked in by hand below.

Why the passive crossings miss
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every crossing lands in the window only if the code-0 peaking time at
ff_hot_rc_high is at most 105/95 = 1.105 times the code-7 peaking time at
ss_cold_rc_low. Call that ratio X. It is 108.4/92.1 = 1.176 in the table
above. The bound of 1.35 on the code range leaves out that the delay outside
the code does not scale, so X is the sharper test. The same test between
ss_hot_rc_high at code 0 and ss_cold_rc_low at code 7 gives 105.2/92.1 =
1.142, so if every code moved by the same factor, no placement of the code
range would land ss_hot_rc_high and ss_cold_rc_low in the window together.
Because X exceeds 1.105, a common shift of the range that brings
ff_hot_rc_high into the window moves ss_cold_rc_low further out of it, and
the reverse.

Between those two crossings the shaping elements spread as below. The kit
device rows come from DC and AC runs of single kit devices with each crossing's
model files (not committed), and they do not depend on the design, so they were
not run again for this record. The trim_res row comes from a DC run of its
own deck (not committed) at tt that holds each trim_res size of the shaper
(40k, 58k, 80k and 200k units) at 0.6 V with 10 mV across it, at code 0 and at
code 7. It reads 1.366 for the 200k unit and 1.374 for the 40k unit. That run
was made on the schematic trim legs of commit 3fcde84 and was not repeated on
the drawn leaves, whose smaller range of 1.34 only raises the bounds below.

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
     - 1.37

The kit ties the poly width of res_high_po to the fet corner (11 nm wider at
ss, narrower at ff), so a narrow resistor moves up at ff and down at ss, in
the direction of the passive crossings. With all three time constants on MOS
capacitors and no delay outside the code, X would be
1.455 × 1.027 / 1.37 = 1.091 as simulated, and 1.455 × 1.105 / 1.37 = 1.174
with the oxide spread, which misses whatever the rest of the design does.
Even a geometric code set spanning 1.50 would leave 1.455 × 1.105 / 1.50 =
1.072, about 3 % for every delay that no code scales.

Runs of netlist copies with the trim bench's deck at the end codes give the
size of each remaining part. They were made on the shaper before the present
trim legs, pole-zero network, R2, OTA1 and capacitors (commit 8165ed3, lsb
5.96 %), with the extracted core and schematic elsewhere (not committed), and
they were not repeated for the present shaper. They read about 0.7 ns above that shaper's
own trim table at ff_hot_rc_high.

.. list-table::
   :header-rows: 1

   * - Netlist copy
     - ff_hot_rc_high, code 0 (ns)
     - ss_cold_rc_low, code 7 (ns)
     - X
   * - as committed at 8165ed3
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

In those copies the charge amplifier's delay added about 3 % to X and the
shaper amplifiers' about 4 %, and neither a faster charge amplifier nor ideal
shaper amplifiers brought X to 1.105 once the oxide spread was counted. The
shaper of the ``make crossings`` run read X = 1.176 without the oxide spread,
and its CSA rise at ff_hot_rc_high was 52.1 ns against 36.8 ns then, so the
shares of the two delays in that X are not known from these runs. The
element arithmetic above does not depend on them: with a range of 1.37 and
the oxide spread, X cannot come below 1.174 even with no delay outside the
code, and the drawn leaves' 1.34 raises that bound to 1.20.
ff_hot_rc_high and ss_cold_rc_low therefore cannot both land in the window
with the kit's passives and eight codes of this range. The three crossings
stay listed in ``signoff/pending``.
