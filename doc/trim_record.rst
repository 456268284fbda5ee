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
``doc/trim_sweep.csv`` and the plot below from that run. The simulation took 4 min 24 s
on two cores.

.. figure:: trim_sweep.png

   Peaking time against code at tt, ss_cold and ff_hot, 10 fC, from ``make
   trim-sweep``, extracted CSA core and schematic shaper. The circle marks the
   code chosen at that corner and the cross the code of a 27 °C trim with the
   corner's own process and supply, where the two differ.

.. list-table:: Peaking time (ns), ``make trim-sweep``, extracted CSA core
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ff_hot
   * - 0
     - 89.51
     - 93.88
     - 85.22
   * - 1
     - 93.24
     - 97.92
     - 88.60
   * - 2
     - 97.20
     - 102.19
     - 92.18
   * - 3 (mid)
     - 100.90
     - 106.21
     - 95.52
   * - 4
     - 105.16
     - 110.84
     - 99.40
   * - 5
     - 108.85
     - 114.85
     - 102.71
   * - 6
     - 112.80
     - 119.15
     - 106.28
   * - 7
     - 116.45
     - 123.12
     - 109.55
   * - Largest step
     - 4.24 %
     - 4.36 %
     - 4.07 %

The peaking time rises with the code at every corner, and no step exceeds
4.4 %, against the limit of 6 %. Code 7 reads 1.29 to 1.31 times code 0. Before trim, mid code 3 spreads from 95.52 ns at ff_hot to 106.21 ns
at ss_cold, 5.3 % either side of 100.9 ns at tt.

The peak of the 10 fC pulse rises by 3 to 5 % from code 0 to code 7 and dips
once, by 0.2 to 0.5 %, at the step from code 3 to code 4 (011 to 100), where
all three switches change:

.. list-table:: Peak of outp − outn (mV), 10 fC, ``make trim-sweep``, extracted CSA core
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
     - 147.07
     - 148.76
     - 149.47
     - 150.80
     - 150.18
     - 151.43
     - 151.81
     - 152.87
   * - ss_cold
     - 158.42
     - 160.01
     - 160.61
     - 161.87
     - 161.03
     - 162.24
     - 162.53
     - 163.52
   * - ff_hot
     - 133.09
     - 134.83
     - 135.71
     - 137.13
     - 136.85
     - 138.15
     - 138.67
     - 139.79

Chosen code at each corner
--------------------------

The trim chooses these codes in the same run, and the sign-off's own trim bench
(``signoff sim signoff/angcsa.toml trim --corner tt,ss_cold,ff_hot -j 2``)
chose the same codes with the same peaking times:

.. list-table:: Trim at each corner, ``make trim-sweep``, extracted CSA core
   :header-rows: 1

   * - Corner
     - Chosen code
     - Peaking time (ns)
     - In 95 to 105 ns
   * - tt
     - 3
     - 100.90
     - yes
   * - ss_cold
     - 1
     - 97.92
     - yes
   * - ff_hot
     - 4
     - 99.40
     - yes

At ss_cold the next code up, code 2, reads 102.19 ns, 2.19 ns from the target
against 2.08 ns for code 1. If every code moved by the same factor, the range
would still reach the window for a channel 11.8 % slower than ss_cold (code 0
at 93.88 ns) or 13.3 % faster than ff_hot (code 7 at 109.55 ns).

Drift of a trim made at 27 °C
-----------------------------

A channel is trimmed once, at room temperature, and then runs at another.
The figures in the first table use the bench's own definition: the trim runs
at 27 °C with the corner's process, supply and passives, and its code is then
simulated at the corner's temperature. At tt the two are the same run, so the
drift there is zero by definition.

.. list-table:: 27 °C trim with the corner's process and supply, ``make trim-sweep``, extracted CSA core
   :header-rows: 1

   * - Corner
     - Code of the 27 °C trim
     - Peaking time at 27 °C (ns)
     - Same code at the corner's temperature (ns)
     - Drift (ns)
   * - tt (27 °C)
     - 3
     - 100.90
     - 100.90
     - 0
   * - ss_cold (−20 °C)
     - 0
     - 98.42
     - 93.88
     - −4.54
   * - ff_hot (85 °C)
     - 6
     - 100.62
     - 106.28
     - +5.66

The second definition keeps the tt process and 1.8 V and applies the code
chosen at tt (code 3) at −20 °C and 85 °C. It comes from ``signoff sim
records/records.toml trim_sweep --corner tt --at temp=-20,85 --samples 0 -j 2``
on the same netlists:

.. list-table:: Code 3 of the tt trim at other temperatures, tt process, 1.8 V, extracted CSA core
   :header-rows: 1

   * - Temperature
     - Peaking time at code 3 (ns)
     - Drift (ns)
     - Code a trim there would choose
   * - 27 °C
     - 100.90
     - 0
     - 3 (100.90 ns)
   * - −20 °C
     - 96.75
     - −4.15
     - 4 (100.91 ns)
   * - 85 °C
     - 106.74
     - +5.85
     - 1 (98.91 ns)

Both definitions give −4.2 to −4.5 ns from 27 °C to −20 °C and +5.7 to
+5.8 ns from 27 °C to 85 °C, about +0.1 %/K. The body of res_high_po
(+514 ppm/K in the kit's model) accounts for about 3 % of the 5.8 % from
27 °C to 85 °C. The rest was not split between the MOS capacitors and the
amplifiers in this record. A trim made at 27 °C
therefore does not hold the 95 to 105 ns window at the hot end: the channel
reads 106.3 ns at ff_hot and 106.7 ns at 85 °C on the tt process. At the cold
end it holds at −20 °C on the tt process (96.7 ns) and misses at ss_cold
(93.9 ns). The specification asks for the window after a trim at the corner
itself, which every corner meets, and asks only that this drift be reported.

Limits of the record
--------------------

The kit does not model the thin-oxide spread of its MOS capacitors, and the
shaper's time constants rest on MOS capacitors. The spread before trim at
ss_cold and ff_hot is therefore smaller in simulation than the process spread
that the kit declares, by up to its thin-oxide spread of +3.7/−3.6 %. The record covers the three corners
of the specification. The crossings of process, supply, temperature and
passives, where the trim misses the window at one of them, are recorded in
the document Crossings.
