angcsa datasheet
================

angcsa is one readout channel for a silicon-strip detector in SKY130, built as
a hard analog macro. It integrates the charge of a 5 pF strip on a 100 fF
feedback capacitor and shapes it into a fully differential CR-RC² pulse that
peaks 100 ns after the hit. A 3-bit code on pins trims the peaking time, and a
test-charge input lets you calibrate every channel. The channel runs from one
1.71 to 1.89 V supply and one 10 µA reference current, and draws 2.66 mW at tt
(sign-off run, idle, extracted CSA core).

Every figure on this sheet names the run that made it and says whether it
comes from the extracted CSA core (Magic, capacitance only) with the other
blocks as schematic, or from the behavioural model. The pole-zero networks
and the trim resistors are drawn and extracted too. The shaper amplifiers, the
ladder and the bias are not drawn yet, so no figure includes their layout
parasitics beyond the wire estimates in their netlists. The corners are those of the specification:
tt (1.8 V, 27 °C), ss_cold (ss, 1.71 V, −20 °C, res and cap high) and ff_hot
(ff, 1.89 V, 85 °C, res and cap low).

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 1.71 to 1.89 V
     - single supply
   * - in
     - analog in
     - near VCM (0.56 to 0.69 V at rest over the three corners, ``signoff sim signoff/angcsa.toml op --corner tt,ss_cold,ff_hot``, extracted)
     - strip, DC-coupled, leakage up to 1 nA into the pin
   * - tp
     - analog in
     - 0 to 0.4 V step
     - test charge through the 50 fF Cinj onto ``in``
   * - ibias
     - analog in
     - about 0.6 V
     - 10 µA reference, sunk by the channel
   * - trim0, trim1, trim2
     - digital in
     - 0 or vdd, static
     - peaking-time code, trim2 is the MSB, mid code 3
   * - outp, outn
     - analog out
     - VCM ± 150 mV for 10 fC
     - shaped pulse, a hit of positive charge into ``in`` gives outp > outn

Each output sits behind R3 (10 kΩ at mid code) on the 3.4 pF capacitor of the
last shaping pole, so the capacitance that you hang on an output adds to that
pole, and the output must draw no DC current.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
     - Source
   * - Supply
     - 1.71 to 1.89 V
     - specification
   * - Temperature
     - −20 to 85 °C
     - specification
   * - Reference current
     - 10 µA into ``ibias``
     - specification
   * - Strip capacitance
     - 4 pF to about 5.6 pF for a tail under 1 % at every corner and code, no mismatch (6 pF misses at ff_hot, see Open items)
     - ``signoff sim signoff/angcsa.toml tail --at cstrip=4p,6p``, extracted
   * - Strip leakage
     - up to 1 nA
     - specification
   * - Load on each output
     - 200 fF, the load of every bench. With 2 pF the trim misses the window at ss_cold and the charge gain falls under 12 mV/fC at ff_hot
     - ``signoff sim records/records.toml trim --corner ss_cold,ff_hot --at cload=2p --samples 0``, extracted (document Transistor records, section Output load)
   * - Mean rate of 20 fC hits
     - up to 1.0 MHz at every corner (see Rate limit)
     - ``make model-records``, model

The tail rests on how well the strip matches the 5 pF dummy on the CSA's
other input, whose MIM corner moves it against your strip, and the strip
range above has no mismatch in it, so keep your strip near 5 pF. A load on
an output adds to the last shaping pole, which slows the pulse and lowers its
peak, so keep the load on each output near 200 fF.

Performance
-----------

From one ``signoff run signoff/angcsa.toml`` of the committed sources, the
run that ``make test`` makes in CI, with the extracted CSA core. The limits
are the specification's.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ff_hot
   * - ENC, 5 pF, 1 nA, trimmed code (e rms)
     - ≤ 750 (stretch ≤ 550)
     - 435
     - 367
     - 548
   * - peaking time after trim (ns), code
     - 95 to 105
     - 99.7, 2
     - 100.4, 1
     - 101.5, 4
   * - peaking time at mid code, before trim (ns)
     - none
     - 102.8
     - 107.5
     - 98.3
   * - charge gain, mid code (mV/fC)
     - 12 to 18
     - 15.36
     - 16.75
     - 13.68
   * - 10 fC peak, mid code (mV)
     - 120 to 180, tt
     - 153.6
     -
     -
   * - integral nonlinearity, 0.5 to 20 fC (% of full scale)
     - ≤ 1, tt
     - 0.09
     -
     -
   * - tail 1 µs after 20 fC, worst of codes 0, 3, 7 (% of peak)
     - ≤ 1
     - 0.08
     - 0.72
     - 0.63
   * - tail with mismatch, 20 samples (% of peak)
     - ≤ 1, tt
     - 0.71 worst
     -
     -
   * - CSA phase margin, 0 / 10 pF of strip, loop broken inside the channel (deg)
     - ≥ 60
     - 92.3 / 97.3
     - 93.0 / 98.2
     - 91.4 / 96.8
   * - shaper amplifiers' phase margin, differential / common mode (deg)
     - ≥ 60 / ≥ 55
     - 71.8 / 59.5
     - 75.7 / 61.0
     - 69.7 / 57.6
   * - start-up after the supply ramp (µs)
     - ≤ 500
     - 234
     - 205
     - 263
   * - idle power (mW)
     - ≤ 3, tt
     - 2.66
     -
     -
   * - model's 10 fC peak against the transistors (%)
     - ≤ 3, tt
     - 0.35
     - 0.56
     - 0.61
   * - largest step of a shaping time constant between codes (%)
     - ≤ 6
     - 5.78
     - 6.05 (open)
     - 5.56
   * - supply ripple as charge, worst of 100 kHz, 1 and 10 MHz (e/mV)
     - ≤ 20, the project's own
     - 14.1
     - 90.6 (open)
     - 35.5 (open)

