ENC working of the input pair
=============================

The charge amplifier's input pair is two pfet_01v8 devices at the minimum
length (``XP1`` on the detector input ``in``, ``XP2`` on the dummy input
``cmref``), each 200 copies of w = 10.32 µm, l = 0.15 µm, nf = 2, with the body
on the tail. Each side carries about 450 µA. The pseudo-differential input
means that both devices add their noise, and the dummy side's 5 pF MIM
capacitor sets how the second device's noise reaches the detector input.

The noise bench works the specification's formula

   ENC = 174·en·Ctot/√tp ⊕ 166·in·√tp

(ENC in electrons, en in nV/√Hz, Ctot in pF, tp in ns, in in pA/√Hz) from the
operating point of its own ``.noise`` run and prints it beside the ngspice
figures. The formula is the one given for a CR-RC² shaper in *Introduction to
Electronics, Analog Processing*, section "Equivalent Noise Charge (ENC) after
CRRCn".

Running the working
-------------------

You run it at one corner with::

   signoff sim signoff/angcsa.toml noise --corner tt

and at ``ss_cold`` and ``ff_hot`` in the same way, one at a time, because the
runs share a build folder. The bench trims the peaking time, runs ``.noise`` at
the chosen code and reads the operating point in the same ngspice run. It finds
the input pair, the folding sinks, the reset stacks, R1 and the rest of the
shaper from the nets and device types of the netlist that it simulates, so the
same bench runs on the schematic and on an extracted core with renumbered
devices. It then simulates each pair and reset device alone at its own bias to
read the kit's channel thermal noise.

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``enc_formula_e``
     - ENC from the formula (series and parallel terms in ``enc_formula_series_e`` and ``enc_formula_parallel_e``)
   * - ``enc_formula_modelled_e``
     - ngspice ENC of the groups that the formula models (pair, both reset stacks and the leakage shot noise)
   * - ``enc_formula_ratio``
     - ``enc_formula_e`` over ``enc_formula_modelled_e``, judged by the row ``enc_working`` (0.5 to 2)
   * - ``formula_en_nv``, ``formula_in_pa``, ``formula_ctot_pf``
     - en of both devices, in referred to the detector input, and Ctot
   * - ``pair_gm_id``, ``pair_inversion``
     - gm/Id of the detector device and its EKV inversion coefficient
   * - ``enc_bias_e``
     - ngspice ENC of the bias block, part of ``enc_rest_e``

The bench fails when a group has no device, when any operating-point value is
missing or unreadable, or when a figure is not finite.

Inversion level
---------------

The pair runs in moderate inversion. At tt it reads gm/Id = 15.3 V⁻¹, and with
the slope factor n = 1 + gmbs/gm = 1.25 this is an inversion coefficient of
2.1. The coefficient reads 2.07 to 2.08 at all three corners.

The choice follows from the series term at a fixed current. With the length at
its minimum for headroom, the gate capacitance grows as the width and so as
1/IC, while gm/Id rises toward 1/(n·UT) only slowly below IC = 1. The table
scales the tt operating point with the EKV interpolation
gm/Id = 2/(n·UT·(1 + √(1 + 4·IC))), at 448 µA a side, with the kit's noise
factor held at the measured 0.645. It is an estimate from the formula, not a
simulation.

.. list-table::
   :header-rows: 1

   * - IC
     - gm/Id (V⁻¹)
     - Gate capacitance a side (pF)
     - Ctot (pF)
     - Series ENC (e)
   * - 0.5
     - 22.7
     - 7.57
     - 12.7
     - 322
   * - 1
     - 19.2
     - 3.79
     - 8.95
     - 246
   * - 2.1 (as built)
     - 15.3
     - 1.82
     - 6.99
     - 215
   * - 4
     - 12.1
     - 0.95
     - 6.11
     - 211
   * - 8
     - 9.2
     - 0.47
     - 5.64
     - 224

The white series term is within 2 % of its minimum from IC = 2 to 5. The
larger gate of the built point halves the pair's flicker noise power against
IC = 4. The pair's 1/f part reads 52 e at tt, and with it both points come to
about 221 e of pair noise, so the built point loses nothing and meets the
capacitive matching below. Weak inversion would cost 50 % at IC = 0.5.

Capacitive matching
-------------------

Each pair device has 1.82 pF of gate capacitance at tt (``pair_cgate_pf``,
intrinsic and overlap), which is 0.36 of the 5 pF strip, close to the
one third that capacitive matching gives in strong inversion (*Introduction to
Electronics, Analog Processing*, section "MOS input transistor sizing").

