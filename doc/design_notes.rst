Design notes
============

Each entry is a design failure met while the channel was built, with its
cause and its fix. Figures are from the schematic unless the entry says that
they come from the extracted CSA core, as every run after the core was drawn
does. A figure before the fix comes from the bench that the entry names, run
on the netlists as they stood then, and cannot be reproduced from the
committed netlists. A figure after the fix comes from the run that the entry
names, or else from the sign-off run quoted in the README.

Replica current mirror fails the slow model's parameter check
-------------------------------------------------------------

The 10 nA mirror that feeds the VGF replica first used one pfet_01v8 at
w = 0.42 µm, l = 20 µm. At ss the kit's model bin for that size has a negative
``pclm`` and ngspice stops with a fatal parameter error. The device is now two
8 µm segments in series, which gives the same ratio of 10 against the 1.6 µm
diode and passes at every corner. The same bin is avoided in the shaper
amplifier's start-up pull-down, which uses 12 µm segments.

Parameters lost in the sign-off netlist
---------------------------------------

``trim_res`` first derived its leg lengths in ``.param`` lines inside the
subcircuit. The sign-off netlist repeats a cell's children with the cell, so
``trim_res`` is defined twice, and ngspice then turns the inner ``.param``
lines into instance parameters with no value and stops. Every length and
switch width is now an expression of ``rnom`` alone, and no netlist uses
``.param`` inside a subcircuit.

Input pair conductance capped the charge amplifier's gain
---------------------------------------------------------

The pfet_01v8 pair at l = 0.15 µm has an output conductance of about 1 mS per
side, about the transconductance of the folding cascode. A third of the signal
current was lost at the folding node, the DC gain stopped near 57 dB and the
10 to 90 % rise in a CSA testbench was about 39 ns. Each pair device now has a
pfet cascode (``XQ1``, ``XQ2``), and the pulse bench reads a 23.4 ns rise at
tt.

Shaper amplifier latched with its outputs at vdd
------------------------------------------------

At ss the operating point of a shaper amplifier with its resistive feedback
had a second solution with both outputs at vdd. The feedback resistors lift
the inputs, which cuts off the input pair, and nothing then turns the second
stage on. Two 2 µA pull-ups into the first-stage outputs (``XMA1``,
``XMA2``) remove that state, and the start-up device holds the outputs low
until the reference current arrives.

Trim switches moved the gain with the code
------------------------------------------

The first ``trim_res`` put its wider switches on the capacitor side of the
ladder, so their junction capacitance added to the shaping capacitance by an
amount that changed with the code, and the gain moved by 20 % from code 0 to
code 7 in a shaper-only testbench. Every switch end now faces a driven node or a large capacitor, and the
gain changes by less than 0.5 % over the codes.

Second shaper stage with too little phase margin
------------------------------------------------

OTA2 first reached 57° of phase margin with its resistive feedback in the
shaper_loop bench. A 12 fF lead capacitor across R2 brought it to 76° at tt. It was later replaced when
the stage became an integrator (see the noise entry below).

Shaper noise four times the budget
----------------------------------

The noise bench first read 948 e at tt and 1167 e at ff_hot. Of that, 821 e at tt
came from the shaper: the second ladder section doubled as OTA2's 80 kΩ input
resistor and divided the signal by 0.4, and OTA2 then made it up with a gain
of 5.4, so its input resistors and its short first-stage loads were amplified
over the whole OTA2 bandwidth. OTA2 now forms τ3 itself with R2 = 87 kΩ and a
415 fF MIM capacitor, the ladder keeps one section, and the first-stage loads
are l = 3 µm with a slow common-mode copy. The shaper group now reads 189 e at
tt and 216 e at ff_hot. The cost is that τ3 now follows the MIM corners, which
narrows the trim range (see the design review, case 5).

Folding sinks white-noise limited
---------------------------------

The noise bench gave the sinks 347 e at tt. A noise run split by mechanism showed 337 e of
channel thermal noise and 65 e of flicker, and the kit's nfet gives about
twice the textbook drain thermal noise at any length, so a longer sink would
not help. Each sink now has 440 Ω of res_high_po in its source (about 0.22 V),
and the cascode bias is made on a replica with the same degeneration, so the
folding node holds 0.38 to 0.40 V. The sinks read 190 e at tt and 271 e at
ff_hot.

Pole-zero residual from common-mode offsets
-------------------------------------------

The tail bench read 1.21 % of peak at ff_hot, and one mismatch sample at tt
read 1.21 %. The CSA output sat 44 mV above VCM at ff_hot while OTA1 held its
inputs near VCM, so every Mpz copy carried about 40 mV of DC and a different
small-signal resistance from Mf. OTA1 now takes its common-mode reference from
the CSA's dummy input (``cmref``), whose DC level is the CSA output common
mode. The tail reads 0.33 % at tt, 0.62 % at ff_hot and 0.03 % at ss_cold, and
at most 0.63 % over the 20 mismatch samples.

Start-up measured an unclamped input
------------------------------------

The startup bench first settled in 407 to 439 µs over the three corners. The ideal
1 nA leakage source had charged the unpowered input to hundreds of volts, and
the time was spent draining it through Mf. A real strip sits on a pad whose
protection diodes clamp it, so the testbenches now carry the two pad diodes
(``sky130_fd_pr__diode_pd2nw_05v5`` to vdd and ``sky130_fd_pr__diode_pw2nd_05v5``
to vss). Start-up then settles in 90 to 170 µs.

Peak time measure found nothing
-------------------------------

The pulse bench first found the peak time with ``when vout=vmax``, which
needs a sample exactly at the maximum and failed once the waveform changed.
It now uses ``max_at``.

Shortest trim legs shorter than their heads
-------------------------------------------

A 20 kΩ ``trim_res`` needs an lsb leg of about 1 kΩ, close to the 964 Ω of
its two contact heads, which left 0.1 µm of body. Each 20 kΩ resistor is now
four 80 kΩ units in parallel, whose lsb leg is 3.3 µm long.

Charge amplifier phase margin too thin to draw
----------------------------------------------

With no detector on its input the CSA loop read 66.6° at tt, 63.8° at ss_cold
and 70.9° at ff_hot (``signoff sim signoff/angcsa.toml csa_loop``,
schematic), which left little for the extracted folding and output nodes. The
second pole sat at the folding node, loaded by the drains of the 160-unit pair
cascodes and by the 0.75 µm nfet cascodes. The pair cascodes now have half
the width (``XQ1``, ``XQ2`` at m = 80) and the nfet cascodes l = 0.5 µm. The
loop reads 73.2°, 70.3° and 76.9°, and the pair keeps 0.137 V (ss_cold) to
0.161 V (ff_hot) of source-drain voltage in ``make op``. Two other changes
were tried and dropped: an extra 80 µA in the output branch gave 71.7° at
ss_cold for more power, and the narrower cascode alone gave 67.5°.

Mismatch drawn for one unit of a multiplied device
--------------------------------------------------

Kit devices with ``m = 200`` drew the mismatch of one unit, because the
kit's models scale the draw by ``mult`` and leave ``m`` out. The 20-sample
tail run read a shaper output offset of −48 to +81 mV. Every kit device with
``m`` now carries the same ``mult``, and the same run reads −30.8 to +45.0 mV
(sigma 18.5 mV, ``signoff sim signoff/angcsa.toml tail --corner tt
--samples 20``, schematic).