The CSA's phase margins are those of the extracted core with the loop broken
inside the whole channel. The ENC meets the stretch target of 550 e at every
corner, by 2 e at ff_hot. The charge gain at ss_cold lies 1.25 mV/fC under its
upper limit, and 0.23 mV/fC with the oxide spread (see Charge gain and the
strip).

Main curves
-----------

.. figure:: pulse_corners.png

   Differential output for a 10 fC hit at mid code at the three corners,
   ``make pulse-corners``, extracted CSA core. The trim is not applied, so
   ss_cold and ff_hot show the spread that it takes out.

.. figure:: trim_sweep.png

   Peaking time against code at the three corners, ``make trim-sweep``,
   extracted CSA core, with the 95 to 105 ns window shaded.

.. figure:: model_strip.png

   ENC, charge gain and peaking time against strip capacitance at mid code,
   ``make model-records``, model. The model's ENC at 5 pF lies 3 to 6 % above
   the transistor channel's (table below), and the curve carries that offset.

.. figure:: model_pileup.png

   Change of the peak of periodic 20 fC hits, and the CSA's output level over
   its limit, against rate, ``make model-records``, model.

.. figure:: csa_core_layout.png

   The drawn CSA core, 257 × 317 µm, from ``make layout``.

.. figure:: pz_network_layout.png

   One drawn pole-zero network, 26,874 µm², from ``make layout``.

.. figure:: trim_res_layout.png

   The drawn 80k trim resistor leaf, 1047 µm², from ``make layout``.

ENC against strip capacitance
-----------------------------

.. list-table:: ENC (e rms) / charge gain (mV/fC) / peaking time (ns) at mid code, 1 nA, ``make model-records``, model
   :header-rows: 1

   * - Strip (pF)
     - tt
     - ss_cold
     - ff_hot
   * - 1
     - 202 / 26.7 / 90.9
     - 186 / 27.7 / 96.3
     - 241 / 25.3 / 85.7
   * - 2
     - 259 / 23.1 / 93.8
     - 228 / 24.3 / 98.9
     - 321 / 21.4 / 88.8
   * - 5
     - 442 / 16.2 / 98.9
     - 370 / 17.7 / 103.8
     - 567 / 14.6 / 94.1
   * - 10
     - 757 / 10.8 / 102.7
     - 620 / 12.1 / 107.6
     - 983 / 9.5 / 97.8
   * - 20
     - 1393 / 6.5 / 105.6
     - 1130 / 7.4 / 110.8
     - 1817 / 5.6 / 100.5

``doc/model_strip.csv`` holds every point (1, 2, 3, 5, 7, 10, 15 and 20 pF).
The model record, the pile-up record and the rate limit below were made
before the pole-zero networks and the trim resistors were drawn and the
common-mode paths were filtered, and were not run again. The transistor ENC
by noise group at 2, 5 and 10 pF on the drawn blocks is in the document
Transistor records (``make enc-strips``): 333, 437 and 830 e at tt.

In the model the ENC stays under 750 e up to about 9.9 pF at tt, 12.6 pF at
ss_cold and 7.2 pF at ff_hot, at mid code and without a new trim. The gain falls with a strip larger than the 5 pF dummy, because the
dummy input's feedback shares the charge, and the peaking time rises with the
CSA's rise.

Charge gain and the strip
-------------------------

The CSA integrates the strip's charge against its dummy input, whose 5 pF MIM
capacitor follows the MIM corner while your strip does not. The charge gain
therefore moves with the strip capacitance Cs against the dummy Cd as

.. math::

   G(C_s) = G_0 \cdot \frac{2}{1 + (C_s + C_f)/(C_d + C_f)}

