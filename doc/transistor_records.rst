Transistor records
==================

The records below are transistor runs of the whole channel for the
datasheet. Each run simulates the extracted CSA core (Magic, capacitance
only, parallel fingers merged, as in the sign-off) with the schematic
netlists of the bias, the pole-zero networks, the shaper amplifiers, the trim
resistors and the ladder. They run outside CI and outside the sign-off, with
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
the nearest time point, about 1 ns apart, and gives 100.7, 105.7 and
95.7 ns.) The test charge is 0.2 V on the 50 fF Cinj, 1.2 µs after the hit.
The trim is not run here, so ss_cold and ff_hot show the spread that the trim
takes out.

.. list-table:: 10 fC at mid code (``make pulse-corners``, extracted CSA core, schematic shaper)
   :header-rows: 1

   * - Corner
     - Peak (mV)
     - Peaking time (ns)
     - CSA 10 to 90 % rise (ns)
     - Test-charge peak (mV)
   * - tt
     - 150.8
     - 100.9
     - 29.0
     - 150.5
   * - ss_cold
     - 161.8
     - 106.2
     - 25.2
     - 187.0
   * - ff_hot
     - 137.2
     - 95.5
     - 34.5
     - 117.1

.. figure:: pulse_corners.png

   Differential output for a 10 fC hit at mid code at tt, ss_cold and ff_hot,
   from ``make pulse-corners`` (``signoff sim records/records.toml pulse
   --corner tt,ss_cold,ff_hot --samples 0``) on the extracted CSA core with the
   schematic shaper. Each trace is taken from its level before the hit.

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
     - 0.719 / 0.527
     - 0.637 / 0.463
     - 0.800 / 0.590
   * - after hit 2 (V)
     - 0.832 / 0.468
     - 0.723 / 0.406
     - 0.950 / 0.541
   * - ``csa_n`` cascode VDS at rest / least (V)
     - 0.221 / 0.081
     - 0.158 / 0.033
     - 0.284 / 0.152
   * - ``csa_p`` cascode VSD at rest / least (V)
     - 0.768 / 0.561
     - 0.843 / 0.680
     - 0.707 / 0.447
   * - CSA step, hit 1 / hit 2 (mV)
     - 183.7 / 176.1
     - 167.0 / 149.6
     - 198.1 / 192.2
   * - CSA step 2 / step 1 (5 fC)
     - 0.959 (0.954)
     - 0.896 (0.931)
     - 0.971 (0.968)
   * - channel peak, hit 1 / hit 2 (mV)
     - 302.0 / 307.6
     - 322.1 / 315.1
     - 274.5 / 279.9
   * - peak 2 / peak 1 (5 fC)
     - 1.0186 (1.0134)
     - 0.9783 (1.0152)
     - 1.0198 (1.0082)
   * - peak 2 short of four times its 5 fC value (%)
     - −0.7
     - 4.3
     - −1.2

At tt and ff_hot the second 20 fC hit is not clipped. Its peak lies within
1.2 % of four times the 5 fC run and its CSA step keeps the ratio of the 5 fC
run. The falling output is close to its limit all the same (81 mV and 152 mV
left on the cascode), and ``csa_p`` takes more of the second step, so the
CSA's output common mode rises by about 30 mV. At ss_cold the cascode is left
with 33 mV and the second hit is clipped. Its CSA step is
3.8 % below the 5 fC ratio and its channel peak is 4.3 % short of linear. The
rising output is far from its limit at every corner (at least 0.45 V).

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
     - 0.723 / 0.178
     - 0.954
     - 75 / 76
     - 1.0134
     - 0.0
   * - 20
     - 0.832 / 0.468
     - 0.561 / 0.081
     - 0.959
     - 302 / 308
     - 1.0186
     - −0.7
   * - 40
     - 1.156 / 0.420
     - 0.244 / 0.045
     - 0.979
     - 607 / 629
     - 1.0352
     - −2.9
   * - 60
     - 1.489 / 0.392
     - 0.070 / 0.032
     - 0.960
     - 890 / 901
     - 1.0119
     - 1.7
   * - 65
     - 1.561 / 0.386
     - 0.057 / 0.030
     - 0.941
     - 941 / 941
     - 1.0003
     - 5.2
   * - 70
     - 1.612 / 0.380
     - 0.049 / 0.028
     - 0.901
     - 985 / 960
     - 0.9747
     - 10.2
   * - 75
     - 1.646 / 0.374
     - 0.043 / 0.025
     - 0.840
     - 1023 / 959
     - 0.9369
     - 16.3
   * - 80
     - 1.669 / 0.363
     - 0.039 / 0.023
     - 0.773
     - 1058 / 947
     - 0.8955
     - 22.5

