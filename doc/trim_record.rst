Trim record
===========

The shaper's three time constants scale with the 3-bit code on trim0 to trim2,
and the trim procedure picks the code whose peaking time lies closest to
100 ns. The specification asks for 95 to 105 ns after a trim at every corner,
in eight codes with steps of at most 6 %, and for the spread before trim and
the drift of a 27 °C trim to be reported. This record holds the peaking time
of every code at tt, ss_cold and ff_hot, the code that the trim chooses at each
of them, and the drift of a trim made at 27 °C.

Every figure below comes from a transistor simulation of the whole channel
with the extracted CSA core (Magic, capacitance only, parallel fingers merged),
the extracted pole-zero networks and trim resistor leaves, and the schematic
of every other block, as in the sign-off. The second drift table and the
paragraph after it were recorded before the pole-zero networks and trim
resistors were drawn and the common-mode paths were filtered, on the
schematic trim resistors with an lsb of 5.3 %, and were not run again. Each names the
command and the corners that made it. The record is run outside CI.

Peaking time against code
-------------------------

You make the table and the plot with::

    make trim-sweep

which runs ``signoff sim records/records.toml trim_sweep --corner
tt,ss_cold,ff_hot --samples 0 -j 2``. The bench simulates each code once with
a 10 fC hit from the 5 pF detector model, then runs the trim procedure on those
codes, then the 27 °C trim. ``doc/plot_trim_sweep.py`` writes the table
``doc/trim_sweep.csv`` and the plot below from that run.

.. figure:: trim_sweep.png

   Peaking time against code at tt, ss_cold and ff_hot, 10 fC, from ``make
   trim-sweep``, extracted CSA core, pole-zero network and trim leaves. The circle marks the
   code chosen at that corner and the cross the code of a 27 °C trim with the
   corner's own process and supply, where the two differ.

.. list-table:: Peaking time (ns), ``make trim-sweep``, extracted CSA core, pole-zero network and trim leaves
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - 91.95
     - 95.62
     - 88.51
   * - 1
     - 95.10
     - 98.98
     - 91.38
   * - 2
     - 98.45
     - 102.55
     - 94.44
   * - 3 (mid)
     - 101.58
     - 105.90
     - 97.29
   * - 4
     - 105.07
     - 109.65
     - 100.47
   * - 5
     - 108.17
     - 112.97
     - 103.28
   * - 6
     - 111.50
     - 116.55
     - 106.30
   * - 7
     - 114.58
     - 119.87
     - 109.09
   * - Largest step
     - 3.52 %
     - 3.61 %
     - 3.35 %

The peaking time rises with the code at every corner, and no step exceeds
3.6 %, against the limit of 6 %. Code 7 reads 1.23 to 1.25 times code 0,
a smaller range than the 1.26 to 1.27 of the schematic trim resistors, because the drawn
leaves have an lsb of 5.0 % instead of 5.3 %. Before trim, mid code 3 spreads from
97.29 ns at ff_hot to 105.90 ns at ss_cold, 4.2 % below and 4.3 % above
101.58 ns at tt. The mid code lies 1.6 ns above the 100 ns target at tt. tt trims to
code 2, ss_cold to code 1 and ff_hot to code 4, and no corner trims to an end code.

The peak of the 10 fC pulse rises with the code at every corner, by 3.4 % at
ss_cold, 4.8 % at tt and 6.1 % at ff_hot from code 0 to code 7, and no step
between neighbouring codes is negative (the smallest is 0.09 mV, at ss_cold):

.. list-table:: Peak of outp − outn (mV), 10 fC, ``make trim-sweep``, extracted CSA core, pole-zero network and trim leaves
   :header-rows: 1

   * - Code
     - 0
     - 1
     - 2
     - 3
     - 4
     - 5
     - 6
     - 7
   * - tt
     - 152.70
     - 154.35
     - 155.35
     - 156.69
     - 157.03
     - 158.26
     - 158.92
     - 159.97
   * - ss_cold
     - 168.25
     - 169.70
     - 170.42
     - 171.55
     - 171.64
     - 172.71
     - 173.15
     - 174.04
   * - ff_hot
     - 134.59
     - 136.30
     - 137.51
     - 138.95
     - 139.56
     - 140.87
     - 141.72
     - 142.86

