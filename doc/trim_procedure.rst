Trim procedure
==============

The trim procedure picks the code that brings one channel's peaking time
closest to 100 ns. You run it as one command for one channel at one corner,
either inside the sign-off or outside it::

    signoff sim signoff/angcsa.toml trim --corner tt
    python3 benches/trim.py --local --corner tt

Inside the sign-off the channel is the sign-off's netlist (the extracted CSA
core and the schematic of every other block), and signoff judges the
``peaking_time`` row on the printed figure. Outside it, the command writes its
own model header from the kit for the corner you name (tt, ss_cold, ff_hot or
one of the crossings) and simulates the schematic of every block, the CSA core
too. ``--workdir`` sets the local run folder, which is otherwise
``build/local/CORNER_PID``.

The command runs these steps, and simulates each code at most once at each
temperature:

1. Inject 10 fC through the 5 pF detector model at mid code 3 and measure the
   peaking time, from the centroid of the charge pulse to the interpolated
   peak of outp − outn.
2. Predict the code from that time and the nominal leg ratios. Each code adds
   5.0 % of the code-0 legs, and 20 ns of the peaking time is taken as
   unscaled.
3. Simulate the predicted code and its two neighbours, and walk on while a
   neighbour is closer to 100 ns, so that the choice ends between two worse
   neighbours. A tie goes to the lower code.
4. Simulate codes 0 and 7 for the spread before trim.
5. At a corner away from 27 °C, trim again at 27 °C with the corner's own
   process, supply and passives, and simulate that code at the corner's
   temperature for the drift.
6. Check that the chosen code is the best of every code simulated, and that
   the peaking time rises with the code over all of them.

With ``--sweep`` the command simulates all eight codes first and also prints
each code's peaking time and peak. ``make trim-sweep`` runs it at the three
corners, as the document Trim record describes.

While it runs, the command prints each step, each code it simulates with its
peak, peaking time and run time, the prediction, the choice and its
confirmation on standard error. Inside the sign-off that log goes to
``build/signoff/angcsa.sim.trim/spec/trim/CORNER/command.log``, and each code's
deck, ngspice log and raw file stay in ``trim_codeN`` beside it (``room/`` for the
27 °C trim). A trim at tt logs::

    step: trim from mid code 3
    simulating code 3 at 27 C (trim)
    code 3 at 27 C: peak 162.48 mV at 99.378 ns (28 s)
    predicted code 3 at 99.378 ns from mid code 3 at 99.378 ns
    ...
    chose code 3 at 99.378 ns from codes [2, 3, 4]
    confirmed: no neighbour is closer to 100 ns (code 2 at 95.972 ns, code 4 at 102.788 ns)
    ...
    TRIMMED: code 3 gives 99.378 ns, inside 95 to 105 ns (114 s in all)

The last line is the verdict. A code that misses the 95 to 105 ns window ends
the log with ``WINDOW MISSED: the best code N gives T ns, outside 95 to 105 ns``,
and a failed measurement with ``trim FAILED:`` and its reason on one line. The
figures go to standard output as ``name = number``, and ``signoff sim`` prints
them with the row:

.. list-table::
   :header-rows: 1

   * - Figure
     - Meaning
   * - ``tpeak_ns``
     - peaking time at the chosen code (ns), judged by the ``peaking_time`` row
   * - ``tpeak_mid_ns``
     - peaking time at mid code 3 (ns)
   * - ``code``
     - chosen code
   * - ``in_window``
     - 1 when ``tpeak_ns`` lies in 95 to 105 ns, else 0
   * - ``tpeak_code0_ns``, ``tpeak_code7_ns``
     - peaking time at the ends of the range (ns)
   * - ``code_27c``
     - code of a trim at 27 °C with the corner's process, supply and passives
   * - ``tpeak_27c_ns``
     - peaking time of that trim at 27 °C (ns)
   * - ``tpeak_27c_code_ns``
     - peaking time of that code at the corner's temperature (ns)
   * - ``drift_27c_ns``
     - ``tpeak_27c_code_ns`` − ``tpeak_27c_ns`` (ns)
   * - ``tpeak_codeN_ns``, ``peak_codeN_mv``, ``step_max_pct``
     - with ``--sweep``: every code's peaking time and peak (mV), and the largest step between neighbouring codes (%)

The exit code tells you the outcome:

.. list-table::
   :header-rows: 1

   * - Exit code
     - Meaning
   * - 0
     - trimmed inside the window; inside the sign-off also a window miss, with its figures printed
   * - 1
     - a measurement failed and no figure is printed
   * - 2
     - the command line is wrong
   * - 3
     - with ``--local`` only: the best code misses the window, and its figures are printed

A window miss exits with 0 inside the sign-off, because the ``peaking_time``
row must receive the figure to judge it, and signoff takes a non-zero exit
for a failed simulation. Outside the sign-off the command itself is the verdict,
so a miss exits with 3. For example, ``python3 benches/trim.py --local
--corner ff_hot_rc_high`` (schematic) ends with ``WINDOW MISSED: the best code 0
gives 107.145 ns, outside 95 to 105 ns`` and exits with 3. A measurement fails, with exit code 1, when ngspice
exits non-zero or logs an error (for example a time step too small or an
unknown subcircuit), when a raw file is missing, cut short or garbled, when
the run's temperature is not the corner's, when the waveform is not finite,
when the peak has the wrong sign (outp below outn), when the peak lies at
either end of the 600 ns record after the hit, when the baseline drifts by more than 1 % of the
peak before the hit, or when the peaking time does not rise with the code.
The trim alone sees the last fault only between the codes it simulates, and
``--sweep`` sees it between every pair of codes.

Each code took 15 to 28 s on the extracted CSA core in the sign-off run, on
a machine shared with other runs. The trim at tt simulated five codes in
114 s, and the trims at ss_cold and ff_hot, which add the 27 °C trim, took
184 s and 176 s. Outside the sign-off, ``python3 benches/trim.py --local
--corner tt`` took 73 s on the schematic and chose code 4 at 101.26 ns, against
code 3 at 99.38 ns on the extracted core, so quote figures from the sign-off's
run.