Pole-zero tail grows with the strip capacitance
-----------------------------------------------

At ff_hot, mid code and no mismatch, the tail 1 µs after 20 fC reads 0.11 %
with a 4 pF strip, 0.35 % with 4.4 pF, 0.66 % with 5 pF and 1.07 % with 6 pF
(tail bench with ``cstrip`` set, schematic). With 6 pF the tail also grows
with the charge (0.66, 0.80 and 1.07 % at 5, 10 and 20 fC), which it does not
with 4.4 pF. A linear 9.5 MΩ resistor in place of the reset stack gives
0.067 % and 0.49 %, so the stack's triode law is the cause.

The detector-side and dummy-side stacks see equal and opposite drain-source
voltages during a pulse. The square-law term leaves the same extra current on
both CSA inputs, about h/(2·V0) of the signal current for an output step h and
a stack overdrive V0 near 0.2 V. That moves the input common mode, and
with the strip and the dummy unequal the differential loop turns the input
common-mode motion into a differential error, which the pole-zero copies
(fed from OTA1's virtual ground) do not reproduce. A probe run showed the
input common mode moving by 2.3 mV and relaxing over about 2 µs, and the CSA
output common mode by 18 mV, because the CSA's common-mode loop has only
15.9 dB of gain.

Three mends were tried at ff_hot and not kept. OTA1 sensing its own inputs
for its common mode gave 0.27, 0.58 and 0.99 % at 4.4, 5 and 6 pF. Three times
the CSA common-mode authority gave 0.41, 0.62 and 0.92 % but dropped
csa_cm_pm to 35°. An input common-mode regulator was rejected on its
parallel noise (about 216 e). A higher overdrive on Mf is limited by VGF's
headroom (1.443 V at ss_cold on 1.71 V). The tail rows hold at the
specification's 5 pF, and the datasheet must state the strip capacitance
range over which the tail stays under 1 %.

Shaper loop bench removed its own probe resistor
------------------------------------------------

The shaper_loop bench injects across each shaper amplifier's output probe
resistor, and its voltage source shorts that resistor, so the 1.5 kΩ probe's
pole with the load never entered the measured loop. Built as two halves with
one left in the loop, the margins at tt fell from 79.0° to 75.9° (OTA1) and
from 78.7° to 73.8° (OTA2). The probes are now about 90 Ω (w = 5.73 µm,
l = 0.5 µm), the same as the CSA core's, and the same two-half check reads
78.2° against the bench's 78.7°.

Trim range at the crossings of passives against process
-------------------------------------------------------

Before these attempts the trim bench missed the window at four of the five
crossings: ff_hot_rc_high trimmed to code 0 at 116.0 ns, ss_cold_rc_low to
code 7 at 87.1 ns, ss_hot_rc_high to code 0 at 109.3 ns and ff_cold_rc_low to
code 7 at 92.7 ns (``make crossings`` on the merged netlists, schematic). The
ratio X of the code-0 peaking time at ff_hot_rc_high to the code-7 peaking time
at ss_cold_rc_low was 1.332 where the window allows 1.105. The crossing record
gives the arithmetic. The entries below are the attempts in order. Each was
run with ``make crossings`` and with ``signoff sim signoff/angcsa.toml`` on
trim, pulse, tail, linearity, noise, shaper_loop, startup and op at tt,
ss_cold and ff_hot, schematic. The noise bench stopped at every corner on its
device groups for the charge amplifier (``no device matches group pair,
sinks``), which no longer match the netlist's hierarchy, so enc was not
measured in any of these runs.

Poly width moved with the fet corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A DC run of ``trim_res`` at the crossings showed the resistors 3.4 % above
their sheet corner at ff and 3.4 % below it at ss, because the kit widens the
poly by 11 nm at ss and narrows it at ff, which is 3 % of a 0.35 µm leg. At
the passive crossings that shift adds to the spread. The legs were widened to
1 µm and the lsb raised from 5.9 % to 5.96 %, the largest step that stays at
6.0 % at tt. X fell only to 1.308 (ff_hot_rc_high 116.3 ns, ss_cold_rc_low
88.9 ns), and ss_hot_rc_high rose to 113.1 ns and ff_cold_rc_low fell to
91.4 ns, because at those two crossings the shift had helped. The wide legs'
poly-to-field capacitance, which follows the cap corner by ±19 %, took back
most of the gain at ff_hot_rc_high. Every other row held. The kept design
uses 0.7 µm legs, which give the same X with half the area.

τ3 on a MIM capacitor
~~~~~~~~~~~~~~~~~~~~~

τ3 was R2 with a 415 fF MIM capacitor in OTA2's feedback, so it followed the
MIM corner (1.322 between the passive crossings). OTA2 is now a resistive
gain stage with a 15 fF lead capacitor, its Miller capacitors back at OTA1's
size, and τ3 is a 10 kΩ ``trim_res`` group behind OTA2 into a 3.6 pF
pfet_01v8_lvt capacitor on the output, which also filters OTA2's wideband
noise. The output capacitor XCO was removed. The shaper_loop bench now injects
at OTA2's own output (``o2p``, ``o2n``). X fell to 1.236 (113.3 ns and
91.6 ns). OTA2's phase margin fell from 79° to 67.5° at ss_cold. The tail
mismatch row at ff_hot missed with 1.020 % (sample 7), against 0.999 % before
the attempts.

τ1 on a MIM capacitor
~~~~~~~~~~~~~~~~~~~~~

C1, two 100 fF MIM units in OTA1's feedback, was the last MIM capacitor in a
time constant. A floating MOS capacitor needs a DC bias across it, so C1 is
now two 400 fF pfet_01v8_lvt capacitors in series, gate to gate, whose common
channel and well (``c1mp``, ``c1mn``) sit at vdd through a 64 µm pfet in
triode with its gate on vcm. OTA2's Miller capacitors were narrowed to
0.2 pF (``wcc=9.5``) to shorten the delay that no code scales. X fell to 1.154
(107.8 ns and 93.4 ns), and ss_hot_rc_high and ff_cold_rc_low met the window.
At the lock's corners the spread of the mid-code peaking time fell from
111.2/89.7 ns to 104.8/92.2 ns. The tail mismatch row at ff_hot missed again
with 1.029 %.

Leaking well bias hid the tail
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first well bias of the C1 pair was a diode-connected pfet_01v8_lvt
(w = 1 µm, l = 0.35 µm). Its resistance is 0.8 MΩ at ff_hot and 15 GΩ at ss_cold,
so at ff_hot the pair became a high-pass with a corner near 200 kHz. That
doublet undershot the pulse and cancelled most of the pole-zero residual: the
tail bench read 0.35 % at ff_hot against 0.82 % for the same design with a
fixed bias. A long pfet in triode (eight 8 µm segments, gate on vcm) now holds
the wells at 5 to 12 MΩ over the corners, which puts the high-pass corner at
16 to 38 kHz. A first diode model of the well junction carried ngspice's gmin
of about 2 pA and pulled the wells 0.5 V below vdd at ss_cold with the weaker
bias devices that were tried. The junction is now a 40 fF capacitor estimate.

