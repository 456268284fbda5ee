Transistor records
==================

The records below are transistor runs of the whole channel for the
datasheet. Each run simulates the extracted CSA core (Magic, capacitance
only, parallel fingers merged, as in the sign-off), the extracted pole-zero
networks and trim resistor leaves, and the schematic netlists of the bias,
the shaper amplifiers and the ladder. They run outside CI and outside the sign-off, with
``signoff sim records/records.toml BENCH``, whose configuration holds the
specification's three corners, the drawn core and the record benches:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (°C)
     - Res and cap
   * - tt
     - tt
     - 1.8
     - 27
     - typical
   * - ss_cold
     - ss
     - 1.71
     - −20
     - high
   * - ff_hot
     - ff
     - 1.89
     - 85
     - low

The pulse, noise, trim and oxide records ran on the sources of commit
552d35f, where C1's well bias sat on ``vss`` in 16 µm segments and OTA2's
lead capacitors were 2.5 µm wide. The committed netlists have the well bias
back on ``vcm`` in 8 µm segments and 4 µm lead capacitors, which the sign-off
run of the README covers. The two-pulse, output-load and strip records ran
before the pole-zero networks and the trim resistors were drawn and the
common-mode paths were filtered, on the schematic of those blocks, and were
not run again.

Every run is at nominal, without mismatch (``--samples 0``). Unless a record
says otherwise, the channel sits at mid code 3 on a 5 pF strip with 1 nA of
leakage and 200 fF on each output, as in the sign-off benches
(``benches/fixture.sp``). You need the extracted core in ``build/extracted``
(``make layout``) before you run a record. Each record has its own make
target, which writes its runs under ``build/records``, prints its table and
stops with an error when a run or a figure is missing.

10 fC pulse at the three corners
--------------------------------

You get the pulse at every corner with::

    make pulse-corners

It runs the sign-off's pulse bench (``benches/pulse.sp``) at the three
corners, prints the table below and draws the differential output. The
peaking time is taken from the middle of the hit's 1 ns rise and found in the
bench's waveform with the trim bench's own peak search, which fits a parabola
between the simulator's time points. (The pulse bench's ``tpeak_ns`` reads
the nearest time point, about 1 ns apart, and gives 101.7, 105.7 and
97.7 ns.) The test charge is 0.2 V on the 50 fF Cinj, 1.2 µs after the hit.
The trim is not run here, so the three peaking times show the spread that the
trim takes out. The codes that the trim chooses are in the document Trim
record, section Chosen code at each corner.

.. list-table:: 10 fC at mid code (``make pulse-corners``, extracted CSA core, pole-zero network and trim leaves)
   :header-rows: 1

   * - Corner
     - Peak (mV)
     - Peaking time (ns)
     - CSA 10 to 90 % rise (ns)
     - Test-charge peak (mV)
   * - tt
     - 156.7
     - 101.6
     - 46.6
     - 156.3
   * - ss_cold
     - 171.6
     - 105.9
     - 40.0
     - 198.2
   * - ff_hot
     - 139.0
     - 97.3
     - 55.0
     - 118.7

.. figure:: pulse_corners.png

   Differential output for a 10 fC hit at mid code at tt, ss_cold and ff_hot,
   from ``make pulse-corners`` (``signoff sim records/records.toml pulse
   --corner tt,ss_cold,ff_hot --samples 0``) on the extracted CSA core,
   pole-zero network and trim leaves. Each trace is taken from its level before the hit.

Two hits 300 ns apart
---------------------

You get the pile-up and clipping record with::

    make two-pulse

The bench ``benches/two_pulse.sp`` sends two equal hits 300 ns apart into the
channel (parameters ``qfc`` and ``tgap``). The first hit is the fixture's own
source and the second is a copy in the deck, so the other benches are not
changed. The bench prints each CSA output (``csa_p`` and ``csa_n`` of the
channel, to vss) at its extreme after each hit, the drain-source voltage of
the output cascode that each side swings towards, the CSA's differential step
for each hit, the channel's differential peak for each hit (both from the
baseline before the first hit) and the ratio of the second peak to the first.
The target runs 5 fC and 20 fC hits at the three corners, then 5 to 80 fC at
tt, and takes the 5 fC run as the linear reference.

A positive hit pulls ``csa_n``, the output fed back to the strip, down
towards its nfet cascode (XNC1 of ``csa_ota``, source on the folding node),
while ``csa_p`` rises away from its own. With the CSA output common mode at
about one third of the supply, the falling side has only 0.16 to 0.28 V of
cascode drain-source voltage at rest.

