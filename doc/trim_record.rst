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
``doc/trim_sweep.csv`` and the plot below from that run. The run took 6 min 36 s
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
     - 93.87
     - 98.14
     - 89.73
   * - 1
     - 97.51
     - 101.97
     - 93.09
   * - 2
     - 101.06
     - 105.76
     - 96.37
   * - 3 (mid)
     - 104.69
     - 109.58
     - 99.70
   * - 4
     - 108.32
     - 113.55
     - 103.02
   * - 5
     - 111.93
     - 117.36
     - 106.33
   * - 6
     - 115.47
     - 121.16
     - 109.57
   * - 7
     - 119.06
     - 124.97
     - 112.86
   * - Largest step
     - 3.88 %
     - 3.90 %
     - 3.74 %

The peaking time rises with the code at every corner, and no step exceeds
3.9 %, against the limit of 6 %. The largest step is the first one, from code 0
to code 1, at every corner. Code 7 reads 1.26 to 1.27 times code 0. Before trim,
mid code 3 spreads from 99.70 ns at ff_hot to 109.58 ns at ss_cold, 4.8 % below
and 4.7 % above 104.69 ns at tt. Note that the mid code lies 4.7 ns above
the 100 ns target at tt, so the range is not centred on the target. tt trims to
code 2, and ss_cold to code 0, the fastest code.

The peak of the 10 fC pulse rises with the code at every corner, by 2.2 % at
ss_cold, 3.9 % at tt and 5.6 % at ff_hot from code 0 to code 7, and no step
between neighbouring codes is negative (the smallest is 0.27 mV, at ss_cold):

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
     - 149.69
     - 150.85
     - 151.81
     - 152.74
     - 153.40
     - 154.20
     - 154.87
     - 155.53
   * - ss_cold
     - 164.09
     - 164.66
     - 165.38
     - 165.81
     - 166.62
     - 166.95
     - 167.41
     - 167.68
   * - ff_hot
     - 133.09
     - 134.55
     - 135.72
     - 136.94
     - 137.71
     - 138.77
     - 139.60
     - 140.53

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
     - 2
     - 101.06
     - yes
   * - ss_cold
     - 0
     - 98.14
     - yes
   * - ff_hot
     - 3
     - 99.70
     - yes

At ss_cold the trim lands on the end of the range. Code 0 reads 98.14 ns,
3.14 ns inside the window, and the next code up, code 1, reads 101.97 ns. If
every code moved by the same factor, the range would still reach the window for
a channel 7.0 % slower than ss_cold (code 0 at 98.14 ns) or 15.8 % faster than
ff_hot (code 7 at 112.86 ns), so the margin at the slow end is less than half
the margin at the fast end.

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
     - 2
     - 101.06
     - 101.06
     - 0
   * - ss_cold (−20 °C)
     - 0
     - 103.37
     - 98.14
     - −5.23
   * - ff_hot (85 °C)
     - 5
     - 100.33
     - 106.33
     - +6.00

The second definition keeps the tt process and 1.8 V and applies the code
chosen at tt (code 2) at −20 °C and 85 °C. It comes from ``signoff sim
records/records.toml trim_sweep --corner tt --at temp=-20,85 --samples 0 -j 2
--out build/trim_sweep_temp`` on the same netlists:

.. list-table:: Code 2 of the tt trim at other temperatures, tt process, 1.8 V, extracted CSA core, schematic shaper
   :header-rows: 1

   * - Temperature
     - Peaking time at code 2 (ns)
     - Drift (ns)
     - Code a trim there would choose
   * - 27 °C
     - 101.06
     - 0
     - 2 (101.06 ns)
   * - −20 °C
     - 96.44
     - −4.63
     - 3 (100.10 ns)
   * - 85 °C
     - 107.43
     - +6.37
     - 0 (100.11 ns)

Both definitions give −4.6 to −5.2 ns from 27 °C to −20 °C and +6.0 to
+6.4 ns from 27 °C to 85 °C, about +0.1 %/K (−0.098 and −0.111 ns/K to the cold
end, +0.103 and +0.110 ns/K to the hot end). The body of res_high_po
(+514 ppm/K in the kit's model) accounts for about 3 % of the 6.0 to 6.3 % from
27 °C to 85 °C. The rest was not split between the MOS capacitors and the
amplifiers in this record. A trim made at 27 °C therefore does not hold the 95
to 105 ns window at the hot end: the channel reads 106.3 ns at ff_hot and
107.4 ns at 85 °C on the tt process. At the cold end it holds at −20 °C on the
tt process (96.4 ns) and at ss_cold (98.1 ns). A trim made at 85 °C on the tt
process chooses code 0, the end of the range. The specification asks for
the window after a trim at the corner itself, which every corner meets, and
asks only that this drift be reported.

Limits of the record
--------------------

The kit does not model the thin-oxide spread of its MOS capacitors, and the
shaper's time constants rest on MOS capacitors. The spread before trim at
ss_cold and ff_hot is therefore smaller in simulation than the process spread
that the kit declares, by up to its thin-oxide spread of +3.7/−3.6 %. The record covers the three corners
of the specification. The crossings of process, supply, temperature and
passives, where the trim misses the window at two of them, are recorded in
the document Crossings.
