Behavioural model
=================

``model/angcsa.va`` holds a Verilog-A model of the channel in two modules,
``angcsa_csa`` and ``angcsa_shaper``, which OpenVAF compiles to
``build/model/angcsa.osdi`` (``make model``). ngspice loads it through the
``[spice] osdi`` key of ``signoff/angcsa.toml``. The model is written in
continuous time only, because OpenVAF compiles ``cross``, ``timer``,
``transition``, ``idtmod`` and ``absdelay`` but gets them wrong.
The model bench (``benches/model.py``) fits every parameter from block runs
at the corner, writes the model's netlist with those parameters under the
macro's own pins, and runs the model and the transistor channel on the same
10 fC hit. The sign-off judges its ``model.peak_error_pct`` against the
specification's 3 % at tt.

You use the model like the macro: the netlist
``model_parameters.spice`` that the bench writes into its run folder
(``build/signoff/angcsa.sim.model/spec/model/CORNER`` after ``signoff sim
signoff/angcsa.toml model --corner CORNER``) holds the two ``.model`` cards
and a subcircuit ``angcsa`` with the macro's ports, so a testbench for the
transistor channel runs the model unchanged. Load the compiled model first
(``pre_osdi build/model/angcsa.osdi``).

Equations
---------

The CSA is pseudo-differential. The strip's charge lands on ``in``, whose
feedback (Cf and the stack Mf) goes to ``csan``, and the dummy input
``cmref`` has the same feedback to ``csap``. The outputs sit at
``vcm_o ± vo/2``, where ``vo`` follows a differential integrator:

.. math::

   \frac{dv_d}{dt} = \omega_u\,(v_{in} + e_n - v_{cmref}), \qquad
   v_o = \mathrm{softlimit}(v_d;\ v_{d,max},\ v_{knee})

The charge gain, the rise and its growth with the strip all follow from Cf,
the input node's own capacitance ``cin``, the dummy node's ``cdum`` and
``wu``.

A positive hit pulls ``csan`` down towards its nfet cascode, whose source sits
on the folding node near 0.39 V. Once ``csan`` comes within about 50 mV of the
folding node, the cascode has too little drain-source voltage and that half
of the folded cascode stops driving. The loop then runs on the half behind
``csap`` alone, at half the rate, and the error between ``in`` and ``cmref``
no longer settles to zero. In the swing sweep at ss_cold it rises by about
0.36 mV on the hits of 60 to 110 fC and stays there. The dummy input stops
short of the input by that error, and ``csap``, which follows the dummy input
through Cf, loses about 50 times it. This is what clips a second 20 fC hit
300 ns after the first at ss_cold. The model writes the share of the
amplifier that is lost as

.. math::

   p = \left[1 + e^{(v_{csan} - v_{floor})/v_{knee,n}}\right]^{-1}, \qquad
   \frac{dv_d}{dt} = \frac{\omega_u}{1 + p}\,(v_{in} + e_n - v_{cmref} - p\,e_{floor})

with ``vn_floor``, ``vn_knee`` and ``vn_error`` for the floor, its knee and
the standing error. With ``csan`` well above the floor, p is close to zero
and the integrator is the one above.

Each stack carries the long-channel EKV current

.. math::

   I = I_S\left[\ln^2\!\left(1+e^{(V_P-V_b)/2U_T}\right)
        - \ln^2\!\left(1+e^{(V_P-V_a)/2U_T}\right)\right]

from ``a`` to ``b``. Its small-signal resistance at 1 nA gives Rf and τf =
Cf·Rf, and with the drain far above pinch-off it gives Mf's saturating
current at the CSA output's level. The source of Mf is the falling CSA output,
so the current Mf can carry keeps rising as that output falls.

The shaper takes each CSA output through a pole-zero network of ``cpz`` and
``npz`` = 5 copies of the stack law into a summing node held at the dummy
input's level. The first stage is R1 ∥ C1 (τ1), followed by the first
amplifier's pole ``ta1``, the ladder (gain ``a2``, τ2), the gain stage
(``g2``) with the second amplifier's pole ``ta2``, and R3 onto C3 at each
output, so a load adds to τ3 as it does in the macro. The code on
``trim0`` to ``trim2`` scales R1, τ2 and R3 by ``1 + step0·b0 + step1·b1 +
step2·b2``, and the amplifier poles stay where they are. ``en`` (white and
1/f) sits in series with the input, ``in`` is a white current at the input,
and ``esh`` is a white voltage at the shaper's input.