At tt the cascode under the falling output is left with 45 mV at 40 fC, but
the differential loop moves the step onto ``csa_p`` and the second peak stays
within 3 % of linear. The clip comes when the cascode above ``csa_p`` is also
left with less than about 70 mV, at 60 fC and above, where ``csa_p`` passes
1.5 V. The second peak falls 3 % short of linear at 61.8 fC per hit (by linear
interpolation between the 60 and 65 fC runs). The ratio of the second peak to
the first falls 3 % below its 5 fC value at 68.4 fC, because the first peak is
itself compressed above 60 fC (890 mV against 905 mV for linear). Below 60 fC
the second peak lies up to 2.9 % above linear (40 fC) and the first up to
0.7 %.

.. figure:: two_pulse.png

   Two 20 fC hits 300 ns apart at tt, mid code, from ``make two-pulse``
   (``signoff sim records/records.toml two_pulse --corner tt --at qfc=20``)
   on the extracted CSA core with the schematic shaper. The upper panel holds
   the channel's and the CSA's differential outputs from their level before
   the first hit, and the lower panel the single-ended CSA outputs.

Output load
-----------

Each output sits behind R3 (10 kΩ at mid code) on the 3.8 pF of τ3, so any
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

.. list-table:: Peaking time and peak for 10 fC at mid code against the load on each output (``make load-sweep``, extracted CSA core, schematic shaper)
   :header-rows: 1

   * - Load (pF)
     - tt (ns / mV)
     - ss_cold (ns / mV)
     - ff_hot (ns / mV)
   * - 0.1
     - 100.2 / 152.1
     - 105.5 / 163.3
     - 94.9 / 138.3
   * - 0.2
     - 100.9 / 150.8
     - 106.2 / 161.8
     - 95.5 / 137.2
   * - 0.5
     - 102.8 / 147.0
     - 108.2 / 157.7
     - 97.2 / 133.8
   * - 1
     - 105.7 / 141.1
     - 111.4 / 151.2
     - 99.9 / 128.5
   * - 2
     - 111.0 / 130.6
     - 117.1 / 139.8
     - 104.8 / 119.0

Each picofarad adds about 5 to 6 ns of peaking time at mid code and takes
about 7 % off the peak. At 2 pF the peak at ff_hot is 119.0 mV, which is
11.9 mV/fC against the specification's 12 mV/fC at mid code, so the charge
gain holds up to 1 pF at every corner and not at 2 pF.