.. list-table:: Two 20 fC hits 300 ns apart, mid code (``make two-pulse``, extracted CSA core, schematic shaper)
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - ``csa_p`` / ``csa_n`` at rest (V)
     - 0.622 / 0.614
     - 0.558 / 0.553
     - 0.686 / 0.675
   * - after hit 1 (V)
     - 0.718 / 0.528
     - 0.635 / 0.464
     - 0.799 / 0.591
   * - after hit 2 (V)
     - 0.829 / 0.469
     - 0.718 / 0.406
     - 0.948 / 0.544
   * - ``csa_n`` cascode VDS at rest / least (V)
     - 0.221 / 0.081
     - 0.158 / 0.033
     - 0.284 / 0.155
   * - ``csa_p`` cascode VSD at rest / least (V)
     - 0.768 / 0.563
     - 0.843 / 0.685
     - 0.707 / 0.449
   * - CSA step, hit 1 / hit 2 (mV)
     - 182.0 / 173.5
     - 165.1 / 146.0
     - 196.3 / 190.5
   * - CSA step 2 / step 1 (5 fC)
     - 0.953 (0.944)
     - 0.884 (0.916)
     - 0.970 (0.963)
   * - channel peak, hit 1 / hit 2 (mV)
     - 326.4 / 335.8
     - 353.8 / 348.5
     - 291.8 / 302.2
   * - peak 2 / peak 1 (5 fC)
     - 1.0289 (1.0165)
     - 0.9850 (1.0182)
     - 1.0355 (1.0121)
   * - peak 2 short of four times its 5 fC value (%)
     - −1.8
     - 3.0
     - −2.7

At tt and ff_hot the second 20 fC hit is not clipped. Its peak lies 1.8 %
(tt) and 2.7 % (ff_hot) above four times the 5 fC run, and its CSA step ratio
lies about 1 % above that of the 5 fC run. The falling output is close to its
limit all the same (81 mV and 155 mV left on the cascode), and ``csa_p`` takes
more of the second step, so the mean of the two CSA outputs after hit 2 lies
31 mV (tt) and 66 mV (ff_hot) above its level at rest. At ss_cold the cascode
is left with 33 mV and the second hit is clipped. Its CSA step is 3.5 % below
the 5 fC ratio and its channel peak is 3.0 % short of linear. The rising
output is far from its limit at every corner (at least 0.45 V). The model,
which carries the floor of the falling output, reads the second peak at
332.2, 345.2 and 299.2 mV at tt, ss_cold and ff_hot (``make model-records``),
within 1.1 % of these runs (document Behavioural model, section Agreement).

.. list-table:: Two hits 300 ns apart at tt, mid code, over the charge (``make two-pulse``, extracted CSA core, schematic shaper)
   :header-rows: 1

   * - Hit (fC)
     - ``csa_p`` / ``csa_n`` after hit 2 (V)
     - least cascode VSD p / VDS n (V)
     - CSA step 2 / step 1
     - peak 1 / peak 2 (mV)
     - peak 2 / peak 1
     - peak 2 short of linear (%)
   * - 5
     - 0.667 / 0.571
     - 0.724 / 0.179
     - 0.944
     - 81 / 82
     - 1.0165
     - 0.0
   * - 20
     - 0.829 / 0.469
     - 0.563 / 0.081
     - 0.953
     - 326 / 336
     - 1.0289
     - −1.8
   * - 40
     - 1.153 / 0.423
     - 0.247 / 0.046
     - 0.973
     - 666 / 702
     - 1.0532
     - −6.3
   * - 60
     - 1.485 / 0.393
     - 0.071 / 0.033
     - 0.958
     - 966 / 983
     - 1.0171
     - 0.7
   * - 65
     - 1.557 / 0.387
     - 0.058 / 0.031
     - 0.940
     - 1014 / 1020
     - 1.0059
     - 4.8
   * - 70
     - 1.611 / 0.381
     - 0.050 / 0.029
     - 0.901
     - 1058 / 1039
     - 0.9821
     - 10.0
   * - 75
     - 1.645 / 0.376
     - 0.044 / 0.026
     - 0.841
     - 1097 / 1038
     - 0.9464
     - 16.1
   * - 80
     - 1.668 / 0.365
     - 0.039 / 0.023
     - 0.775
     - 1134 / 1028
     - 0.9070
     - 22.1

