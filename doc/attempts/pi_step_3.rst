pi_step, attempt 3: smaller end units
=====================================

Change
------

With attempt 2 in place, the two end units of the interpolator (units 0 and 7, the first and last to move in every segment) were reduced from 3 fins to 2 fins. With six periods a code, the step into a new segment had been 1.13 to 1.28 LSB against 0.83 to 1.06 LSB inside a segment, so the unit that empties a side moved the edge further than any other.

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
   * - attempt 3 (with attempt 2)
     - 1.284
     - 1.15
     - 46.5

The change was kept. The step into a new segment fell to 0.76 to 0.99 LSB, and the steps above 1 LSB that remain lie inside the segments. The 64 steps of a sweep add up to one period, so their mean is exactly 1 LSB, and a largest step of at most 1 LSB needs every step to be exactly 1 LSB.