Miller capacitors of 0.1 pF
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Both shaper amplifiers were tried with 0.1 pF Miller capacitors (``wcc=7``),
which gave X = 1.155 against 1.173 with OTA1 unchanged and OTA2 at 0.2 pF
(trim runs of a netlist copy at the two passive crossings, with the leaking well
bias of the entry above, not committed). The
shaper_loop bench then read a common-mode margin of 41.6° for OTA1 at ff_hot
and 59.0° differential for OTA2 at tt. At ``wcc=9.5`` on both, OTA1's
common-mode margin was 56.0° at ff_hot, too close to the 55° row. OTA1 keeps
its 0.3 pF, and only OTA2 uses ``wcc=9.5``.

Tail at ff_hot on its limit
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The tail bench now runs every code, and with the merged netlists the tail
mismatch row read 0.999 % at ff_hot (sample 7, code 7). The residual is
positive at every corner and grows with the code and from ss_cold to ff_hot,
as expected when the charge amplifier's finite gain leaves part of the charge
on the strip and its output decays a little slower than Rf·Cf. Attempts 2 and
3 lengthened the pulse at ff_hot and code 7 and so raised the tail to 1.02 to
1.03 %. A 10 fF MIM unit beside the five Cf units, 2 % over 5 Cf, centred the
residual on the schematic core. On the drawn core the centring unit is 17 fF
with a fringe estimate (see the entry on the pole-zero ratio under the drawn
core), and with this shaper the sign-off reads a tail of 0.09, 0.57 and 0.45 %
at tt, ss_cold and ff_hot and at most 0.41 % over the 20 mismatch samples.

Switch ends of τ3 turned to OTA2
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The τ3 resistors have their switch ends on the output capacitor, which the
rule for the trim switches allows because that capacitor is large. Turned to
OTA2's output, they took the crossings to 107.5 ns at ff_hot_rc_high and
94.3 ns at ss_cold_rc_low, X = 1.140 against 1.148 (``signoff sim
crossings/crossings.toml trim`` at the five crossings, extracted core). The
switches then load OTA2, and its margins at ss_cold_rc_low fell to 60.9°
differential and 57.4° common mode (the shaper_loop bench in the same
configuration) against 65.6° and 60.0°. The switch ends stay on the
capacitor.

Notes from the ENC working
--------------------------

These figures are from the schematic unless an entry says otherwise, and the
runs are ``signoff sim signoff/angcsa.toml noise --corner CORNER``.

Bias noise through OTA1's common-mode reference
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias block reads 77 e at ff_hot, mostly from the reference diode (53.7 e)
and OTA1's bias mirror (47.8 e). OTA1's common-mode pairs have their reference
gates on ``cmref``, the CSA's dummy input, and couple the noise of their tails
into it, where the CSA integrates it as signal. In a copy of the ff_hot noise
deck, an ideal buffer between ``cmref`` and OTA1 took the mirror to 2.2 e, and
an RC filter on OTA1's bias line (320 kΩ, 1.8 pF) to 3.1 e. No fix is
committed, because the total moves by 6 e of 544 e. The working page gives the
details.

Extracted core lowers the charge gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A trial Magic extraction of ``csa_core`` (not in the project) puts 15 fF of
wiring between ``in`` and ``outn``, which adds to Cf. The noise bench
(``python3 benches/noise.py`` with the ``SIGNOFF_`` variables set by hand to the
tt header and a netlist holding that extraction) read 12.46 mV/fC against
14.27 mV/fC on the schematic, close to the 12 mV/fC limit of the charge gain
row, and the pulse bench was not run on it. The drawn core now shields the
feedback lines, which leaves about 5 fF, and Cf's MIM is sized for it (see
the entry on the pole-zero ratio below).

Operating-point reads too slow on an extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the same extraction the noise bench first asked ngspice for 10,627
operating-point values, one for each parameter of each of the 800 pair
fingers, in the plot that held 7,600 noise vectors, and after 10 minutes it had
read half of them. The bench now reads one device of each set with equal
model, size and nets, in a fresh plot, which is 279 values and a few seconds.

Drawn CSA core
--------------

The notes below were met while ``csa_core`` was drawn with the kit's device
generators (``layout/csa_core.tcl``). Each figure names its run.

Probe resistors with a sliver of body
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At l = 0.5 µm the kit's ``res_high_po_5p73`` generator draws its xhrpoly body
with a 10 nm sliver, and Magic's rules report it as P+poly.1a (one error on
each of ``XRO1``, ``XRO2`` and ``XRC``, ``signoff run signoff/csa_core.toml``).
The KLayout deck passes it. From 0.505 µm up the generator is clean, so the
three probes are now 0.51 µm long in both the schematic and the layout, which
raises each from about 90 Ω to about 92 Ω.

Notched n-wells between pfets
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The well under each row of pfets was first drawn 0.2 µm inside the device
boxes. Between two neighbouring devices that left notches 0.2 µm deep and
0.535 µm wide, which both decks report as nwell.2a (22 each) and Magic also as
hvi.5 (44). The well now covers the whole box of the row's devices.

Phase margin met only on the schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop testbench loads the core with ten copies of ``reset_stack`` in place
of the pole-zero network. With no layout for ``reset_stack`` the sign-off
judged ``core_pm`` as met on the schematic, although the core itself was
extracted (71.2° at ss_cold, cdet 0). The layout script now also writes
``reset_stack`` alone from the same generator device as the feedback stacks.
Its DRC, LVS and extraction run in ``signoff/csa_core.toml``, and the loads of
the loop testbench are then extracted too.

Feedback wiring in parallel with Cf
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the first drawn core the Metal4 lines from the two Cf to the trunks ran
120 µm side by side at a 1.2 µm pitch. The extraction put 14.8 fF from ``in``
to ``outn`` in parallel with the 100 fF of Cf, and the charge gain at tt fell
from 14.44 mV/fC in the schematic run quoted in the README to 12.54 mV/fC on the extracted core (noise
bench log of a ``signoff run signoff/angcsa.toml`` that was stopped early).
A vss line now runs between each pair of lines. That leaves 5.4 fF from
``in`` to ``outn``, of which 4.8 fF is the fringe that Magic extracts between
the plates of the kit's MIM generator on its own. The charge_gain row then
reads 13.61, 13.37 and 13.43 mV/fC at tt, ss_cold and ff_hot (``signoff run
signoff/angcsa.toml -j 2``, extracted core).

Pole-zero residual on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In the same run the tail row read 1.23, 1.02 and 1.35 % of peak at tt,
ss_cold and ff_hot, against 0.33, 0.03 and 0.62 % on the schematic. The drawn
Cf carries the 4.8 fF fringe of its MIM cell, while the five Cf units of
``pz_network``, which is not drawn, carried none, so Mpz no longer cancelled
the feedback pole. With a trial 24 fF across ``pz_network`` the tail at
ff_hot read 0.81 % (``signoff sim signoff/angcsa.toml tail --corner ff_hot``).
The fix is in the entry "Wiring across Cf broke the pole-zero ratio" above.

