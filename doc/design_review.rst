Design review
=============

The plan was read against the specification before any circuit was drawn, and
each fault that could be shown with a concrete case is listed below with its
fix and the run that covers it. Cases 1 to 9 come from the first review of the
plan, cases S1 and S2 from a second reading of the plan and the
specification, and cases C1 to C5 from a review of the built channel's
common-mode paths and loop benches. The column *Covered* says whether that run exists in the
project today.

.. list-table::
   :header-rows: 1
   :widths: 4 26 10 24 24 12

   * - Case
     - Failing case
     - Severity
     - Fix or reason for none
     - Test or run
     - Covered
   * - 1
     - Input pair without headroom at VCM = 0.65 V (ss_cold, 1.71 V): a pfet_01v8 at l ≥ 0.35 µm needs about 1.05 V of source-gate voltage, so the tail has nothing left
     - blocks every row at ss_cold
     - Pair at l = 0.15 µm, VCM = vdd/3 (0.577 V at ss_cold), pfet_01v8_lvt in every CMFB and shaper pair
     - Operating-point run at ss_cold (``make op``, recorded in the operating-point record), every row at ss_cold
     - yes
   * - 2
     - Folding sinks' white noise about twice the budget (tt and ff_hot)
     - fails the stretch row, endangers enc
     - Pair at 2 × 450 µA. The sinks turned out to be white-noise limited, so they were shortened to l = 1.5 µm and degenerated with 440 Ω of res_high_po, which cuts their drain noise about threefold
     - Noise bench prints ENC by group (pair, sinks, reset, R1, shaper, rest) beside the total, enc row at every corner
     - yes
   * - 3
     - R1, Mpz and the stacked Mf missing from the noise budget
     - degrades stretch margin
     - Budget lines added, N stays 5
     - Same noise breakdown (reset and R1 groups)
     - yes
   * - 4
     - Peaking time at mid code ignored the poles that no code scales (123 ns at tt with τ = 50 ns)
     - blocks peaking_time
     - τ ≈ 40 ns, CSA pole near 11 ns, the unscaled delay carried as a term of the trim prediction
     - Trim bench at every corner prints the mid-code peaking time, the chosen code and codes 0 and 7, pulse bench prints the CSA's 10 to 90 % rise (23.4 ns at tt, 27.6 ns at ff_hot, which is above the plan's 25 ns while the trim still lands at 98.9 ns)
     - yes
   * - 5
     - Trim range tight, and the crossings of passives against temperature nearly exhaust it
     - can block peaking_time at ff_hot and at the crossings
     - Partly kept. τ1 and τ3 now sit on MOS capacitors, whose value does not follow the MIM corner, and the trim legs are 0.7 µm wide against the poly-width shift, so ss_cold trims to code 1 and ff_hot to code 4. The passive crossings still miss the window, because the resistors alone spread by more than the eight codes can span (see the crossing record)
     - Trim bench at every corner, and ``make crossings`` recorded in the crossing record. The misses stand in ``signoff/pending``
     - partly, still open
   * - 6
     - The reset device is an RC line that quasi-static models hide, so |ε| must stay under about 5 %
     - tails could pass in simulation and fail on silicon
     - Mf and every Mpz copy are the same 8-segment stack (``reset_stack``), about 40 µm² of gate
     - tail and tail_mismatch rows on the stacked netlist
     - yes
   * - 7
     - Ladder MOS capacitors leave strong inversion at ss_cold
     - degrades linearity and peaking time at ss_cold
     - pfet_01v8_lvt with the gate on the node and source, drain and well on vdd
     - inl row, and the operating-point run printing each capacitor's overdrive at VCM ± 250 mV
     - yes
   * - 8
     - Pile-up runs the CSA away above about 200 kHz of 20 fC hits, which a model with a linear τf does not show
     - wrong model figure
     - The model must carry Mf's saturating current
     - The model carries Mf's EKV law, fitted on the stack alone, and its saturating current (280 to 700 kHz of 20 fC hits). Because Mf's source is the falling CSA output, the model and the transistor operating points show no run-away there: the loop holds at DC to 30 to 140 nA, and the model's pile-up record (``make model-records``) moves periodic 20 fC peaks by 3 % at 1.05 to 1.66 MHz
     - yes
   * - 9
     - Start-up set by VGF charging 4 pF of reset gates from the replica's nanoamperes
     - margin on startup
     - Start-up current into VGF that switches off once VGF is a threshold above VCM
     - startup row at every corner
     - yes
   * - S1
     - OTA1 latches with its outputs at vdd when vdd rises before ibias, and a settling time measured against the output's own final value passes it
     - blocks the channel after power-up
     - Anti-latch pull-ups and a start-up pull-down in ``shaper_ota``. The startup bench also runs with ibias 10 µs late and fails unless every output ends within 0.1 V of its reference. Without those devices the channel stayed latched at ss_cold until the pole-zero network grew to eight copies, whose stacks now hold OTA1's summing nodes near the CSA outputs during the supply ramp, so that the channel no longer latches without them at tt, ss_cold or ff_hot
     - startup and startup_latch rows at every corner. The planted fault ``shaper_start_up_removed`` is no longer caught and stands in ``signoff/pending`` as a listed miss
     - partly
   * - S2
     - The pile-up model and the rate limit leave out clipping at the CSA output, which a second 20 fC hit 300 ns after the first can reach
     - wrong datasheet rate limit
     - The model must take the CSA's output swing limit from a block sweep, one two-pulse transistor run checks it, and the rate limit comes from both effects
     - The model's output limit comes from a sweep of hits of 10 to 250 fC. The two-pulse transistor run (``make two-pulse``) and the model carries the floor that the falling CSA output meets at ss_cold, fitted from the same sweep. On two 20 fC hits 300 ns apart the model's second peak lies within 1.1 % of the transistors' at each corner (332.2 against 335.8 mV at tt, 345.2 against 348.5 mV at ss_cold, 299.2 against 302.2 mV at ff_hot; ``make model-records`` against ``make two-pulse``, extracted CSA core), and the rate limit takes the pile-up and the floor from the model. Larger hits at ss_cold read low in the model, the second of two 40 fC hits by 19 % (667 against 827 mV), because the transistors' peaks lie above linear there (document Behavioural model, section Limits of the model)
     - yes
   * - C1
     - OTA1's common-mode reference sits on the CSA's dummy input, and the gate capacitance of its reference pair couples its tails, which follow the supply, into that input: 0.249 V/V of differential output per volt of supply ripple at 1 MHz, about 96 e/mV
     - supply rejection, bias noise at ff_hot
     - OTA1 takes its reference from the dummy input through a reset stack onto a 0.5 pF MIM capacitor, which passes no signal current and keeps the DC level exact. The stack's gate takes ``vgf`` through long pfets onto its own MIM capacitor, because on ``vgf`` itself it injected the reset gates' ripple into the dummy input (design notes, section Common-mode paths)
     - supply bench at every corner (row ``supply_rejection``), noise bench
     - yes
   * - C2
     - Common-mode noise and ripple turn differential when the strip differs from the dummy: ``vcm`` passed a third of the supply ripple up to 2 MHz, ``vgf`` 0.70 V/V at 1 MHz, and the noise bench read 817 e at 10 pF, 331 e of it from the bias
     - ENC away from 5 pF, supply rejection
     - ``vcm`` behind a reset stack onto 1 pF, ``vgf`` behind long pfets onto 2 pF with the start-up acting behind the filter. The CSA's own output common mode, which a CMFB loop of 21 dB at DC sets, still follows the input pair's tail, so the bias group at 10 pF stays near 300 e
     - ``make enc-strips`` (ENC by group at 2, 5 and 10 pF at the three corners beside the model, recorded in the document Transistor records), supply bench
     - partly, the tail's path needs a new input stage
   * - C3
     - Supply rejection has no bench and no figure
     - no figure for the datasheet
     - Supply bench of the whole channel: differential output per volt of ripple at 100 kHz, 1 MHz and 10 MHz, and the same as electrons per mV with the run's own charge gain
     - row ``supply_rejection`` (≤ 20 e/mV) at every corner. It is met at tt and missed at ss_cold and ff_hot, where it stands in ``signoff/pending`` as out of reach without a new input stage
     - yes, row open
   * - C4
     - The charge gain had 1.9 % of room at ss_cold, and two spreads that no corner simulates push it out: the oxide spread on C1's MOS capacitors (±3.7 %) and the dummy's MIM corner against a fixed strip, which moves the gain as 2/(1 + (Cs + Cf)/(Cd + Cf))
     - charge_gain at ss_cold
     - R2 from 58k to 54k units
     - ``make oxide-gain`` (every MOS capacitor scaled by the oxide spread in its harmful direction at ss_cold and ff_hot), charge_gain row at every corner
     - yes
   * - C5
     - The loop benches load each amplifier with what the channel does not have: ``csa_loop`` gave the CSA one MIM, 200 fF and five stacks into an ideal source (75.1° at tt, 0 pF), where the channel has eight copies into OTA1's summing node (92.4°)
     - margins printed are not the built circuit's
     - ``csa_loop`` and ``shaper_loop`` break the loops inside the channel fixture at the same 90 Ω probes, with the strip on ``cstrip`` and csa_pm at 0 and 10 pF. ``core_pm`` in the core's own configuration loads the core with the drawn pole-zero networks (``benches/core_loop.sp``), because a row of a drawn block's configuration needs every device in its deck laid out, and the shaper and the bias are not drawn yet
     - csa_pm, csa_cm_pm, shaper_pm, shaper_cm_pm and core_pm rows at every corner
     - yes
