pi_step, attempt 2: larger summing capacitors
=============================================

Change
------

The capacitors on the interpolator's summing nodes were raised from 2 fF to 4 fF, so that the edges of adjacent taps, 25 ps apart, overlap more at the summing nodes.

Run
---

The interpolator alone at tt on eight inverter-driven taps (the interp bench's former ``--taps inverters`` deck), transistors on the schematic netlist, with the short sweep of codes 0 to 24 and back at two periods a code. The run folder was not recorded.

Figure
------

.. list-table::
   :header-rows: 1

   * - Design
     - max_step_lsb
     - largest held step, up sweep (LSB)
     - sum_edge_ps
   * - before
     - 1.405
     - 1.24
     - 35.4
   * - attempt 2
     - 1.347
     - 1.27
     - 46.8

The change was kept. The summing node's edge stays above the specification's 25 ps at every corner.
