Interpolator INL with one period a code
=======================================

To bring the interp bench nearer its CPU share, a deck was built that held each code for one period, give or take one LSB, and read only the first edge after each change. The control block placed the code changes from the phase of ``out`` at the end of its last lock read, and its lock reads ran 5 periods instead of 7. It cut the bench to about 14 CPU minutes a corner, but its figures moved away from those of the two-period sweep on the same netlists (transistors).

.. list-table::
   :header-rows: 1

   * - Corner and lead of the change
     - inl_lsb
     - max_step_lsb
     - sweep_gap_lsb
     - Runs (one period, two periods)
   * - tt, 170 ps
     - 0.7281 (0.604)
     - 1.293 (1.351)
     - 1.021 (0.5519)
     - build/interp_cut_tt, build/interp_base_tt
   * - tt, 160 ps
     - 0.6808 (0.604)
     - 1.283 (1.351)
     - 0.9743 (0.5519)
     - build/interp_cut160_tt, build/interp_base_tt
   * - ss, 160 ps
     - 1.077 (0.9122)
     - 1.357 (1.764)
     - 1.452 (1.034)
     - build/interp_cut160_ss, build/interp_base_ss
   * - ff, 160 ps
     - 0.7217 (0.6976)
     - 1.414 (1.398)
     - 0.7079 (0.3988)
     - build/interp_cut160_ff, build/interp_base_ff

Each cell gives the one-period figure and, in parentheses, the two-period figure.

The agreement required of a shorter deck is 0.1 LSB in INL.

Cause
-----

The pi's self-biased output stage settles with a time constant of about 4.5 periods, and a faster sweep leaves it further behind in the direction of travel, so the up and down sweeps move apart and each step is read before it has fully developed. The INL rises and the largest step falls. The figure also depends on where the read edge lies, because the phase read before the sweep comes 8.5 ps (tt) and 14 ps (ss) before the settled phase while the same stage is still settling. Moving the changes from 170 ps to 160 ps ahead of the edge moved the INL at tt by 0.05 LSB.

Fix
---

None was kept. A smaller largest step from a less settled read would have eased the pi_max_step row, so the bench keeps two periods a code and its 7-period lock reads.
