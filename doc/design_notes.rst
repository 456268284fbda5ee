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

Trim range at the crossings of passives against process
-------------------------------------------------------

Before this work the trim bench missed the window at four of the five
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
1.03 %. Cpz now carries a 10 fF MIM unit beside its five Cf units, 2 % over
5 Cf, which centres the residual over the corners. With that and 0.7 µm trim
legs the tail bench read 0.139 % at tt, 0.321 % at ss_cold (an undershoot)
and 0.625 % at ff_hot, and the mismatch row 0.355 %, 0.529 % and 0.884 %.
X stayed at 1.154 (107.4 ns and 93.1 ns), and every row was met.

Output switches on the shaping capacitor
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The τ3 resistors of attempts 2 to 4 had their switch ends on the output
capacitor, so the junctions of their 10 µm switches added to C3 by an amount
that changed with the code. They now face OTA2's output. X fell to 1.144, and
OTA2's margins fell to 64.8° differential and 61.5° common mode at tt, because
the switches now load OTA2. The ladder capacitors went from 160 to 168 fingers
(3.8 pF) to share the misses between the two passive crossings.

The kept design, in the same runs as the other attempts, trims to 98.9 ns
(code 3) at tt, 100.1 ns (code 2) at ss_cold and 100.0 ns (code 5) at ff_hot,
and misses the window at ff_hot_rc_high (106.9 ns at code 0) and
ss_cold_rc_low (93.5 ns at code 7), X = 1.143. The charge gain is 15.0, 16.1
and 13.7 mV/fC at tt, ss_cold and ff_hot, the tail 0.140 %, 0.321 % and
0.629 % and the tail mismatch row 0.357 %, 0.529 % and 0.889 %. OTA2's
margins are the lower ones, at least 64.9° differential (tt) and 60.1° common
mode (ff_hot). INL is 0.033 % at tt, and start-up settles in 91 to 167 µs. Every one of those rows
is met. A copy of the noise bench with group patterns that match the current
hierarchy (run with ``--local`` at each corner, not committed) gave 434, 367
and 545 e at tt, ss_cold and ff_hot, against 439, 377 and 551 e for the merged
netlists in the same way. The series C1 pair keeps at least 0.34 V of
overdrive at ss_cold and 1.71 V with o1 at the top of a 20 fC swing (gate at
0.81 V, well at vdd, Vt 0.56 V). A full ``signoff run signoff/angcsa.toml``
of attempt 4 caught both planted faults.