Wiring across Cf broke the pole-zero ratio
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first full sign-off on the extracted core failed the tail row at every
corner: 0.83 to 1.23 % at tt over the codes, 0.63 to 1.02 % at ss_cold and
0.96 to 1.35 % at ff_hot. Magic found 5.4 fF between ``in`` and ``outn`` (and
5.3 fF between ``cmref`` and ``outp``), of which 4.8 fF is the fringe between
the plates of the kit's MIM cell. That raised each Cf by 5 % against the
500 fF of Cpz that the schematic pole-zero network keeps. Adding those two
capacitors to the schematic core reproduced it (tail bench at tt, code 3:
1.01 % against 0.37 % without them, and 0.39 % with only the 152 fF that
Magic also found between the two inputs).

The tail also falls when Cpz is a little more than five Cf, because the
stack's triode error and the ratio error then partly cancel. Scanned on the
schematic with the wiring added and Cf's MIM made smaller, the worst end code
read 0.45 % (tt) and 0.86 % (ff_hot) at the exact ratio, and 0.04 %, 0.58 %
and 0.60 % (tt, ss_cold, ff_hot) at a ratio of about 5.15. Cf and the Cpz
units stay the same 6.92 µm cell, so that their fringe matches once
``pz_network`` is drawn. ``pz_network`` now carries a 26 fF estimate of that
fringe and a 17 fF centring MIM (``XC6``). On the extracted core the tail
bench reads 0.04 to 0.08 % at tt, 0.44 to 0.56 % at ss_cold and 0.30 to
0.45 % at ff_hot over codes 0, 3 and 7 (``signoff sim signoff/angcsa.toml
tail --corner tt,ss_cold,ff_hot --samples 0``).

Extracted core too slow to simulate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Magic's netlist of the core holds every finger as its own device, 1,905 in
all, and one transient of the channel took about 2 minutes against about
15 s on the schematic. A whole sign-off with the tail bench at every code had
not finished after 90 minutes on two workers. ``make layout`` now
writes Magic's extraction with ``signoff extract`` and merges the fingers that
share model, size and nets into one device with ``m`` and ``mult``
(``layout/merge_parallel.py``), which leaves 57 devices and every parasitic
capacitor. The channel configuration simulates that netlist, and signoff
checks that it matches the schematic. The pulse bench at tt gives the same
13.608 mV/fC on both netlists, in 24 s instead of about 2 minutes.

Operating-point bench lost its names on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make op`` stopped with "RHS invalid" once the core was extracted, because
the bench read ``xdut.xcsa.xcore.xa.tail`` and the extraction names that net
``xa_tail`` (a subcircuit path with ``/`` turned into ``_``). The bench now
reads ``xa_tail``, ``xa_fn``, ``xcm_ta`` and ``xcm_tb``, which the layout
labels, and the operating-point record was taken again on the drawn core.

Noise bench refused the drawn reset stack
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``reset_stack`` drawn, the sign-off netlist holds its extraction first and
its schematic again under ``csa_feedback``. The noise bench's netlist reader
stopped on the two different definitions, so enc was not measured. ngspice
keeps the first definition and ignores the later one, and the reader now does
the same and reports each one it ignores. The noise bench at tt then read
458 e on the drawn core (``signoff sim signoff/angcsa.toml noise --corner
tt``, before the shaper attempts above were taken).

Layout fault's build ran the extraction
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once ``make layout`` also extracted and merged the core, the planted layout
fault ``pair_drains_crossed`` was no catch: its build stopped at the
extraction, whose LVS refuses the crossed drains, and a failed build is not a
catch. The fault now builds only the GDS (``make gds``), and the sign-off's own
LVS catches it.

Transistor records
------------------

Second 20 fC hit clipped at ss_cold
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Two 20 fC hits 300 ns apart at mid code give a second channel peak 4.3 %
short of four times a 5 fC run at ss_cold, and the CSA's second step is 3.8 %
below the 5 fC ratio (``make two-pulse``, ``signoff sim records/records.toml
two_pulse --corner tt,ss_cold,ff_hot --at qfc=5,20``, extracted CSA core). The
cause is the CSA's output common mode at about one third of the supply. A
positive hit pulls ``csa_n`` down onto its nfet cascode (XNC1 of
``csa_ota``), whose drain-source voltage is 0.158 V at rest at ss_cold and
0.033 V after the second hit (0.221 and 0.081 V at tt, 0.284 and 0.152 V at
ff_hot), while the rising ``csa_p`` keeps at least 0.45 V on its pfet cascode.
At tt and ff_hot the loop moves the step onto ``csa_p`` and the second peak
stays within 1.2 % of linear. The fix is a higher CSA output common mode, or
a lower folding node, so that the falling side gets the room that the rising
side does not use. It is not applied in the committed netlists. Once it is,
the pulse, tail and loop benches must be run again, because the pole-zero
networks carry the CSA's common mode into the shaper's input. On the shaper
with eight pole-zero copies and the re-centred capacitors the same run reads
the second peak 3.0 % short at ss_cold (document Transistor records), and
the model carries that floor (entry Symmetric output limit missed the ss_cold
clip below).

Trim bench ignored the deck parameters
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The trim bench (and the noise bench, which uses its deck) wrote the strip as
a fixed ``.param cstrip=5p`` into its own deck, and the output load was a
fixed 200 fF in ``benches/fixture.sp``. signoff passes ``--at`` values to a
command bench only as ``SIGNOFF_<NAME>`` variables, and does not check that a
command reads them, so ``--at cstrip=4p`` on the trim bench would have
printed the 5 pF figures under the 4 pF label. The load is now the fixture
parameter ``cload`` (200 fF in every deck), and the channel testbench writes
``cstrip`` and ``cload`` from ``SIGNOFF_CSTRIP`` and ``SIGNOFF_CLOAD``, which
the trim bench prints in its first line. The pulse, tail, linearity, op,
start-up, shaper loop and trim benches at tt print the same figures as before
the change (``signoff sim signoff/angcsa.toml BENCH --corner tt
--samples 0``).

Behavioural model
-----------------

Every figure in this section comes from the model bench at the corner named,
``signoff sim signoff/angcsa.toml model --corner CORNER`` or the sign-off run,
on the extracted CSA core, unless the entry says that it ran locally on the
schematic (``python3 benches/model.py --local``).

Mf's resistance read half its value
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first fit gave Mf 3.9 MΩ at 1 nA, where the slope of the CSA's DC sweep
reads 7.97 MΩ (local, tt). The small-signal function moved both ends of the
stack by half a step each and divided by one step, so the voltage across the
stack moved by twice the step it divided by. It now divides by the whole
change, reads 7.75 MΩ, and a test compares it with the slope across the
stack.

The CSA's capacitances could not be solved from its node voltages
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first CSA fit solved the charge balance at the input node for Cf and the
input's own capacitance from the ac runs at three strips, and gave Cf = 49 fF
and 2.7 pF of input (local, tt). The output follows the input with the same
gain at every strip, so the two unknowns enter the balance almost as one sum.
The bench now fits the model's own small-signal response (the same equations
as the Verilog-A) to the differential transimpedance and the input's voltage
at all three strips, from 1.5 to 30 MHz, and a test runs the compiled model
against those equations. The shaper's stage fits likewise missed by 0.25 in
log ratio up to 100 MHz, where the amplifiers' higher poles sit, and now stop
at 20 MHz.

