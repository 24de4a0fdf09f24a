pi_step, attempt 1: output self-bias resistors
==============================================

Change
------

The feedback resistors that hold the interpolator's first output inverters at their trip point were raised from 400 kohm to 2 Mohm, to reduce the difference between the up and the down sweep.

Run
---

The interpolator alone at tt on eight inverter-driven taps (the interp bench's former ``--taps inverters`` deck), transistors on the schematic netlist, with a short sweep of codes 0 to 24 and back at two periods a code. Before the change this sweep gave the full sweep's largest step of 1.405 LSB. The run folder was not recorded.

Figure
------

.. list-table::
   :header-rows: 1

   * - Design
     - max_step_lsb
     - largest held step, up sweep (LSB)
     - sum_edge_ps
   * - before (2 fF summing capacitors, eight 3-fin units)
     - 1.405
     - 1.24
     - 35.4
   * - attempt 1
     - 1.408
     - 1.19
     - 35.1

The largest step did not move, and the first codes started 4 LSB off because the output inverters then took several nanoseconds to settle after start-up. The change was dropped.