Most of that gate capacitance (1.72 pF) goes to the tail, not to ground. The
loop holds the two internal gate voltages equal and the tail takes their mean,
so a noise voltage at one gate moves both inputs. Solving the two input nodes
with the feedback outputs in antiphase gives the capacitance that each device's
noise charges, referred to the detector input:

* detector device: CA + CfA + CtA + Cx·S/(CB + CfB)
* dummy device: (CA + CfA)·(1 + CtB/(CB + CfB)) + Cx·S/(CB + CfB)

Here CA and CB are the input loads to ground (strip or dummy MIM, the gate's
drain side, reset stack, pad and wiring), CfA and CfB the feedback
capacitance, CtA and CtB the gate-to-tail capacitance, Cx any capacitance
between the two inputs and S = CA + CB + CfA + CfB. Ctot in the formula is the
two values weighted by each device's share of en². With equal sides both
reduce to Cdet + Cgate + Cf + 2·Cx. A charge on the dummy input counts
(CA + CfA)/(CB + CfB) times a charge on the detector input, which weights the
dummy reset stack's noise.

Series and parallel terms
-------------------------

The table holds the values that the bench took from the operating point at each
corner. Every figure comes from the runs of ``signoff sim signoff/angcsa.toml
noise --corner CORNER`` on the schematic CSA core, on the netlists as they
stood before the core was drawn and before τ1 and τ3 moved onto MOS
capacitors. The sign-off run quoted in the README, on the drawn core and the
present shaper, reads a ratio of 0.92, 0.94 and 0.91 at tt, ss_cold and ff_hot,
with an ENC of 424, 353 and 538 e.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - ss_cold
     - ff_hot
   * - gm of the detector device (mS)
     - 6.85
     - 8.02
     - 5.81
   * - Id (µA)
     - 448
     - 438
     - 457
   * - gm/Id (V⁻¹)
     - 15.3
     - 18.3
     - 12.7
   * - Cgg with overlaps (pF)
     - 1.82
     - 1.85
     - 1.82
   * - Ctot (pF)
     - 6.99
     - 6.95
     - 7.08
   * - en, both devices (nV/√Hz)
     - 1.77
     - 1.47
     - 2.19
   * - in (pA/√Hz)
     - 0.099
     - 0.096
     - 0.102
   * - trim code, peaking time (ns)
     - 3, 99.7
     - 1, 102.2
     - 6, 98.8
   * - series ENC (e)
     - 215
     - 176
     - 272
   * - parallel ENC (e)
     - 164
     - 162
     - 168
   * - formula ENC (e)
     - 270
     - 239
     - 320
   * - ngspice ENC of pair, reset stacks and shot noise (e)
     - 293
     - 256
     - 352
   * - ratio
     - 0.92
     - 0.93
     - 0.91

en is the kit's channel thermal noise of both devices over gm². The kit gives
0.62 to 0.71 times 4kT/gm, so en lies within 4 % of the long-channel
4kT·(2/3)/gm. in is the leakage shot noise (0.018 pA/√Hz for 1 nA) and the two
reset stacks (0.097 pA/√Hz at tt). Each stack is eight long nfet_01v8 segments
(Rf = 8.0 MΩ on the detector side at tt, 5.6 MΩ at ss_cold and 11.4 MΩ at
ff_hot). Its DC noise is 0.88 times 4kT/Rf, but its channel behaves as an RC
line whose noise current rises with frequency, so over the shaper's band it
makes 2.2 to 3.0 times its DC noise power. The working takes that line from the
segments' own gate and junction capacitance.

The formula reads 7 to 9 % below ngspice at every corner. It holds the white
noise of the pair alone, while ngspice also counts the pair's flicker noise
(52 e at tt), and the coefficients belong to an ideal CR-RC² with equal poles,
while the shaper's first pole is shorter and the CSA adds a pole of its own.

Other contributions
-------------------

ngspice splits the rest of the ENC by group in the same runs (schematic core, earlier shaper).

.. list-table::
   :header-rows: 1

   * - Group (e rms)
     - tt
     - ss_cold
     - ff_hot
   * - input pair (white and 1/f)
     - 249
     - 204
     - 314
   * - folding sinks with their degeneration
     - 191
     - 138
     - 273
   * - reset stacks and leakage shot noise
     - 155
     - 154
     - 159
   * - R1
     - 121
     - 109
     - 136
   * - rest of the shaper
     - 193
     - 176
     - 221
   * - rest of the CSA and the bias
     - 125
     - 106
     - 175
   * - of which the bias block
     - 48
     - 52
     - 77
   * - total
     - 436
     - 373
     - 544