.. list-table:: Trim against the load on each output, chosen code and its peaking time, with codes 0 and 7 (``make load-sweep``, extracted CSA core, schematic shaper)
   :header-rows: 1

   * - Load (pF)
     - tt (ns)
     - ss_cold (ns)
     - ff_hot (ns)
     - 95 to 105 ns at every corner
   * - 0.1
     - 3, 100.2 (89.0 to 115.7)
     - 2, 101.5 (93.3 to 122.3)
     - 4, 98.8 (84.7 to 108.8)
     - yes
   * - 0.2
     - 3, 100.9 (89.5 to 116.5)
     - 1, 97.9 (93.9 to 123.1)
     - 4, 99.4 (85.2 to 109.6)
     - yes
   * - 0.5
     - 2, 99.0 (91.1 to 118.7)
     - 1, 99.7 (95.6 to 125.6)
     - 4, 101.2 (86.7 to 111.6)
     - yes
   * - 1
     - 2, 101.8 (93.6 to 122.2)
     - 0, 98.3 (98.3 to 129.4)
     - 3, 100.0 (89.0 to 114.8)
     - yes
   * - 2
     - 0, 98.1 (98.1 to 128.6)
     - 0, 103.1 (103.1 to 136.3)
     - 2, 101.0 (93.1 to 120.6)
     - yes
   * - 2.5
     - 0, 100.1 (100.1 to 131.5)
     - 0, 105.3 (105.3 to 139.4)
     - 1, 98.9 (95.0 to 123.2)
     - no
   * - 3
     - 0, 102.0 (102.0 to 134.1)
     - 0, 107.3 (107.3 to 142.4)
     - 1, 100.8 (96.8 to 125.7)
     - no

The trim lands in the window at every corner up to 2 pF, the largest load
run that passes. At 2.5 pF ss_cold is already at code 0, the fastest, and
reads 105.3 ns. Interpolated between the 2 and 2.5 pF runs, ss_cold leaves the
window at about 2.4 pF. Note that a load of 1 pF or more already takes
ss_cold to code 0, so the trim has no room left at that corner against other
slow spreads. The document Crossings records such a miss at 200 fF, where
high res and cap at ff and 85 °C leave code 0 at 109.2 ns.

Strip capacitance for the tail
------------------------------

The tail (the output 1 µs after a 20 fC hit, in % of its peak, worst of codes
0, 3 and 7, limit 1 %) rests on how well the strip matches the 5 pF dummy on
the CSA's other input. You get the record with::

    make strip-sweep

It runs the sign-off's tail bench (``benches/tail.sp``) over ``cstrip`` at the
three corners, first from 3 to 7 pF and then at 3.25 and 6.125 pF, next to
the edges that the first run found. Each edge below is interpolated linearly
between the last strip that holds and the first that does not, on the worst
corner at each strip.

.. list-table:: Tail 1 µs after 20 fC in % of peak, worst of codes 0, 3 and 7 with the worst code in parentheses (``make strip-sweep``, extracted CSA core, schematic shaper)
   :header-rows: 1

   * - Strip (pF)
     - tt
     - ss_cold
     - ff_hot
     - 1 % held at every corner
   * - 3
     - 1.06 (7)
     - 0.68 (7)
     - 1.07 (7)
     - no
   * - 3.25
     - 0.92 (7)
     - 0.67 (7)
     - 0.83 (7)
     - yes
   * - 3.5
     - 0.79 (7)
     - 0.66 (7)
     - 0.60 (7)
     - yes
   * - 4
     - 0.53 (7)
     - 0.63 (7)
     - 0.20 (7)
     - yes
   * - 5
     - 0.09 (0)
     - 0.57 (7)
     - 0.45 (7)
     - yes
   * - 6
     - 0.30 (7)
     - 0.50 (7)
     - 0.94 (7)
     - yes
   * - 6.125
     - 0.34 (7)
     - 0.49 (7)
     - 0.99 (7)
     - yes
   * - 6.25
     - 0.38 (7)
     - 0.48 (7)
     - 1.04 (7)
     - no
   * - 6.5
     - 0.46 (7)
     - 0.46 (7)
     - 1.13 (7)
     - no
   * - 7
     - 0.60 (7)
     - 0.43 (7)
     - 1.30 (7)
     - no

The tail holds at every corner for strips from about 3.1 pF to about
6.2 pF (3.12 and 6.16 pF by interpolation). tt and ff_hot set the lower edge
and ff_hot the upper one, while ss_cold stays between 0.43 and 0.68 % over the
whole sweep. These runs have no mismatch. The sign-off's mismatch row
(tail_mismatch, 20 samples at tt) reads up to 0.41 % at 5 pF against 0.09 %
at nominal, so the range with mismatch can be narrower than this table
shows. The sweep was not run with mismatch.