Fitting
-------

The bench takes about 3 minutes a corner on one core. It makes these runs at the corner, through ``$SIGNOFF_HEADER`` and
``$SIGNOFF_NETLIST``, so the CSA core is the extracted one in the sign-off:

.. list-table::
   :header-rows: 1

   * - Run
     - Gives
   * - CSA ac at strips of 2, 5 and 10 pF, channel deck with its shaper as load
     - ``cf``, ``cin``, ``cdum`` and ``wu``, fitted to the differential transimpedance and the input node's voltage from 1.5 to 30 MHz
   * - Mf stack alone, swept across about the CSA's levels, on the bias block's VGF
     - ``mf_is`` and ``mf_vp``
   * - hits of 10 to 250 fC into the channel
     - ``vd_max`` and ``vd_knee`` of the output limit; with ``in`` less ``csa_ref`` and ``csan``, the floor
   * - the model without a floor, on the same hits
     - the ratio of its ``csan`` steps to the transistors', which places the floor in the model's own levels
   * - operating points at 10 to 300 nA of input current
     - the DC current at which the CSA loop breaks (a figure, not a parameter)
   * - shaper ac at every code and two loads, driven at the CSA's DC levels
     - τ1, τ2, R3, C3, ``a2``, ``g2``, ``ta2`` per code, then the common bit steps
   * - first stage in the channel, behind the model's own CSA, 0.5 to 10 MHz
     - R1, C1 and ``ta1``
   * - shaper .noise with noiseless bias stand-ins
     - ``esh``, the shaper's output noise power
   * - CSA .noise at 5 and 10 pF, carried to the output by the channel's ac gain
     - ``en`` (white and 1/f), fitted in output power on the model's own noise runs
   * - 10 fC hit, transistor channel and model; noise of both at 5 pF
     - ``peak_error_pct``, ``enc_error_pct``

The floor is read on the hits below 80 % of the charge at which the step
falls 3 % short. For each, the loop error above that of the 10 fC hit at the
same output is taken 200 to 300 ns after the hit, where the loop has settled,
and fitted against ``csan`` with the law above. A rise of less than 50 µV
counts as no floor, and the model then carries none. The model's own ``csan``
does not sit where the transistors' does while the channel forms its peak,
because its lumped stacks drain Cf faster (see Limits of the model), so the
bench runs the model without a floor on the same hits and takes the ratio of
its ``csan`` steps to the transistors' 50 to 150 ns after the hit, on the hits
that stay clear of the floor. The floor and its knee are moved by that ratio
about ``csan``'s level at rest, and the error is kept.

The pole-zero network takes Cpz = 8·Cf and eight copies of Mf, as the macro
does, so it cancels the model's own τf. The input's current noise ``in`` is
set to the thermal noise of the two stacks, 2·4kT/Rf, because the output
power of the two strips cannot tell it from the 1/f part of ``en``.

Agreement
---------