The sinks are the second source after the pair. Their resistors and the
CSA's output-branch sources (``XPS1``, ``XPS2``, 77 e each at tt, 102 e at
ff_hot) make most of the rest of the CSA.

Bias noise
----------

The bias block should make no differential noise, yet it reads 77 e at ff_hot.
Two devices carry it: the reference diode ``XM1`` (53.7 e) and ``XM4``, the
mirror that feeds OTA1 (47.8 e). These are from the ff_hot run above and are
slightly lower than the 54.6 e and 49.3 e of an earlier run on older netlists.

The mechanism is OTA1's common-mode reference. OTA1 holds its output common
mode at ``cmref``, the CSA's dummy input, through the gates of its two
reference devices (``XMC2``, ``XMC4``). Noise in OTA1's bias current moves the
tails of its common-mode pairs, and their gate capacitance couples that into
``cmref``. The CSA integrates any charge on its dummy input as a signal of the
opposite sign, so the bias noise becomes a differential output. ``XM1`` is
mirrored 1:1 into every branch, so its figure is the sum of the same paths.

Three runs on copies of the ff_hot noise deck (ngspice with the sign-off
``.spiceinit``, schematic, ENC taken with the bench's gain) show the path. The
copies are diagnostics only and the circuits are unchanged.

.. list-table::
   :header-rows: 1

   * - ff_hot deck
     - XM1 (e)
     - XM4 (e)
     - XM2 (e)
     - total (e)
   * - as committed
     - 53.7
     - 47.8
     - 24.9
     - 544.5
   * - OTA1's reference taken from ``cmref`` through an ideal unity buffer
     - 26.7
     - 2.2
     - 25.2
     - 538.9
   * - OTA1's bias mirror gates behind 320 kΩ of res_high_po and 1.8 pF of MIM
     - 25.7
     - 3.1
     - 25.0
     - 539.8
   * - strip set to 4.415 pF, the dummy input's load at ff_hot
     - 45.9
     - 45.6
     - 1.9
     - 530.0

What is left in ``XM1`` with OTA1 decoupled is ``XM2``, the CSA amplifier's own
bias. It reads 0.8 e at tt and 25 e at ss_cold and ff_hot, and it
disappears when the strip equals the dummy input's load. The dummy MIM moves
with the cap corner (the dummy input's load is 5.64 pF at ss_cold and 4.48 pF
at ff_hot) while the strip does not, so the common-mode noise of the CSA's tail
reaches the two inputs through unequal capacitance and leaves a differential
part.

You can reduce the bias noise without touching the pair. Feed OTA1's
common-mode reference from ``cmref`` through an RC low-pass or a source
follower so that its gate current does not land on the dummy input, or filter
OTA1's bias line as above. Because the sources add in quadrature, either
change lowers the 544 e total at ff_hot by only about 6 e, so neither is needed
to meet the ENC row. The last row of the table lowers the total mostly through
the smaller strip.

Extracted core
--------------

The bench was also run once on a Magic extraction (``signoff extract``) of an
early layout of ``csa_core``, before its feedback lines were shielded, with
the schematic shaper and bias of that time, at tt. It ran as ``python3 benches/noise.py`` with
the ``SIGNOFF_`` variables set by hand to the tt header and a netlist holding
the extraction. It found the 800 pair fingers, 306 sink devices and both
reset stacks by their nets, read 279 operating-point values for them and
gave:

.. list-table::
   :header-rows: 1

   * - Figure (tt, extracted core)
     - Value
   * - ENC (e)
     - 473.8
   * - pair, ngspice (e)
     - 268.4
   * - formula ENC (e)
     - 283.7
   * - Ctot (pF)
     - 7.56
   * - capacitance between the inputs (fF)
     - 153
   * - Cf with wiring (fF)
     - 114.8
   * - charge gain (mV/fC)
     - 12.46
   * - ratio
     - 0.92

The wiring between ``in`` and ``outn`` adds 15 fF to Cf, which lowers the
gain from 14.27 to 12.46 mV/fC, and the 153 fF between the two inputs adds about
0.3 pF to Ctot. The transient of the extracted core takes about 2 minutes a
code, so the bench takes 8 minutes a corner there.

Limits of the working
---------------------

The working takes the loop gain as infinite and the tail as an ideal current
source, and it ignores the pair's flicker noise and every device outside the
pair, the reset stacks and the leakage. Its Ctot holds whatever the netlist
puts on the inputs, so on an extracted core it includes the wiring. The shaper
is taken as the ideal CR-RC² of the formula with the measured peaking time.
