Simulation time
===============

The plan estimated CPU time for one thread with no measurement behind it. The figures below were measured on this machine (one ngspice thread a run, BSIM-CMG through OSDI).

Device evaluation
-----------------

A chain of 200 inverters (400 BSIM-CMG instances) ran 2 ns at tt with a 1 ps maximum step. ngspice reported 7080 Newton iterations over 2128 time points and 21.4 s of device load time, which is 7.6 us for one evaluation of one device instance. A time point of the whole DLL costs about three iterations, so every device instance adds about 23 us of CPU to each picosecond of a transient at a 1 ps step.

Bench times
-----------

Single-thread CPU minutes a corner, from ``signoff sim`` of each bench on this machine with several runs at once:

.. list-table::
   :header-rows: 1

   * - Bench
     - CPU, one corner
     - Notes
   * - lock, lock47
     - 54 to 59 min
     - 9 or 10 preset reads of about 1 min and a 100 ns run; the release comes 62 to 64 ns into the run
   * - line
     - 20 to 27 min
     - the whole product on every tap, 2 ps ceiling; since the detector outputs carry the logic's inputs, no point needs a rerun at 1 ps
   * - order
     - about 28 min
     - the whole product, three runs
   * - interp
     - 21 to 23 min
     - the line bench's product deck
   * - model
     - about 25 min
     - half of it the whole-product line sweep, a fifth the pump sweeps, a fifth the dcc runs
   * - pfdcp
     - 12 to 13 min
     -
   * - rx
     - 3 to 5 min
     - three quarters of it the dcc deck
   * - cosim, div8, logic, reset
     - 2 min or less each
     -

The sum is about 540 CPU minutes for a whole ``signoff run`` without lock47, and about 600 with it. signoff queues the benches in the order of their rows, and lock47's row is the project's own, which comes after the specification's, so in a run with signoff's own number of workers lock47 would start about 50 minutes in and end past CI's limit. The faults check reruns only the logic bench for the order-bit fault, because the filter fault reruns the model bench at every corner and is planted only at a release.

CI run
------

``.ci/run`` on a fresh clone of commit 61b0950 with an empty HOME took 111 minutes of wall time on this machine (8 cores): installing its Python packages, building the netlists and the RTL, 417 unit tests, then ``signoff run -j 18``, which ended in SIGNOFF OPEN lulvane (not signed off): 1 passed; open: spec, goals; not applicable: lock, logic, liberty, arcs, reference, rebuilt. The wall minutes of each bench in that run, from its run folder's first and last file, were as follows. Three single-bench runs of this session (line at tt and ff, model at ff) shared the machine for its first 20 minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff


The spec check took 6410 s of it and the faults check 186 s. With 18 workers on 8 cores every bench ran at a fraction of a core, and the four lock runs, which started first, ended last at about 107 minutes. That is inside the two-hour limit by too little, so the commit after this run moved lock47 back to ``make lock47`` (``benches/long.toml``) and ``make test`` back to signoff's own number of workers. That configuration is the one the previous landing's CI ran in 64 minutes, with three lock runs. It was not run whole again in this session.

