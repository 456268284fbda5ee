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
with the extracted CSA core (Magic, capacitance only, parallel fingers merged)
and the schematic of every other block, as in the sign-off. Each names the
command and the corners that made it. The record is run outside CI.

Peaking time against code
-------------------------

You make the table and the plot with::

    make trim-sweep

which runs ``signoff sim records/records.toml trim_sweep --corner
tt,ss_cold,ff_hot --samples 0 -j 2``. The bench simulates each code once with
a 10 fC hit from the 5 pF detector model, then runs the trim procedure on those
codes, then the 27 °C trim. ``doc/plot_trim_sweep.py`` writes the table
``doc/trim_sweep.csv`` and the plot below from that run. The run took 6 min 11 s
on two cores, while the crossings ran on a third.

.. figure:: trim_sweep.png

   Peaking time against code at tt, ss_cold and ff_hot, 10 fC, from ``make
   trim-sweep``, extracted CSA core and schematic shaper. The circle marks the
   code chosen at that corner and the cross the code of a 27 °C trim with the
   corner's own process and supply, where the two differ.

.. list-table:: Peaking time (ns), ``make trim-sweep``, extracted CSA core, schematic shaper
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - 89.20
     - 93.19
     - 85.35
   * - 1
     - 92.63
     - 96.79
     - 88.52
   * - 2
     - 95.97
     - 100.35
     - 91.61
   * - 3 (mid)
     - 99.38
     - 103.93
     - 94.75
   * - 4
     - 102.79
     - 107.66
     - 97.88
   * - 5
     - 106.18
     - 111.23
     - 100.99
   * - 6
     - 109.50
     - 114.79
     - 104.03
   * - 7
     - 112.87
     - 118.35
     - 107.13
   * - Largest step
     - 3.84 %
     - 3.86 %
     - 3.71 %

The peaking time rises with the code at every corner, and no step exceeds
3.9 %, against the limit of 6 %. The largest step is the first one, from code 0
to code 1, at every corner. Code 7 reads 1.26 to 1.27 times code 0. Before trim,
mid code 3 spreads from 94.75 ns at ff_hot to 103.93 ns at ss_cold, 4.7 % below
and 4.6 % above 99.38 ns at tt. The mid code lies 0.6 ns below the 100 ns
target at tt, so the range is centred on the target within one step. tt trims to
the mid code, ss_cold to code 2 and ff_hot to code 5, and no corner trims to an
end code.

The peak of the 10 fC pulse rises with the code at every corner, by 2.4 % at
ss_cold, 4.2 % at tt and 5.9 % at ff_hot from code 0 to code 7, and no step
between neighbouring codes is negative (the smallest is 0.33 mV, at ss_cold):

.. list-table:: Peak of outp − outn (mV), 10 fC, ``make trim-sweep``, extracted CSA core, schematic shaper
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
     - 159.01
     - 160.33
     - 161.42
     - 162.48
     - 163.21
     - 164.14
     - 164.89
     - 165.65
   * - ss_cold
     - 174.59
     - 175.28
     - 176.11
     - 176.64
     - 177.53
     - 177.94
     - 178.48
     - 178.81
   * - ff_hot
     - 141.03
     - 142.67
     - 143.98
     - 145.35
     - 146.20
     - 147.40
     - 148.33
     - 149.37

Chosen code at each corner
--------------------------

The trim chooses these codes in the same run, and the sign-off's own trim bench
(``signoff sim signoff/angcsa.toml trim --corner tt,ss_cold,ff_hot -j 2``)
chose the same codes with the same peaking times:

.. list-table:: Trim at each corner, ``make trim-sweep``, extracted CSA core, schematic shaper
   :header-rows: 1

   * - Corner
     - Chosen code
     - Peaking time (ns)
     - In 95 to 105 ns
   * - tt
     - 3
     - 99.38
     - yes
   * - ss_cold
     - 2
     - 100.35
     - yes
   * - ff_hot
     - 5
     - 100.99
     - yes

Every chosen code leaves two codes or more towards each end of the range. If
every code moved by the same factor, the range would still reach the window
for a channel 12.7 % slower than ss_cold (code 0 at 93.19 ns) or 11.3 % faster
than ff_hot (code 7 at 107.13 ns), so the margins at the two ends are close to
equal.

Drift of a trim made at 27 °C
-----------------------------

A channel is trimmed once, at room temperature, and then runs at another.
The figures in the first table use the bench's own definition: the trim runs
at 27 °C with the corner's process, supply and passives, and its code is then
simulated at the corner's temperature. At tt the two are the same run, so the
drift there is zero by definition.

.. list-table:: 27 °C trim with the corner's process and supply, ``make trim-sweep``, extracted CSA core, schematic shaper
   :header-rows: 1

   * - Corner
     - Code of the 27 °C trim
     - Peaking time at 27 °C (ns)
     - Same code at the corner's temperature (ns)
     - Drift (ns)
   * - tt (27 °C)
     - 3
     - 99.38
     - 99.38
     - 0
   * - ss_cold (−20 °C)
     - 0
     - 98.26
     - 93.19
     - −5.07
   * - ff_hot (85 °C)
     - 7
     - 101.23
     - 107.13
     - +5.89

At 27 °C the ss process with 1.71 V trims to code 0 and the ff process with
1.89 V to code 7, so a 27 °C trim with either corner's process and supply lands
on an end code.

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

Both definitions give −4.5 to −5.1 ns from 27 °C to −20 °C and +5.9 to
+6.2 ns from 27 °C to 85 °C, about +0.1 %/K (−0.095 and −0.108 ns/K to the cold
end, +0.102 and +0.106 ns/K to the hot end). The body of res_high_po
(+514 ppm/K in the kit's model) accounts for about 3 % of the 5.8 to 6.2 % from
27 °C to 85 °C. The rest was not split between the MOS capacitors and the
amplifiers in this record. A trim made at 27 °C lands within 1.8 ns of
100 ns, and a drift of 4.5 to 6.2 ns then takes the channel out of the 95 to
105 ns window at both ends. At the hot end the
channel reads 107.1 ns at ff_hot and 105.5 ns at 85 °C on the tt process. At
the cold end it reads 93.2 ns at ss_cold and 94.9 ns at −20 °C on the tt
process, 0.09 ns outside. A trim made at the temperature itself chooses a code
inside the range at −20 °C and 85 °C on the tt process. The specification asks
for the window after a trim at the corner itself, which every corner meets, and
asks only that this drift be reported.

Limits of the record
--------------------

The kit does not model the thin-oxide spread of its MOS capacitors, and the
shaper's time constants rest on MOS capacitors. The spread before trim at
ss_cold and ff_hot is therefore smaller in simulation than the process spread
that the kit declares, by up to its thin-oxide spread of +3.7/−3.6 %. The
record covers the three corners of the specification. The crossings of
process, supply, temperature and passives, where the trim misses the window at
three of them, are recorded in the document Crossings.