DC sweeps of the extracted core took minutes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A DC sweep of the input current from 0 to 200 nA, to find Mf's law and the
CSA's limits in one run, took 9 min 52 s at tt in the sign-off and failed on
a gmin-stepping warning past the loop's break. Under the HSPICE
compatibility that the sign-off sets for ngspice, every point of the sweep
started a gmin-stepping search on the extracted core (91 searches, 3 min 37 s
for the same deck that ran in 10 s without it). A transient ramp in place of
the sweep was not quasi-static, because the dummy input follows ``csa_p``
only through its stack and 5 pF, about 33 µs. The bench now sweeps one reset
stack alone on the bias block's VGF for Mf's law (a few seconds), and takes
the loop's DC limit from 20 operating points.

Printed operating points were cut by ngspice's notes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A value printed after an operating point came out as ``v(in) = 1.18Note:
Starting dynamic gmin stepping ... 10256198e+00``, because the simulator's
notes run into its printed lines. The bench failed on the unreadable number
at every corner. It now writes every operating point to a raw file and reads
that.

The model's operating point landed on a dead loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The input pair's common-mode limit was first carried in the model as a
transconductance that fades above the limit. That made a second DC solution,
with the integrator stopped at any level, and the model's 10 fC run at tt and
ff_hot sat at 948 mV with no pulse. The limit is now a figure of the bench
and not part of the model. A teraohm across each stack also keeps the dummy
node defined when Newton steps take a stack far past pinch-off, where ngspice
had reported a singular matrix at that node.

Swing fit bent the small-signal gain
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Fitted over hits of 10 to 250 fC, the soft output limit took a knee of
287 mV at tt, which put the model's step 4 % above the transistors' at 10 fC.
Past the limit the transistor output creeps on towards the rails, which a
symmetric limit cannot follow. The fit now takes the gain from the 10 fC hit
and fits the limit and knee on the hits that keep at least 80 % of their
linear step, and it holds those within 1 %. A first sweep up to 160 fC did
not reach the limit at ss_cold and now runs to 250 fC.

First stage fitted alone missed the channel by 4 %
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every shaper stage fitted on the shaper alone, the model's 10 fC peak
read 4.1 % low at tt and peaked 5 ns early (local, schematic). The reset and
pole-zero stacks are RC lines on a shared VGF line, so the CSA's transfer and
the pole-zero network's both depart from lumped ones between 0.2 and 2 MHz,
and they cancel in the channel but not one at a time. The first stage is now
fitted in the channel, behind the model's own CSA, over the shaper's passband
(0.5 to 10 MHz). The peak error reads 0.33, 0.76 and 0.58 % at tt, ss_cold
and ff_hot.

Model ENC 7 % high
~~~~~~~~~~~~~~~~~~

With en and in fitted to the CSA's input-referred noise, the model's ENC at
5 pF read 473 e against the transistor channel's 446 e at tt. The CSA's own
transfer differs from the model's below 2 MHz (previous entry), so equal
input-referred noise is not equal output noise. en is now fitted to the CSA's
noise carried to the output by the transistor channel's own ac gain. A white
and 1/f fit of the shaper's input-referred noise missed its output power by
14 % at ff_hot, and the shaper's noise is now one white source with the
shaper's own output noise power. The model's ENC reads 3.5, 4.4 and 1.8 %
above the transistors' at tt, ss_cold and ff_hot.

Time-constant steps above 6 %
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model bench's ac runs of the shaper at every code showed time-constant
steps above the specification's 6 % between some codes: τ2 stepped 6.9 % from
code 0 to code 1 and τ3 6.3 % from code 3 to code 4 at tt (−45° points of
the stage ratios, sign-off run), while R3 itself stepped 6.0 % and the peaking
time at most 4.4 %. The legs were sized for a 5.96 % lsb, so the resistors
sat at the limit.

A group of four 40 kΩ units on an ideal 3.8 pF capacitor, driven at 0.6 V,
showed the cause (ac at every code, tt). Its DC resistance stepped 5.99 % from
code 0 to code 1, its −45° time constant 6.70 %. When a code switches a leg
in, the capacitance inside the chain behind it (switch channels and junctions,
leg heads) charges through that leg, so the time constant steps by more than
the resistor. R3 also had its switch end on the output capacitor, against the
shaper's own rule, so its switches' channel capacitance left the shaping
capacitor as bits turned on, and τ3 stepped 4.7 % on the lsb and 6.4 % on the
msb. The attempts below were each run as the model bench's shaper deck at
every code at tt, with the fits of the bench.

1. R3 turned, switch ends on OTA2's output: τ3 stepped regularly, but 6.7 %
   from code 0 to code 1, and τ2 still 7.2 %.
2. Switches at half width (on resistance 0.64 % of rnom) and an lsb of 5.6 %:
   τ2 6.3 %, τ1 6.0 %, τ3 5.9 %.
3. Switches at quarter width (1.2 %) and an lsb of 5.5 %: τ2 6.2 % at tt and
   τ1 6.1 % at ff_hot. The passive ladder with ideal resistors in place of the
   poly legs stepped 0.26 points less, so the leg heads carry about as much of
   the excess as the quarter-width switches.

The fix keeps the quarter-width switches and the turned R3, and turns Ra in
the ladder so that its chain faces the ladder node while Rin's faces OTA2's
virtual ground. A code that switches in an Ra leg then charges Ra's chain
through it, while the same code takes Rin's on-switch capacitance off the
ladder node, and τ2 steps like its resistors (5.8 % at an lsb of 5.5 %). With
an lsb of 5.3 % the largest step of τ1, τ2 or τ3 reads 5.56, 5.67 and 5.77 %
at tt, ss_cold and ff_hot (``signoff sim signoff/angcsa.toml model``), and
the own row ``trim_step`` holds it at 6 %. C3 grew from 160 to 167 units to
put τ3 back at 40 ns at mid code. The shaper's largest ac gain now moves by
0.48 % over the codes, against 1.87 % before. The resistance range from
code 0 to code 7 fell from 1.42 to 1.37, which widens the crossings' miss
(see the crossing record).

Symmetric output limit missed the ss_cold clip
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With only the symmetric output limit, two 20 fC hits 300 ns apart gave a
second peak of 333.6 mV at ss_cold against the transistors' 315.1 mV
(``make model-records`` against ``make two-pulse``). The swing sweep, with
``in`` and ``csa_ref`` added to it, shows the cause: once ``csan`` comes within
about 50 mV of the folding node, the loop error rises by about 0.36 mV at
ss_cold, and ``csap``, which follows the dummy input, loses about 50 times that.
The model now carries that error and the halved loop rate as ``csan`` nears its
floor, and reads 318.0 mV, 3.9 % short of linear against the transistors'
4.3 % (tt 309.8 against 307.6 mV, ff_hot 282.9 against 279.9 mV). The attempts
on the way are below. The trials that set the floor by hand ran the two-pulse
deck of ``records/model_records.py`` on the parameters of the model bench at
the corner.

csan held on the transistors' floor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first trial held ``csan`` on a floor with a knee, keeping a tenth of its
share of the step past it, and let ``csap`` take the rest, as the transistors
do. With the floor at the transistors' level (0.38 V at ss_cold, 0.44 V at
tt, 30 mV knee) the second peak read
330.9 mV at ss_cold, still 5.0 % high, and 303.7 mV at tt, now 1.3 % low. The
model's ``csan`` sits 20 mV higher than the transistors' when the second hit
peaks (0.427 against 0.406 V at ss_cold), because its lumped stacks drain Cf
faster between the hits, so it barely reached the floor. At tt the held
output cost the model's differential step, while the transistors' split costs
them nothing. The fit now places the floor in the model's own ``csan`` levels
(entry below), and the error rather than the held output carries the clip.