where G0 is the gain with a strip equal to the dummy and Cf is the 100 fF
feedback capacitor. At ss_cold the dummy reads about 5.6 pF, which alone
raises the gain by about 5 % against a 5 pF strip, and at ff_hot it reads
about 4.4 pF and lowers it by about 6 %. The gate-oxide spread (±3.7 %), which
the kit declares but no model applies, moves the MOS capacitors of C1 and the
ladder and with them the gain. With every MOS capacitor scaled by that spread
in the direction that brings the gain nearer its limit, 10 fC at mid code
gives 17.77 mV/fC at ss_cold and 13.45 mV/fC at ff_hot (``make
oxide-gain``, extracted CSA core, pole-zero network and trim leaves), inside
the 12 to 18 mV/fC of the specification.

The test charge enters the same input node through Cinj, so it sees the same
gain. A per-channel calibration with ``tp`` (see Test-charge calibration)
therefore takes out both the strip's and the dummy's share of the spread.

Supply rejection
----------------

Ripple on ``vdd`` reaches the output mostly as a common mode of the CSA's two
inputs, which the difference between your strip and the dummy turns into a
differential signal. The supply bench applies 1 V of ripple in an ac run
and divides the differential output by the same run's charge gain, so the
figure reads as the charge that 1 mV of ripple imitates (``benches/supply.sp``
in the sign-off run, extracted CSA core, pole-zero network and trim leaves,
5 pF strip, mid code):

.. list-table:: Supply ripple as equivalent charge (e/mV), 5 pF, mid code, sign-off run
   :header-rows: 1

   * - Frequency
     - tt
     - ss_cold
     - ff_hot
   * - 100 kHz
     - 2.2
     - 2.8
     - 4.6
   * - 1 MHz
     - 14.1
     - 90.6
     - 35.5
   * - 10 MHz
     - 1.7
     - 36.4
     - 19.6

The project's own row asks for at most 20 e per mV at every frequency and
corner. It is met at tt and missed at 1 MHz at ss_cold and ff_hot, where the
dummy's MIM corner parts it from the strip and the input pair's tail source
works with little headroom. The row stands in ``signoff/pending`` as out of
reach without a new input stage. Keep the supply ripple of the channels under
about 0.2 mV in the band from 0.3 to 3 MHz to hold its share of the ENC under
a tenth of the total.

Test-charge calibration
-----------------------

A step of 0.2 V on ``tp`` puts about 10 fC onto ``in`` through Cinj, a MIM
capacitor, so the charge follows the MIM corner. Compare the test pulse with
a known charge once per corner, or calibrate Cinj on a reference channel. From
the pulse bench of the sign-off run (extracted CSA core, pole-zero network and
trim leaves), 10 fC from the detector model against 0.2 V on ``tp`` in the
same run:

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 fC peak (mV)
     - 0.2 V on tp (mV)
     - Charge of 0.2 V (fC)
     - Cinj (fF)
   * - tt
     - 153.6
     - 153.2
     - 9.97
     - 49.9
   * - ss_cold
     - 167.5
     - 193.6
     - 11.56
     - 57.8
   * - ff_hot
     - 136.8
     - 116.8
     - 8.54
     - 42.7

Trimming
--------

Trim each channel once with ``benches/trim.py`` (see the document Trim
procedure). It injects 10 fC at mid code 3, predicts a code from the
peaking time, and confirms it on the neighbouring codes. Each code adds
5.0 % of the code-0 resistance to every shaping resistor, so the three
shaping time constants step by 5.56 to 6.05 % at most from one code to the
next (row ``trim_step`` of the sign-off run, open at ss_cold). From the
sign-off run (extracted CSA core, pole-zero network and trim leaves):

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0 / 7 (ns)
     - Chosen code, peaking time (ns)
     - Code of a 27 °C trim, its peaking time at the corner (ns)
   * - tt
     - 93.1 / 116.1
     - 2, 99.7
     - 2, 99.7
   * - ss_cold
     - 97.0 / 121.7
     - 1, 100.4
     - 0, 97.0
   * - ff_hot
     - 89.4 / 110.3
     - 4, 101.5
     - 6, 107.4

The 27 °C trim in this table runs with the corner's own process, supply and
passives, and its code is then simulated at the corner's temperature.

A trim made at 27 °C drifts by about +0.1 %/K: −5.5 ns from 27 °C to −20 °C
and +5.9 ns from 27 °C to 85 °C (trim bench of the sign-off run).
A channel trimmed at room temperature therefore leaves the window when hot,
at 107.4 ns, and reads 97.0 ns when cold. Trim the chip at the temperature at which you run
it.

Rate limit
----------

