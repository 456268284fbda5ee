Operating point at ss_cold
==========================

The operating point is the first check of headroom. You run it with
``make op``, which is ``signoff sim signoff/angcsa.toml op --corner ss_cold``
(ss, 1.71 V, −20 °C, res and cap high) on the extracted CSA core and the
schematic netlists of the other blocks. The deck is
``benches/op.sp``. It uses the channel testbench at mid code with the supply
settled and prints every amplifier tail's source-drain voltage and each ladder
capacitor's overdrive with its node moved 250 mV up and down from the
operating point.

The record below is the summary of the run of the committed netlists.

Tails
-----

.. list-table::
   :header-rows: 1

   * - Amplifier
     - Tail source-drain voltage (V)
   * - CSA input pair
     - 0.281
   * - CSA common-mode feedback pairs
     - 0.400
   * - OTA1 input pair
     - 0.328
   * - OTA2 input pair
     - 0.322
   * - OTA1 common-mode feedback pairs
     - 0.247
   * - OTA2 common-mode feedback pairs
     - 0.232

Levels
------

.. list-table::
   :header-rows: 1

   * - Node
     - Voltage (V)
   * - VCM
     - 0.577
   * - VGF
     - 1.443
   * - CSA input
     - 0.558
   * - CSA output common mode
     - 0.556
   * - OTA1 input common mode
     - 0.558
   * - CSA folding node
     - 0.394

Ladder capacitors
-----------------

The capacitors are pfet_01v8_lvt with the gate on the node and source, drain
and well on vdd, and their threshold magnitude reads 0.556 V.

.. list-table::
   :header-rows: 1

   * - Side
     - Node (V)
     - Overdrive, node + 250 mV (V)
     - Overdrive, node − 250 mV (V)
   * - positive
     - 0.562
     - 0.342
     - 0.842
   * - negative
     - 0.563
     - 0.341
     - 0.841

Every overdrive stays above the 0.25 V that keeps the capacitors in strong
inversion.