At tt the cascode under the falling output is left with 46 mV at 40 fC, but
the differential loop moves the step onto ``csa_p`` and the second peak falls
less than 1 % short of linear up to 60 fC (0.7 % there). Below that it lies
above linear instead, by up to 6.3 % at 40 fC, where the first peak lies
2.6 % above linear. The CSA's first step at 40 fC is within 0.3 % of eight
times the 5 fC step (364.5 against 363.5 mV), so that excess is added between
the CSA's outputs and the channel's. The clip comes when the cascode above
``csa_p`` is also left with less than about 70 mV, from 65 fC up, where
``csa_p`` passes 1.5 V. The second peak falls 3 % short of linear at 62.8 fC
per hit (by linear interpolation between the 60 and 65 fC runs). The ratio of
the second peak to the first falls 3 % below its 5 fC value at 69.2 fC,
because the first peak is itself compressed above 60 fC (1014 mV against
1055 mV for linear at 65 fC).

.. figure:: two_pulse.png

   Two 20 fC hits 300 ns apart at tt, mid code, from ``make two-pulse``
   (``signoff sim records/records.toml two_pulse --corner tt --at qfc=20``)
   on the extracted CSA core with the schematic shaper. The upper panel holds
   the channel's and the CSA's differential outputs from their level before
   the first hit, and the lower panel the single-ended CSA outputs.

Output load
-----------

Each output sits behind R3 (10 kΩ at mid code) on the 3.4 pF of τ3, so any
load capacitance adds to τ3 and slows the pulse. The load on each output is
the deck parameter ``cload`` of ``benches/fixture.sp``, 200 fF in every bench
unless you set it, for example with ``--at cload=1p``. The trim and noise
benches build their own decks from the fixture and take ``cload`` and
``cstrip`` from signoff's ``SIGNOFF_CLOAD`` and ``SIGNOFF_CSTRIP``, so
``--at`` reaches them too. You get the record with::

    make load-sweep

It runs the pulse bench over the load at the three corners, then the trim
bench (``signoff sim records/records.toml trim --at cload=...``) at the same
loads and at 2.5 and 3 pF. The peaking time in the first table is found in
the pulse bench's waveform as in the pulse record above.

On the present circuit, with 2 pF on each output, the trim misses the window
at ss_cold even at code 0, the fastest, and the charge gain falls under
12 mV/fC at ff_hot (``signoff sim records/records.toml trim --corner
ss_cold,ff_hot --at cload=2p --samples 0`` on the sources of commit 1036b86,
extracted CSA core, pole-zero network and trim leaves):

.. list-table::
   :header-rows: 1

   * - Corner, 2 pF on each output
     - Chosen code, peaking time (ns)
     - Charge gain at the chosen code / mid code 3 (mV/fC)
   * - ss_cold
     - 0, 107.18, outside 95 to 105 ns
     - 14.22 / 14.45
   * - ff_hot
     - 0, 98.41
     - 11.60 / 11.93

The two tables below were made with ``make load-sweep`` before the pole-zero
network and the trim resistor leaves were drawn (and before the 5.0 % lsb and
the later shaper changes), and were not run again. At 200 fF they read mid
code 3 at tt as 99.4 ns and choose codes 3, 2 and 5, where the present circuit
reads 101.58 ns and chooses codes 2, 1 and 4 (document Trim record).

.. list-table:: Peaking time and peak for 10 fC at mid code against the load on each output (``make load-sweep``, extracted CSA core, schematic shaper)
   :header-rows: 1

   * - Load (pF)
     - tt (ns / mV)
     - ss_cold (ns / mV)
     - ff_hot (ns / mV)
   * - 0.1
     - 98.7 / 163.9
     - 103.2 / 178.2
     - 94.1 / 146.6
   * - 0.2
     - 99.4 / 162.5
     - 103.9 / 176.6
     - 94.7 / 145.4
   * - 0.5
     - 101.4 / 158.5
     - 106.1 / 172.1
     - 96.6 / 141.9
   * - 1
     - 104.5 / 152.1
     - 109.5 / 164.9
     - 99.5 / 136.4
   * - 2
     - 110.1 / 140.7
     - 115.5 / 152.3
     - 104.7 / 126.5

In that run each picofarad added about 5 to 7 ns of peaking time at mid code
and took about 7 to 8 % off the peak.

