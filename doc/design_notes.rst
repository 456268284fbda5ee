Design notes
============

Each entry is a design failure met while the first-cut channel was built, with
its cause and its fix. Every figure is from the schematic. A figure before the
fix comes from the bench that the entry names, run on the netlists as they stood
then, and cannot be reproduced from the committed netlists. A figure after the
fix comes from the sign-off run quoted in the README unless the entry names
another run.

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

In the same run the tail row reads 1.23, 1.02 and 1.35 % of peak at tt,
ss_cold and ff_hot, against 0.33, 0.03 and 0.62 % in the schematic run quoted in the README. The drawn
Cf carries the 4.8 fF fringe of its MIM generator, while the five Cf units of
``pz_network``, which is not drawn yet, carry none, so Mpz no longer cancels
the feedback pole. With a trial 24 fF across ``pz_network`` (five units,
not committed) the tail at ff_hot reads 0.81 % (``signoff sim
signoff/angcsa.toml tail --corner ff_hot``). The row stays open until
``pz_network`` is drawn with the same capacitor cell or carries that estimate.
