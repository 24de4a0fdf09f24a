Simulation time
===============

The plan estimated CPU time for one thread with no measurement behind it. The figures below were measured on this machine (one ngspice thread a run, BSIM-CMG through OSDI).

Device evaluation
-----------------

A chain of 200 inverters (400 BSIM-CMG instances) ran 2 ns at tt with a 1 ps maximum step. ngspice reported 7080 Newton iterations over 2128 time points and 21.4 s of device load time, which is 7.6 us for one evaluation of one device instance. A time point of the whole DLL costs about three iterations, so every device instance adds about 23 us of CPU to each picosecond of a transient at a 1 ps step.

Bench times
-----------

CPU minutes a corner, from ``signoff sim`` of each bench on this machine with several runs at once. Every ngspice process runs one thread, and the line and model benches run up to four of them at once.

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU, one corner
     - Notes
   * - lock, lock47
     - about 34 min
     - 9 or 10 preset reads of about 1 min each, then the lock run; the runs of build/s4 lasted 55 ns (33.8 to 35.4 min), and the bench now stops at 47 ns, about 4 min less
   * - line
     - 23 min
     - the whole product on every tap, 2 ps ceiling, four sessions of two bands at once (6.3 min of wall time at tt, build/h_par/line_tt)
   * - order
     - about 28 min
     - the whole product, three runs
   * - interp
     - 21 to 23 min
     - the line bench's product deck
   * - model
     - 25 to 27 min
     - the whole-product line sweep in eight single-band parts beside the rx and dcc, pump and force runs, at most four at once (8.7 min of wall time at tt, build/h_par/model_tt8)
   * - pfdcp
     - 12 to 13 min
     -
   * - rx
     - 3 to 5 min
     - three quarters of it the dcc deck
   * - cosim, div8, logic, reset
     - 4 min or less each
     -

The lock bench took 55 to 59 CPU minutes a corner while its logic went through the register writes, RESET and START on the divider's clock, with the release at 64 ns. Since the wrapper runs those on a bench clock, the release comes at about 17 ns (loop notes). The sum is about 450 CPU minutes for a whole ``signoff run`` with lock47, and the filter fault adds the model bench at every corner, about 80 more.

signoff queues the benches in the order of their rows, and lock47's row is the project's own, which comes after the specification's. With 8 workers lock47 would start when the tenth bench ends and finish last, so ``make test`` runs signoff with 18 workers, which starts every bench of the specification's rows and lock47 together.

CI run
------

``.ci/run`` on a fresh clone of commit a60a6b8 with an empty HOME took 98 minutes of wall time on this machine (8 cores): installing its Python packages, building the netlists and the RTL, 434 unit tests, then ``signoff run -j 18``, which ended in SIGNOFF OPEN lulvane (not signed off): 1 passed; open: spec, goals; not applicable: lock, logic, liberty, arcs, reference, rebuilt. The spec check took 4642 s (77 minutes) and passed 47 of 59 items, every failing item on the pending list, and the faults check took 1160 (both faults caught, the filter fault after a rerun of the model bench at every corner) s. The wall minutes of each bench in that run, from its run folder's first and last file, were as follows, with the CPU minutes that the lock, line and model benches print.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
   * - cosim
     - 3.6
     - 3.6
     - 3.2
   * - div8
     - 2.4
     - 1.8
     - 1.8
   * - interp
     - 68.2
     - 71.6
     - 69.5
   * - line
     - 40.7 (31.4 CPU)
     - 59.4 (56.3 CPU)
     - 39.2 (30.8 CPU)
   * - lock
     - 74.5 (28.7 CPU)
     - 75.4 (29.5 CPU)
     - 77.4 (31.5 CPU)
   * - lock47
     - 76.1 (30.2 CPU)
     -
     -
   * - logic
     - 16.3
     -
     -
   * - model
     - 44.2 (32.5 CPU)
     - 60.9 (51.3 CPU)
     - 43.6 (32.3 CPU)
   * - order
     - 61.6
     - 62.1
     - 62.3
   * - pfdcp
     - 55.4
     - 45.3
     - 26.7
   * - reset
     - 0.0
     -
     -
   * - rx
     - 15.7
     - 13.8
     - 14.6

With 18 workers every bench of the first wave started at once, about 36 ngspice processes on 8 cores, so each ran at a fraction of a core and took more CPU than alone (the line and model benches at ss 56 and 51 CPU minutes against 23 and 27 at tt alone). The lock runs' reads took about 5 minutes each, their lock runs started about 50 minutes in, and the four lock runs ended last, at about 77 minutes, as the only processes left. The CI time is under the two-hour limit by about 22 minutes and far over the 30-minute aim, which stays on the pending list (cpu_time).

Two earlier fresh-clone runs of this revision were stopped: one of commit e98a381, whose lock bias and pump operating points failed with KLU in signoff's header, and one of commit f9c9025, whose lock runs found no logic image in a folder with capitals in its name (failure notes on the step ceilings and on the lock run's logic image).
