Design review
=============

The plan was read against the specification before any circuit was drawn, and
each fault that could be shown with a concrete case is listed below with its
fix and the run that covers it. Cases 1 to 9 come from the first review of the
plan, and cases S1 and S2 from a second reading of the plan and the
specification. The column *Covered* says whether that run exists in the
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