Floor fit on the error at the channel's peak
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Read 50 to 150 ns after each hit, the loop error per volt of output fell below
that of the 10 fC hit for large hits at every corner (to −330 ppm at
ff_hot), and rose and fell again at ss_cold. The floor fit missed by 16 % at
tt, 17 % at ss_cold and 689 % at ff_hot, and the bench stopped
(``signoff sim signoff/angcsa.toml model --corner tt,ss_cold,ff_hot``). The
error is now read 200 to 300 ns after the hit, where the loop has settled,
as a rise in volts, and only on hits up to 80 % of the charge at which the
step falls 3 % short, because beyond that ``csap``'s own limit adds to it.
The fit then holds within 5 % at ss_cold, and tt and ff_hot show no floor in
those hits.

Held csan stopped the model in fast pile-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``csan`` held on the floor in the model's levels (0.425 V at ss_cold),
the second 20 fC peak read 315.0 mV, but periodic 20 fC hits at 3 MHz and
above drove the model's CSA to its limit (1.287 V of 1.288 V) with the peak
at 43 % of an isolated one (``python3 records/model_records.py``, the step of
``make model-records``). With its source held at 0.425 V, Mf saturates at
about 50 nA, below the mean 60 nA of the hits, while the transistors take ``csa_n`` down to 0.31 V at 100 nA of DC input at
ss_cold (input-limit operating points of the model bench). The outputs now stay
symmetric and the floor acts on the loop's rate and error only. The pile-up
record then moves 3 % at 1.6 MHz at ss_cold, with no latch.

Floor at the transistors' level left the pair unclipped
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the error law and the floor at the transistors' own ``csan`` level
(0.396 V, 17.4 mV knee, 442 µV) the second peak read 328.5 mV at ss_cold,
4.3 % high, for the reason in the first entry. The bench now runs the model
without a floor on the same hits and moves the floor by the ratio of its
``csan`` steps to the transistors' 50 to 150 ns after the hit (0.813 at
ss_cold), which puts it at 0.425 V and gives 318.0 mV.

Larger hits at ss_cold clipped too hard
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The floor is placed for the channel's peak, where the model's ``csan`` reads
0.81 of the transistors' step. A single hit presses the model's ``csan``
deeper than that ratio says, because the model's output peaks 40 to 60 ns
after the hit and the transistors' 70 to 170 ns after it. Two 40 fC hits 300 ns apart
now read 617 / 627 mV in the model against 655 / 707 mV on the transistors,
and two 60 fC hits 919 / 983 mV against 1009 / 1073 mV (``signoff sim
records/records.toml two_pulse --corner ss_cold --samples 0 --at
qfc=5,40,60``, extracted CSA core). Without the floor the model read 655 / 674
and 985 / 1020 mV. The transistors' second 40 fC peak lies 7.4 % above eight
times the 5 fC run's, and the model carries nothing that lifts it. No fix is
applied, and the limit stands in the model document.

ENC above the stretch goal at ff_hot
------------------------------------

The sign-off run read 569 e at ff_hot against the stretch goal of 550 e
(445 e at tt, 378 e at ss_cold). The CSA core made most of it (input pair
341 e, folding sinks 297 e, their degeneration resistors 169 e each), and the
shaper with R1 made 244 e. The core is drawn, so the attempts lowered the
shaper's share by raising the first stage's gain Cpz/C1, which refers every
later noise source to a smaller charge, and by cutting R2 to keep the charge
gain. Each was run as ``signoff sim signoff/angcsa.toml noise --corner
ff_hot`` on a copy of the netlists.

1. Eight pole-zero copies (Cpz 868 fF) and R2 of 54k units: 541.9 e, but the
   charge gain fell to 12.86 mV/fC, close to the row's 12.
2. Eight copies and R2 of 58k units: 541.2 e at 13.81 mV/fC. The whole
   sign-off run in that copy then failed the own row ``trim_step`` with 6.76 %
   at tt and 7.10 % at ff_hot on τ1. The larger Cpz lowers OTA1's feedback
   factor, its closed-loop pole moved from 5.9 to 9.2 ns, and the stage's two
   poles then move apart with the code by more than R1 does.
3. Ten copies and R2 of 46k units: 535.6 e at 13.05 mV/fC. Not kept, because
   it loads the CSA outputs further and slows OTA1's loop more.

The kept design has eight copies, R2 of 58k units and OTA1's Miller capacitors
at 0.2 pF (``wcc=9.5``, as OTA2), which restores OTA1's loop: τ1 steps at most
5.5 % and the shaper's common-mode phase margin reads 58.3° at ff_hot. The
slower stage had lengthened the mid-code peaking time to 104.7 ns at tt, and
ss_cold trimmed to code 0, so Ca and C3 came down to 144 and 150 units, which
puts the mid code at 99.4 ns at tt. In the sign-off run of the kept design
the ENC reads 424, 353 and 538 e at tt, ss_cold and ff_hot, the shaper with
R1 178 e at ff_hot, and the charge gain 16.25, 17.66 and 14.54 mV/fC at mid
code. The CSA rise at 5 pF grew from 29 to 42 ns at tt (``pulse.csa_rise_ns``)
under the larger pole-zero load.

Start-up fault no longer caught
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With eight pole-zero copies the planted fault ``shaper_start_up_removed``
(the shaper amplifier without its anti-latch pull-ups and start-up
pull-downs) no longer latches the shaper, and the sign-off run's fault check
failed on it. A patched copy ran the startup bench at the three corners with
OTA1's old Miller capacitors, with R2 back at 87k units and with five copies:
only five copies latched again (``signoff sim signoff/angcsa.toml startup
--corner ss_cold``). The eight stacks hold OTA1's summing nodes near the CSA
outputs while the supply ramps, so the feedback resistors no longer lift the
inputs far enough to cut off the pair. With the reference 50 or 200 µs late
the patched copy still did not latch at any corner. Nor did it with the
supply ramped in 1 µs or in 1 ms, with the reference on time or 100 µs late,
at tt, ss_cold and ff_hot (the startup bench on a patched copy whose fixture
takes the ramp time as a parameter, ``signoff sim signoff/angcsa.toml startup
--corner ss_cold,tt,ff_hot --samples 0``; settling 17 to 165 µs, worst 1 µs
ramp at ff_hot). The devices stay in the amplifier as margin, and the fault
stands in ``signoff/pending`` as a listed miss.

Common-mode paths
-----------------

The notes below were met while the common-mode paths were mended and the
supply bench was added. Every figure comes from ``signoff sim
signoff/angcsa.toml supply`` (or the bench named) on the extracted CSA core and
the schematic of every other block, at tt unless the note names a corner. The
node studies ran on copies of the netlists in which one node at a time was held
by an ideal 1 µF capacitor behind 1 GΩ, so that its DC level stayed and its
ripple went.