From the model bench (``signoff sim signoff/angcsa.toml model --corner
tt,ss_cold,ff_hot``, which the sign-off run also makes), model against the
transistor channel with the extracted CSA core, 10 fC, 5 pF, 1 nA, mid code.
The two-pulse rows come from ``make model-records`` and from the transistor
record (``make two-pulse``). Each takes two 5 fC hits as linear, so a second
peak short of linear lies below the 5 fC pair's second peak scaled by the
charge:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - 10 fC peak, model / transistors (mV)
     - 162.5 / 162.5
     - 177.0 / 176.6
     - 145.9 / 145.3
   * - peak error (%), row model_agreement at tt, limit 3
     - 0.02
     - 0.18
     - 0.36
   * - peaking time, model − transistors (ns)
     - −0.51
     - −0.18
     - −0.65
   * - ENC, model / transistors (e rms)
     - 442 / 422
     - 370 / 349
     - 567 / 551
   * - Mf at 1 nA (MΩ), τf (µs)
     - 7.75, 0.71
     - 5.38, 0.58
     - 10.99, 0.85
   * - Mf's saturating current at the CSA output's level (nA)
     - 9.4
     - 15.0
     - 6.6
   * - CSA Cf, input, dummy (fF, pF, pF)
     - 91.2, 1.28, 4.08
     - 106.9, 1.34, 4.67
     - 77.4, 1.27, 3.58
   * - CSA closed-loop time constant at 2 / 5 / 10 pF (ns)
     - 10.1 / 13.6 / 16.4
     - 8.4 / 11.4 / 14.0
     - 13.0 / 17.1 / 20.2
   * - hit at which the CSA step falls 3 % short (fC)
     - 139
     - 150
     - 118
   * - ``csan`` floor, knee, loop error (transistor levels)
     - none up to 90 fC
     - 0.403 V, 15.2 mV, 354 µV
     - none up to 90 fC
   * - floor in the model's levels, ``csan`` step ratio
     - none
     - 0.431 V, 0.813
     - none
   * - two 20 fC hits 300 ns apart, second peak, model / transistors (mV)
     - 332.2 / 335.8
     - 345.2 / 348.5
     - 299.2 / 302.2
   * - second peak short of linear, model / transistors (%)
     - −1.3 / −1.8
     - 3.6 / 3.0
     - −1.8 / −2.7
   * - DC input current that the CSA loop holds (nA)
     - 90
     - 140
     - 30
   * - τ1 / τ2 / τ3 at mid code (ns)
     - 39.4 / 33.0 / 36.4
     - 43.7 / 36.0 / 39.5
     - 34.4 / 29.4 / 32.8
   * - unscaled amplifier poles (ns)
     - 3.9, 3.7
     - 4.1, 3.9
     - 3.9, 3.7
   * - code steps, least / largest (%), row trim_monotonic at least 1
     - 4.08 / 5.40
     - 3.99 / 5.26
     - 4.11 / 5.46
   * - largest step of τ1, τ2 or τ3 between codes (%), row trim_step at most 6
     - 5.57
     - 5.55
     - 5.54
   * - en (nV/√Hz white, at 1 kHz), in (fA/√Hz)
     - 2.4, 122, 65
     - 1.7, 109, 72
     - 3.3, 143, 60

Limits of the model
-------------------

- The stacks are lumped. In the macro the reset and pole-zero stacks are RC
  lines that share the VGF line, and the CSA's transfer between 0.1 and
  2 MHz differs from the model's: at tt in the sign-off run with five
  pole-zero copies the model's
  differential transimpedance at 5 pF reads 45 % low at 0.28 MHz and 9 % low
  at 1 MHz, and within 1.5 % from 2 to 10 MHz.
  The pole-zero network cancels this in both, and the first stage is fitted
  behind the model's CSA, so the channel agrees, but the model's CSA output
  alone should not be read below 2 MHz.
- The CSA's outputs move symmetrically about ``vcm_o``. In the macro
  ``csa_p`` takes over the step once the step passes 200 to 300 mV, which is
  where the common-mode loop's difference pairs (about 100 mV of range each
  way) run out, and once ``csa_n`` is pressed onto its floor, so the output
  common mode rises. That split costs the macro's differential step nothing,
  while in the model a held ``csan`` turns into a loss through its fitted
  capacitances. At DC the macro's ``csa_n`` also falls well below its floor
  (0.31 V at 100 nA at ss_cold, input-limit operating points of the bench).
  The model therefore leaves the split out. Single hits clip in the model
  where they clip in the macro (the fit holds within 1 % up to the 3 %
  compression point), but deep clipping reads up to 10 % low.
- The floor is placed where the model's ``csan`` sits while the channel forms
  its peak. At ss_cold, larger hits are therefore clipped harder than in the
  macro, where they read above linear. Two 40 fC hits 300 ns apart read
  670 / 667 mV in the model and 760 / 827 mV on the transistors, and two 60 fC
  hits 982 / 1037 mV against 1108 / 1180 mV (``make model-records`` against
  ``signoff sim records/records.toml two_pulse --corner ss_cold --samples 0
  --at qfc=5,40,60``, extracted CSA core, peaks from the baseline before the
  first hit). The transistors' first 40 fC peak already lies 8 % above eight
  times their 5 fC peak, which the model does not carry. The model's pile-up
  of periodic hits at ss_cold meets the same floor and carries the same
  caveat. Its peak moves 3 % from the isolated peak at 1.66 MHz and falls by
  up to 5.5 % near 2 MHz, and no transistor run of periodic hits checks it.
- At DC the dummy input follows ``csa_p``, and the macro's loop breaks when
  the input pair's common mode passes its limit. The bench reports the
  current at which this happens, and the model does not carry it.
- The model's ENC at 5 pF lies 3 to 6 % above the transistor channel's
  (table above). Its ENC against strip capacitance carries that offset.
- The code steps are common to the three time constants. The stages' own
  fits in the bench step by up to 5.6 % between codes (row ``trim_step``),
  where the common fit reads up to 5.5 %.
