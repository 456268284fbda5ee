Trim at the crossings
=====================

The specification's corners move process, supply, temperature and the passives
together. The crossings move them against each other, and they are run outside
CI with ``make crossings``, which runs the trim bench
(``benches/trim.py --local``) on the schematic netlists with the kit's models
for each crossing. The record below is from that run of the committed
netlists.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, res and cap
     - Mid code 3 (ns)
     - Code 0 / code 7 (ns)
     - Chosen code, peaking time (ns)
     - Window 95 to 105 ns
   * - ff_hot_low_supply
     - ff, 1.71 V, 85 °C, low
     - 91.2
     - 81.9 / 103.7
     - 6, 100.6
     - met
   * - ff_hot_rc_high
     - ff, 1.89 V, 85 °C, high
     - 130.5
     - 115.6 / 150.3
     - 0, 115.6
     - missed by 10.6 ns
   * - ss_cold_rc_low
     - ss, 1.71 V, −20 °C, low
     - 76.0
     - 67.8 / 87.0
     - 7, 87.0
     - missed by 8.0 ns

The two passive crossings would need the code range about 9 % wider at each
end, a peaking-time span of about 1.56 from code 0 to code 7 where the eight
codes give 1.29 to 1.30. The poles that no code scales dilute the resistor
ratio of 1.41, and τ1 and τ3 both follow the MIM corner. Only the trim bench has been run at the crossings. The other benches'
crossing runs are still to be made, and every open point stands in
``signoff/pending``.