OTA1's reference filter made the ripple worse
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Before any repair the channel read 2.7, 95.8 and 107 e per mV of supply
ripple at 100 kHz, 1 MHz and 10 MHz. Taking OTA1's reference from the dummy
input through a reset stack onto a MIM capacitor, as planned, raised the
1 MHz figure to 183 e/mV. The stack's gate sat on ``vgf``, which follows the
CSA's output common mode through the gate capacitance of every reset stack
(0.70 V per volt of ripple at 1 MHz), and the stack injected that ripple into
the dummy input alone, where it reads as charge. Holding the pole-zero
stacks' gates alone cut ``vgf``'s ripple to 0.023 V/V and the channel to
5.9 e/mV, and holding the filter stack's gate alone gave 10.3 e/mV. The
filter stack's gate now takes ``vgf`` through four long pfets onto a 1.5 pF
MIM capacitor (``vgx``), which gives 11.3 e/mV at 1 MHz and 1.4 e/mV at
10 MHz with ``vgf`` still rippling.

Filtered bias nodes slowed the start-up
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``vcm`` and ``vgf`` behind filters, the startup bench settled in 434 µs
at tt against 125 µs before (``signoff sim signoff/angcsa.toml startup
--corner tt``). The start-up device still lifted the replica's node, whose
10 nA then had to charge the 2 pF filter capacitor and the reset gates through
the filter. The start-up now senses and lifts ``vgf`` behind the filter, and
the bench settles in 232, 204 and 262 µs at tt, ss_cold and ff_hot. Dropping
the 2 pF capacitor on ``vgf`` gained only 16 µs and raised the ripple at
ss_cold from 77 to 89 e/mV, so it stays.

C1's well bias on the filtered common mode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The gates of the sixteen well-bias pfets of C1 sit on ``vcm``, and once
``vcm`` was filtered their gate capacitance to channels near ``vdd`` carries
some ripple onto it. Moving the gates to ``vss`` lowered the stacks from 5 to
12 MΩ to 2.0 to 2.5 MΩ (a DC run of one stack at each corner), which raised
the tail at tt from 0.06 to 0.13 %. With 16 µm segments (4.0 to 5.1 MΩ) the
stacks carried twice the gate capacitance on C1's middle node, and the
largest time-constant step at ss_cold rose from 5.92 to 6.29 % on the drawn
trim leaves, over the 6 % of the trim_step row (``signoff sim
signoff/angcsa.toml model --corner tt,ss_cold,ff_hot``). The well bias stays
on ``vcm`` in 8 µm segments.

Reference filter noise on the dummy input
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The filter stack adds its segments' channel noise to the dummy input as Mf
does, about 80 e from its first segment at 5 pF and tt, which raised the
ENC at tt from 424 to 433 e (``signoff sim signoff/angcsa.toml noise
--corner tt --at cstrip=5p,10p``). Four stacks in series read the same,
because the segments next to the dummy input set the noise whatever follows
them, so one stack stays.

Converged operating points voided by the model bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the filtered bias nodes, the model bench's sweep of the leakage current
(``csa_input_limit``) needed true gmin stepping at 20 nA at tt and ss_cold.
ngspice logged that its dynamic gmin stepping had failed and that true gmin
stepping then completed, and the bench voided the run on the first line
(``signoff sim signoff/angcsa.toml model --corner tt,ss_cold,ff_hot``). The
runner now voids a run on a failed true gmin or source stepping, and no longer
on the dynamic stepping that ngspice follows with them (``tests/test_spice_log.py``).

Supply rejection at the slow and fast corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the repairs above and C1's well bias on ``vss``, the supply row read
77 e/mV at ss_cold and 23 e/mV at ff_hot at 1 MHz, against 20 e/mV. With the
well bias back on ``vcm`` it reads 14.1, 90.5 and 35.5 e/mV at tt, ss_cold and
ff_hot (``signoff sim signoff/angcsa.toml supply --corner tt,ss_cold,ff_hot``). The ripple reaches the CSA's inputs as a
common mode, and it turns differential by the difference between the strip
and the 5 pF MIM dummy, which follows the MIM corner (+12.6 % at ss_cold,
−11.8 % at ff_hot). With ``vgf`` and the CSA's output common mode held
ideally at ss_cold, the CSA's differential ripple fell only from 0.125 to
0.072 V/V, and with the strip raised to 5.6 pF, the dummy's value at
ss_cold, it fell to 0.0074 V/V. The common mode comes from the input pair's
tail through the pair's 2.6 pF of gate capacitance. At ss_cold the tail sits
at 1.449 V under a 1.71 V supply, so the 800 µA tail source and the CMFB's
share of it work in triode with 0.26 V across them, and their current follows
the supply. Three further attempts were made on copies:

1. The tail source and its mirrors at l = 1 µm instead of 2 µm, for a lower
   saturation voltage: 74 e/mV at ss_cold.
2. ``vcm`` lowered from vdd/3 to 0.475 V at ss_cold, for 0.1 V more across the
   tail source: 59 e/mV, with the charge gain down from 18.1 to 16.6 mV/fC.
3. A pfet_01v8_lvt input pair for a lower source-gate voltage: the kit's lvt
   pfet has no model at l = 0.15 µm, and at its least length of 0.35 µm the
   pair's gate capacitance would double.

The row needs a new input stage in the drawn core (a pair with less
source-gate voltage at equal capacitance, or a tail with headroom for a
cascode), so it stands in ``signoff/pending`` as out of reach with its best
figure. At tt it is met.

Drawn pole-zero network
-----------------------

The notes below were met while ``pz_network`` was drawn
(``layout/pz_network.tcl``). Every figure comes from the extracted network and
CSA core with the other blocks as schematics, from ``signoff sim
signoff/pz_network.toml pz_ratio`` or ``signoff sim signoff/angcsa.toml tail
--samples 0`` at the corner named.

Ratio window against the bare unit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block's own row first compared Cpz with one bare kit unit. Cf carries a
fixed 5.3 to 5.4 fF of plate fringe in the extracted core, 4.5 % of the unit
at ss_cold and 5.9 % at ff_hot, so the window that the tail allows mapped to a
lower edge (8.90) above its upper edge (8.84). The bench now adds Cf's fringe
to the reference unit, and the window (8.37 to 8.45) is read from tail runs
with the centring unit at 3.7, 4.53 and 5 µm.

Plate lines between the a and b trunks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The a and b trunks first ran side by side for 110 µm and added 52.4 fF from a
to b. A vss trunk between them cut that to 42.7 fF. The plate lines were then
110 µm long between vss shields and put 217 fF from b and 195 fF from a to
vss, which lengthened the peaking time at tt by 2 ns. Short trunks beside the
units cut them to 58 fF and 106 fF.

Tail of the first extracted network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the schematic's 3.7 µm centring unit the extracted Cpz/Cf read 8.27, and
the tail at ff_hot with a 6 pF strip read 1.124 % at code 7. The centring unit
is now 4.53 µm (Cpz/Cf 8.42 at tt, 8.43 at ss_cold and 8.41 at ff_hot), where
the ff_hot 6 pF and ss_cold 4 pF tails are equal, −0.94 % and +0.94 % at code 7
on the netlists before the common-mode repairs.

Pole-zero fault no longer reached the channel
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the network was drawn, the planted fault ``pz_copy_dropped`` patched only
the schematic, and the run failed on an extraction that no longer matched it
instead of on the tail. The patch now drops the copy in the schematic and the
layout, so LVS of the patched network matches and the tail reads 1.947 % at tt.