.. list-table:: Trim against the load on each output, chosen code and its peaking time, with codes 0 and 7 (``make load-sweep``, extracted CSA core, schematic shaper)
   :header-rows: 1

   * - Load (pF)
     - tt (ns)
     - ss_cold (ns)
     - ff_hot (ns)
     - 95 to 105 ns at every corner
   * - 0.1
     - 3, 98.7 (88.6 to 112.1)
     - 2, 99.6 (92.5 to 117.5)
     - 5, 100.3 (84.8 to 106.4)
     - yes
   * - 0.2
     - 3, 99.4 (89.2 to 112.9)
     - 2, 100.3 (93.2 to 118.4)
     - 5, 101.0 (85.4 to 107.1)
     - yes
   * - 0.5
     - 3, 101.4 (91.0 to 115.2)
     - 1, 98.8 (95.1 to 120.9)
     - 4, 99.8 (87.0 to 109.3)
     - yes
   * - 1
     - 2, 100.9 (93.7 to 118.9)
     - 1, 101.9 (98.1 to 124.8)
     - 3, 99.5 (89.6 to 112.6)
     - yes
   * - 2
     - 0, 98.6 (98.6 to 125.3)
     - 0, 103.3 (103.3 to 131.9)
     - 2, 101.2 (94.2 to 118.6)
     - yes
   * - 2.5
     - 0, 100.9 (100.9 to 128.3)
     - 0, 105.7 (105.7 to 135.0)
     - 1, 99.9 (96.2 to 121.3)
     - no
   * - 3
     - 0, 102.9 (102.9 to 131.0)
     - 0, 107.9 (107.9 to 138.0)
     - 0, 98.2 (98.2 to 123.8)
     - no

The document Crossings records the misses where the passives' spread is
crossed against process and temperature.

Strip capacitance for the tail
------------------------------

The tail (the output 1 µs after a 20 fC hit, in % of its peak, worst of codes
0, 3 and 7, limit 1 %) rests on how well the strip matches the 5 pF dummy on
the CSA's other input. You get the record with::

    make strip-sweep

It runs the sign-off's tail bench (``benches/tail.sp``) over ``cstrip`` at the
three corners, first from 3 to 7 pF and then at 2.5, 2.75, 3.125, 5.5, 5.75
and 5.875 pF, next to the edges that the first run found and beyond its low
end. Each edge below is interpolated linearly between the last strip that
holds and the first that does not, on the worst corner at each strip.

.. list-table:: Tail 1 µs after 20 fC in % of peak, worst of codes 0, 3 and 7 with the worst code in parentheses (``make strip-sweep``, extracted CSA core, schematic shaper)
   :header-rows: 1

   * - Strip (pF)
     - tt
     - ss_cold
     - ff_hot
     - 1 % held at every corner
   * - 2.5
     - 1.21 (7)
     - 0.58 (7)
     - 1.48 (7)
     - no
   * - 2.75
     - 1.06 (7)
     - 0.59 (7)
     - 1.20 (7)
     - no
   * - 3
     - 0.92 (7)
     - 0.59 (7)
     - 0.94 (7)
     - yes
   * - 3.125
     - 0.85 (7)
     - 0.59 (7)
     - 0.82 (7)
     - yes
   * - 3.5
     - 0.65 (7)
     - 0.58 (7)
     - 0.47 (7)
     - yes
   * - 4
     - 0.39 (7)
     - 0.56 (7)
     - 0.07 (7)
     - yes
   * - 5
     - 0.06 (7)
     - 0.51 (7)
     - 0.59 (7)
     - yes
   * - 5.5
     - 0.26 (7)
     - 0.48 (7)
     - 0.86 (7)
     - yes
   * - 5.75
     - 0.35 (7)
     - 0.47 (7)
     - 0.97 (7)
     - yes
   * - 5.875
     - 0.40 (7)
     - 0.46 (7)
     - 1.03 (7)
     - no
   * - 6
     - 0.44 (7)
     - 0.45 (7)
     - 1.09 (7)
     - no
   * - 6.25
     - 0.53 (7)
     - 0.43 (7)
     - 1.19 (7)
     - no
   * - 6.5
     - 0.60 (7)
     - 0.41 (7)
     - 1.29 (7)
     - no
   * - 7
     - 0.75 (7)
     - 0.38 (7)
     - 1.46 (7)
     - no