Chosen code at each corner
--------------------------

The trim chooses these codes in the same run:

.. list-table:: Trim at each corner, ``make trim-sweep``, extracted CSA core, pole-zero network and trim leaves
   :header-rows: 1

   * - Corner
     - Chosen code
     - Peaking time (ns)
     - In 95 to 105 ns
   * - tt
     - 2
     - 98.45
     - yes
   * - ss_cold
     - 1
     - 98.98
     - yes
   * - ff_hot
     - 4
     - 100.47
     - yes

If every code moved by the same factor, the range would still reach the window
for a channel 9.8 % slower than ss_cold (code 0 at 95.62 ns) or
12.9 % faster than ff_hot (code 7 at 109.09 ns).

Drift of a trim made at 27 °C
-----------------------------

A channel is trimmed once, at room temperature, and then runs at another.
The figures in the first table use the bench's own definition: the trim runs
at 27 °C with the corner's process, supply and passives, and its code is then
simulated at the corner's temperature. At tt the two are the same run, so the
drift there is zero by definition.

.. list-table:: 27 °C trim with the corner's process and supply, ``make trim-sweep``, extracted CSA core, pole-zero network and trim leaves
   :header-rows: 1

   * - Corner
     - Code of the 27 °C trim
     - Peaking time at 27 °C (ns)
     - Same code at the corner's temperature (ns)
     - Drift (ns)
   * - tt (27 °C)
     - 2
     - 98.45
     - 98.45
     - 0
   * - ss_cold (−20 °C)
     - 0
     - 101.11
     - 95.62
     - −5.49
   * - ff_hot (85 °C)
     - 6
     - 100.42
     - 106.30
     - +5.89

At 27 °C the ss process with 1.71 V trims to code 0 and the ff process with
1.89 V to code 6.

The second definition keeps the tt process and 1.8 V and applies the code
chosen at tt (code 3) at −20 °C and 85 °C. It comes from ``signoff sim
records/records.toml trim_sweep --corner tt --at temp=-20,85 --samples 0 -j 2
--out build/trim_sweep_temp`` on the same netlists:

.. list-table:: Code 3 of the tt trim at other temperatures, tt process, 1.8 V, extracted CSA core, schematic shaper
   :header-rows: 1

   * - Temperature
     - Peaking time at code 3 (ns)
     - Drift (ns)
     - Code a trim there would choose
   * - 27 °C
     - 99.38
     - 0
     - 3 (99.38 ns)
   * - −20 °C
     - 94.91
     - −4.46
     - 5 (101.59 ns)
   * - 85 °C
     - 105.53
     - +6.15
     - 1 (98.67 ns)

In the first table the drift is −5.50 ns from 27 °C to −20 °C and +5.88 ns
from 27 °C to 85 °C, about +0.1 %/K, as the second table gave before the
blocks were drawn (−4.46 and +6.15 ns). The body of res_high_po (+514 ppm/K in
the kit's model) accounts for about 3 % of the drift from 27 °C to 85 °C. A
trim made at 27 °C with the corner's process and supply then reads 95.62 ns at
ss_cold and 106.30 ns at ff_hot, so the drift takes the channel out of the
95 to 105 ns window at the hot end. The specification asks for the window after
a trim at the corner itself, which every corner meets, and asks only that this
drift be reported.

Limits of the record
--------------------

The kit does not model the thin-oxide spread of its MOS capacitors, and the
shaper's time constants rest on MOS capacitors. The spread before trim at
ss_cold and ff_hot is therefore smaller in simulation than the process spread
that the kit declares, by up to its thin-oxide spread of +3.7/−3.6 %. The
record covers the three corners of the specification. The crossings of
process, supply, temperature and passives, where the trim misses the window at
three of them, are recorded in the document Crossings.
