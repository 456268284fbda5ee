Layout
======

CSA core
--------

The CSA core is drawn by ``layout/csa_core.tcl``, a Magic script that places the
kit's device generators, and takes 257 × 317 µm. From the bottom up, the rows
hold the degeneration resistors with both sides interleaved and the replica
and bias units in the middle, two rows of folding sinks in common-centroid
groups around the replica sink, the nfet cascodes in ABBA order around their
replica, the small bias and common-mode feedback devices with the three loop
probes, the small pfets, five rows of top-source units with the two output
mirrors at mirrored places, two rows of pair cascodes and two rows of the
input pair. Each pair row holds 100 units a side in ABBA order, flipped
between rows, with two dummy fingers at each end and the well on the tail. The
two feedback networks sit at the top, mirrored about the centre line, each a
reset stack beside its Cf. Every net runs on Metal 2 along its row to a Metal 3
trunk on the left edge, where the ports are labelled. The Cf connections rise
on Metal 4 with vss lines between them. The same script also writes
``reset_stack`` alone, which every other copy of the stack in the channel uses.

``make layout`` writes the GDS to ``build/layout``, extracts it with
``signoff extract`` and merges the parallel fingers of Magic's netlist into
multiplied devices (``layout/merge_parallel.py``), which the channel's benches
simulate. ``signoff/csa_core.toml`` runs DRC, LVS and extraction on the drawn
cells and judges the core's phase margin with the drawn pole-zero networks as
its load, and the planted layout fault
``pair_drains_crossed`` must fail its LVS.

.. image:: csa_core_layout.png
   :alt: CSA core layout

Pole-zero network
-----------------

``layout/pz_network.tcl`` draws the network in four rows, each a copy of the
CSA core's feedback row: a reset stack, a Cpz unit, a mirrored unit and a
second stack. Every unit is the same kit cell as Cf in the same two
orientations, so each carries Cf's plate fringe and Cpz/Cf holds over the MIM
corner. The 4.53 µm centring unit sits above the rows in the first units'
column, with Cf's leads. The plates reach m3 trunks beside the units, with a
vss trunk between a and b, and the stacks' far ends, gates and substrate ties
reach the trunks at the left edge, where the ports are labelled. The cell
takes 26,874 µm². ``signoff/pz_network.toml`` judges Cpz against one unit with
Cf's extracted fringe, and the planted layout fault ``pz_mirrored_plate_open``
(the mirrored units' plate line left out) must fail its LVS.

.. image:: pz_network_layout.png
   :alt: pole-zero network layout

Trim resistors
--------------

``layout/trim_res.tcl`` draws one leaf for each value that the shaper uses
(``trim_res_200k``, ``trim_res_80k``, ``trim_res_54k`` and ``trim_res_40k``)
from one table of leg unit counts, unit lengths and switch fingers. Each leaf
is one array of identical res_high_po units, 0.7 µm wide: 15 base units, then
the msb, 2-lsb and lsb legs of 4, 2 and 1 units, with a dummy unit at each end
of the array. The switch of a leg of k units has 4/k equal lvt fingers, so an
on switch leaves the same share of a unit in every leg and the steps stay
binary at every corner. The switches sit above their legs and the three bit
inverters inside each leaf. Metal runs m1 vertical, m2 along the tracks and m3
across, and the ports are labelled on m2. Each leaf has its own configuration,
``signoff/trim_res_<value>.toml``, whose row judges the largest resistance step
between codes.

.. list-table::
   :header-rows: 1

   * - Leaf
     - Unit length (µm)
     - Unit (kΩ)
     - Switch finger w / l (µm)
     - Area (µm²)
   * - 200k
     - 21.87
     - 10.67
     - 0.42 / 0.55
     - 1456
   * - 80k
     - 8.08
     - 4.27
     - 0.55 / 0.26
     - 1047
   * - 54k
     - 5.09
     - 2.88
     - 0.80 / 0.26
     - 955
   * - 40k
     - 3.48
     - 2.13
     - 1.05 / 0.26
     - 909

.. image:: trim_res_layout.png
   :alt: 80k trim resistor leaf