Pole-zero fault patch on the shared plate wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Once the feedback row's plate wiring moved into ``layout/common.tcl``, the
planted fault ``pz_copy_dropped`` no longer applied: its second hunk guarded the
lead of the missing stack in code that had moved (``make test`` on a fresh
clone, fault check of ``signoff/angcsa.toml``). ``plate_ends`` now returns an
empty lead for a row without its second stack and ``plate_lines`` then draws
none, so the patch drops the stack alone. The open-plate fault
``pz_mirrored_plate_open`` failed to apply for the same reason, and a plate
list with a missing net now draws no line for it, so that patch leaves the
last a line out of the list as before. The drawn core and network are
unchanged (KLayout XOR against the previous GDS). On copies, the open-plate
fault fails the network's LVS (``signoff run signoff/pz_network.toml --only
faults``) and the dropped copy reads a tail of 1.81 % at tt (``signoff sim
signoff/angcsa.toml tail --corner tt``).

Tail across the strip window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the pole-zero network as drawn and centred (Cpz/Cf 8.42), the tail at
code 7 read +0.944 % at ff_hot with a 6 pF strip and −0.941 % at ss_cold with
4 pF, before the common-mode repairs. With the repairs and the drawn trim
leaves it reads 1.203 % and 0.916 % (``signoff sim signoff/angcsa.toml tail
--corner ss_cold,ff_hot --at cstrip=4p,6p --samples 0``), and 0.632 % at
ff_hot with 5 pF. Cpz moves both edges
the same way by about 1.2 to 1.8 % per unit of Cpz/Cf, so a spread of 2.12 %
between them leaves no ratio at which both hold. The corner offset is the
dummy's MIM corner against the fixed strip (at ss_cold the 5 pF dummy acts as
a strip 0.6 pF too small, at ff_hot as one 0.6 pF too large), and a strip of
4 to 6 pF adds its own ±1 pF. Copies of the channel located the added spread
at code 7, ff_hot with 6 pF:

1. The C1 well bias on ``vss`` with 16 µm segments: 1.156 %, but that raised
   the trim step over 6 % (section C1's well bias on the filtered common mode).
2. The reference filter left out of OTA1's reference, with the well bias on
   ``vss``: 1.110 %. The filter stack also loads the dummy input as a second Mf
   would, which moves the two CSA halves apart in time.
3. The dummy MIM at 49.0 and 49.4 µm instead of 49.85 µm, with the well bias
   on ``vss``: 1.226 and 1.188 %
   at ff_hot with 6 pF, 0.913 and 0.926 % at ss_cold with 4 pF, so a smaller
   dummy trades one edge for the other at a worse rate.
4. No reference filter and OTA1's common-mode pairs shrunk from 2 × 1 µm to
   0.5 × 0.5 µm, with the well bias on ``vss``, which takes most of the ripple off the dummy input another
   way: 0.920 % at ff_hot with 6 pF but 1.134 % at ss_cold with 4 pF, and the
   supply row at tt then reads 20.4 e/mV at 10 MHz.

The centring stays at 8.42, where the tail holds at every corner and code for
the 5 pF strip of the specification and for strips of 4 pF up to about
5.6 pF. The 6 pF edge at ff_hot stands in ``signoff/pending``.

Drawn trim resistors
--------------------

The notes below were met while the trim resistor leaves were drawn
(``layout/trim_res.tcl``). Every figure comes from the extracted leaves in the
channel, from the model bench's shaper ac deck at tt unless the note names
another run.

Msb step of R1 over 6 %
~~~~~~~~~~~~~~~~~~~~~~~

With one poly unit per leaf at the schematic's lsb of 5.3 %, the extracted
leaves gave a largest time-constant step of 6.09 % (τ1, code 3 to 4), while R1
itself stepped 4.57 %. The capacitance inside R1's chain (switch diffusion,
unit heads, the m1 straps and the leg nodes' tracks) is charged through the
legs that a code switches in, and it weighs most against C1, which is only
0.15 pF. Four attempts showed where it sat:

1. The extracted 200k leaf without its wiring capacitance: 5.60 %, so the
   wiring added 0.5 points.
2. A base of 17 units with wider switches: 5.69 %, and narrower switches at an
   lsb of 5.22 %: 5.52 %. The switch size is a weak lever.
3. The legs in reverse order, lsb next to the base: 6.27 % from code 0 to 1.
4. Without m1's wiring alone (about 4.6 fF) the msb step fell by 0.17 points,
   without m0's (about 5.1 fF) by 0.06, so m1 weighs about three times m0.

Each leg's switch is now one device whose fingers share strips, the leg
nodes' tracks are 1.1 µm apart, and the lsb is 5.0 %. The largest step reads
5.68, 5.92 and 5.46 % at tt, ss_cold and ff_hot (``signoff sim
signoff/angcsa.toml model``), and the range from code 0 to code 7 is 1.34 in
resistance against 1.37 before.

Trim step over 6 % with the drawn pole-zero network
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the trim leaves with the schematic pole-zero network the largest
time-constant step read 5.92 % at ss_cold. With the drawn network and the
common-mode repairs it reads 6.05 % (τ1, code 3 to 4), and the three corners
read 5.56 to 6.05 % (``signoff sim signoff/angcsa.toml model --corner
tt,ss_cold,ff_hot``). The drawn network adds about 55 fF of plate lines to
each of OTA1's summing nodes, and OTA1's amplifier pole moves from 6.94 to
6.43 ns over the codes at ss_cold, which the τ1 fit takes up. C1's well bias
in 4 µm segments read the same 6.05 %. The row stands in ``signoff/pending``
as not met yet. The remedy lies in the charge that R1's inner nodes carry
(the m1 node weighs most, see Msb step of R1 over 6 %) or in OTA1's speed.

OTA2's margin with the drawn leaves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the drawn trim leaves, whose switch ends and wiring sit on OTA2's summing
nodes, the sign-off run read OTA2's differential phase margin at 58.2, 59.6
and 58.8° at tt, ss_cold and ff_hot against 60° (``make test``, bench
``shaper_loop``). The lead capacitor across R2 grew from 2.5 to 4 µm (about
15 to 36 fF), which cancels the summing nodes' extra pole again: 71.8° at tt
(``signoff sim`` of the loop bench on a copy with 2.5, 4, 5 and 6 µm, which
read 58.2, 71.8, 80.6 and 85.8°).

Short msb leg stopped at LVS
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A short msb leg drawn in the layout script alone fails LVS of the leaf,
because netgen compares the merged length of a series chain, so the channel
never simulated the planted fault ``trim_msb_leg_short``. That fault now puts
the slip in the leg table and the leaf netlists alike, and the trim_monotonic
row catches it (−5.62 % from code 3 to 4, ``signoff sim`` on a patched copy
at tt). The same slip in the layout alone is the fault
``trim_msb_leg_drawn_short`` of the 200k leaf, which its LVS catches.

Generator details met on the leaves
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 0.485 µm finger is drawn 0.49 µm wide, so LVS failed until the netlist used
0.49 µm. Without its bottom gate contact the generator places the diffusion
0.155 µm (nfet) or 0.18 µm (pfet) below the device box's centre, and strips
dropped from the box's centre broke met1.2. Below l = 0.26 µm the fingers
alternate their gate contacts top and bottom, so multi-finger switches use
l ≥ 0.26 µm.
