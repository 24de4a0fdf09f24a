Simulation time
===============

The plan estimated CPU time for one thread with no measurement behind it. The figures below were measured on this machine (one ngspice thread a run, BSIM-CMG through OSDI).

Device evaluation
-----------------

A chain of 200 inverters (400 BSIM-CMG instances) ran 2 ns at tt with a 1 ps maximum step. ngspice reported 7080 Newton iterations over 2128 time points and 21.4 s of device load time, which is 7.6 us for one evaluation of one device instance. A time point of the whole DLL costs about three iterations, so every device instance adds about 23 us of CPU to each picosecond of a transient at a 1 ps step.

Bench times
-----------

The wall times are those of the first whole ``signoff run`` here, with every bench and corner sharing the eight cores, read from the run folders. The single-thread CPU times were measured alone with ``signoff sim``.

.. list-table::
   :header-rows: 1

   * - Bench
     - Plan (CPU, one corner)
     - Measured alone (CPU, tt)
     - Wall time in the whole run (tt / ss / ff)
   * - lock (36 ns of the whole DLL, 1 ps step)
     - 15 min
     - 17.9 min
     - 17.2 min for the 28 ns version at tt; ss and ff did not run (configuration error since fixed)
   * - line
     - 8 min
     - 7.4 min
     - 13.5 / 9.7 / 13.6 min
   * - order
     - 3 min
     - 1.8 min
     - 2.4 / 0.7 / 2.8 min (ss stopped early with an error)
   * - interp
     - 6 min
     - about 10 min
     - 9.5 / 11.1 / 1.2 min (ff stopped early with an error)
   * - pfdcp (not in the plan)
     - none
     - about 4 min
     - 2.8 / 2.5 / 2.6 min
   * - rx (not in the plan)
     - none
     - about 1 min
     - 0.8 / 0.9 / 0.9 min
   * - cosim (not in the plan)
     - none
     - 2.7 min
     - 11.4 / 11.8 / 12.4 min
   * - reset
     - part of 12 min for the logic benches
     - seconds
     - seconds

The whole run took 17.2 min of wall time and 92 min of CPU. The lock run is the longest bench, and with three corners in parallel it sets the wall time of CI. The cosimulation smoke deck ran about four times slower in the whole run than alone; the cause was not investigated. The model, compare, mismatch and flow benches are not built, so the plan's total of 290 CPU minutes could not be checked yet.

The CI run of commit 2351ba5 on a fresh clone, with the lock bench at 36 ns at all three corners, spent 1544 s (25.7 min) in the spec check, which the three lock runs set.