Three effects limit the rate of 20 fC hits on a channel with 1 nA of leakage.
The mean current through Mf is the rate times the charge plus the leakage.
Mf carries its saturating current, at the CSA output's resting level, at 280
to 700 kHz. Above that the CSA's output level shifts further for every hit,
because Mf's source is the falling CSA output, and the channel keeps working.
The CSA's differential output stays below half its limit up to 4 MHz in the
model (``make model-records``). At ss_cold the falling output meets its floor,
and in the model periodic 20 fC peaks fall by up to 5.5 % near 2 MHz before
the level shift lifts them again.
What sets the limit is the overlap of the shaped pulses with the CSA's level
shift, the floor at ss_cold, and at ff_hot also the input pair's common-mode
limit, which breaks the CSA loop at DC:

.. list-table:: Rates of 20 fC hits with 1 nA of leakage (kHz)
   :header-rows: 1

   * - Effect
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - Mf reaches its saturating current at the CSA output's level
     - 420
     - 700
     - 280
     - model bench fit, ``doc/model_rates.csv``
   * - periodic hits move the peak by 3 %
     - 1471
     - 1662
     - 1051
     - ``make model-records``, model
   * - the CSA loop breaks at DC (input pair's common-mode limit)
     - 4450
     - 6950
     - 1450
     - model bench, transistor operating points, extracted

The last row holds the mean current that the loop still carried at DC (90,
140 and 30 nA) less the leakage, taken in 10 nA steps, so the rate is good to
500 kHz.

Keep the mean rate of 20 fC hits under 1.0 MHz per channel. Random hits
closer than the pulse length pile up at any rate. At ss_cold a second 20 fC
hit 300 ns after the first reads 3.0 % short of linear on the transistors,
because the falling CSA output runs into its nfet cascode, and 3.6 % short in
the model, which carries that floor (``make two-pulse``, extracted CSA core,
against ``make model-records``; document Transistor records, section Two hits
300 ns apart). At tt and ff_hot the second hit reads 1.8 and 2.7 % above
linear on the transistors. On the transistors at tt a second hit falls 3 %
short from 62.8 fC per hit, so at ss_cold treat 20 fC hits closer than about
300 ns as piled up, and at tt keep pairs of hits that close under 60 fC.

Power and area
--------------

The channel draws 2.66 mW at tt from the supply and the reference, taken from
a transient (``pulse.power_mw``, sign-off run). The drawn CSA core takes
257 × 317 µm, each of the two pole-zero networks 26,874 µm² and the twenty
trim resistor leaves 909 to 1456 µm² each (document Layout). The shaper
amplifiers, the ladder capacitors and the bias are schematic, so the macro's
area is not known yet.

Open items
----------

Every item below stands in ``signoff/pending``, which CI prints.

.. list-table::
   :header-rows: 1

   * - Item
     - Figure
     - Reason
   * - ``crossings``
     - 109.95 ns at code 0 at ss, 1.71 V, 85 °C, res and cap high, 4.95 ns above the window (``signoff sim crossings/crossings.toml trim --corner ss_hot_rc_high --samples 0``, extracted). 108.4 ns at code 0 at ff, 1.89 V, 85 °C, res and cap high, and 92.1 ns at code 7 at ss, 1.71 V, −20 °C, res and cap low, both from ``make crossings`` (extracted CSA core, schematic shaper) before the pole-zero network and trim leaves were drawn
     - eight codes with steps under 6 % cannot span the passives crossed against process and temperature; three attempts and the arithmetic are recorded in the documents Design notes and Crossings
   * - ``supply_rejection`` (the project's own row)
     - 90.6 e/mV at ss_cold and 35.5 e/mV at ff_hot, 1 MHz (14.1 e/mV at tt)
     - out of reach without a new CSA input stage: the input pair's tail source works in triode at ss_cold, and the dummy's MIM corner turns the common-mode ripple at the inputs differential; three attempts are recorded in the design notes
   * - ``trim_step``
     - 6.05 % at ss_cold (τ1, code 3 to 4) against 6 %
     - the drawn pole-zero network loads OTA1's summing nodes, whose amplifier pole moves with the code; not met yet, no attempt on the remedy made
   * - ``tail_strip_window``
     - 1.2 % at code 7 with a 6 pF strip at ff_hot; 4 pF to about 5.6 pF hold at every corner
     - the dummy's MIM corner adds to the strip's own difference from 5 pF, and the spread between the ff_hot 6 pF and ss_cold 4 pF edges exceeds what one Cpz/Cf can centre; the attempts are recorded in the design notes
   * - ``shaper_start_up_removed`` (planted fault)
     - the startup bench reads no latch with the fault applied
     - since the pole-zero network has eight copies, the shaper no longer latches without its anti-latch devices at any corner; the devices stay as margin, and the fault is a listed miss