The tail holds at every corner for strips from about 2.9 pF to about
5.8 pF (2.94 and 5.81 pF by interpolation). ff_hot sets both edges, and tt
crosses 1 % at about 2.86 pF. ss_cold stays between 0.38 and 0.59 % over the
whole sweep, and code 7 is the worst code everywhere. At the nominal 5 pF
ff_hot leaves a margin of 0.41 points. These runs have no mismatch. The
sign-off's mismatch row (tail_mismatch, 20 samples at tt) reads up to 0.35 %
at 5 pF against 0.06 % at nominal (``signoff run signoff/angcsa.toml``,
extracted CSA core, schematic shaper), so the range with mismatch can be
narrower than this table shows. The sweep was not run with mismatch.

Charge gain with the oxide spread
---------------------------------

You get the charge gain with the gate-oxide spread on the MOS capacitors
with::

    make oxide-gain

The kit declares a thin-oxide spread of +3.7 % at ss and −3.6 % at ff, but no
model applies it. The target copies the netlists and the pulse bench under
``build/records/oxide``, scales the width of every MOS capacitor of the shaper
and the ladder (C1, the ladder's capacitors and C3) by 1/1.037 at ss_cold and
1/0.964 at ff_hot, which moves each gain towards the limit that it nears at
that corner, and runs the pulse bench there.

.. list-table:: 10 fC at mid code with the oxide spread (``make oxide-gain``, extracted CSA core, pole-zero network and trim leaves)
   :header-rows: 1

   * - Corner
     - MOS capacitance scale
     - Charge gain (mV/fC)
     - Peaking time (ns)
   * - ss_cold
     - 0.9643
     - 17.77
     - 102.7
   * - ff_hot
     - 1.0373
     - 13.45
     - 99.7

ENC by noise group against the strip
------------------------------------

You get the ENC by noise group at 2, 5 and 10 pF with::

    make enc-strips

It runs the sign-off's noise bench (``benches/noise.py``, trim then
``.noise`` at the chosen code) at the three corners with ``--at
cstrip=2p,5p,10p``, and ``records/enc_strips.py`` prints the table below
beside the behavioural model's ENC at the same strip and corner from
``doc/model_strip.csv``. The model's column comes from the model record in
that file, whose run the document Behavioural model names.

.. list-table:: ENC (e rms) by noise group at the trimmed code, 1 nA, ``make enc-strips``, extracted CSA core, pole-zero network and trim leaves, beside the model
   :header-rows: 1

   * - Corner
     - Strip (pF)
     - Code
     - ENC
     - Model ENC
     - Pair
     - Sinks
     - Reset
     - R1
     - Shaper
     - Rest
     - Bias
   * - tt
     - 2
     - 4
     - 333
     - 259
     - 144
     - 111
     - 118
     - 50
     - 103
     - 225
     - 187
   * - tt
     - 5
     - 2
     - 437
     - 442
     - 273
     - 210
     - 151
     - 73
     - 166
     - 128
     - 4
   * - tt
     - 10
     - 1
     - 830
     - 757
     - 487
     - 373
     - 228
     - 111
     - 277
     - 414
     - 299
   * - ss_cold
     - 2
     - 3
     - 348
     - 228
     - 123
     - 84
     - 124
     - 45
     - 97
     - 269
     - 226
   * - ss_cold
     - 5
     - 1
     - 368
     - 370
     - 226
     - 153
     - 149
     - 62
     - 151
     - 110
     - 39
   * - ss_cold
     - 10
     - 0
     - 682
     - 620
     - 397
     - 269
     - 216
     - 91
     - 248
     - 344
     - 255
   * - ff_hot
     - 2
     - 5
     - 360
     - 321
     - 180
     - 156
     - 114
     - 58
     - 113
     - 208
     - 159
   * - ff_hot
     - 5
     - 4
     - 550
     - 567
     - 340
     - 296
     - 157
     - 88
     - 190
     - 174
     - 34
   * - ff_hot
     - 10
     - 3
     - 1053
     - 983
     - 609
     - 528
     - 246
     - 137
     - 317
     - 527
     - 362

Away from 5 pF the bias group grows from a few electrons to 160 to 360 e. Its
noise reaches the CSA's inputs as a common mode, through the current of the
input pair's tail, and the difference between the strip and the 5 pF dummy
turns it differential, as it does the supply ripple (document Design notes,
section Common-mode paths). The filters on ``vcm`` and ``vgf`` do not reach
that path, which runs inside the drawn core.
