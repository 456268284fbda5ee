Design notes
============

Each entry is a design failure met while the first-cut channel was built, with
its cause and its fix. Figures come from schematic simulations at the corner
named.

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
10 to 90 % rise was about 39 ns. Each pair device now has a pfet cascode
(``XQ1``, ``XQ2``) whose gate sits on the replica folding node, which gives
about 70 dB and a 24.7 ns rise in the channel at tt.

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
code 7. Every switch end now faces a driven node or a large capacitor, and the
gain changes by less than 0.5 % over the codes.

Second shaper stage with too little phase margin
------------------------------------------------

OTA2 first reached 57° of phase margin with its resistive feedback. A 12 fF
lead capacitor across R2 brought it to 76° at tt. It was later replaced when
the stage became an integrator (see the noise entry below).
