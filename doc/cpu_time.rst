Simulation time
===============

The plan estimated CPU time for one thread with no measurement behind it. The figures below were measured on this machine (one ngspice thread a run, BSIM-CMG through OSDI).

Device evaluation
-----------------

A chain of 200 inverters (400 BSIM-CMG instances) ran 2 ns at tt with a 1 ps maximum step. ngspice reported 7080 Newton iterations over 2128 time points and 21.4 s of device load time, which is 7.6 us for one evaluation of one device instance. A time point of the whole DLL costs about three iterations, so every device instance adds about 23 us of CPU to each picosecond of a transient at a 1 ps step.

Bench times
-----------

Every bench prints cpu_min, the CPU minutes of its own simulations, except the logic bench and the reset test, which print none yet. The table gives each bench's share of CPU minutes a corner from the Benches table of the architecture, and what each printed in the CI run below (fresh clone of commit ff33796, ``signoff run -j 8``, one ngspice thread a process). Wall minutes are those of each run folder, from its first to its last file.

.. list-table::
   :header-rows: 1

   * - Bench
     - Share
     - tt
     - ss
     - ff
     - Form
   * - lock
     - 15
     - 22.9
     - 23.4
     - 23.7
     - command: at most six preset reads, release at 3.0 ns, stop 160 cycles later (35 ns)
   * - lock47
     - 15
     - 23.1
     -
     -
     - the same at 47% duty
   * - line
     - 4
     - 14.4
     - 23.2
     - 15.0
     - plain deck and post script, 23 settled reads on the loaded line
   * - order
     - 4
     - 13.3
     - 16.0
     - 13.6
     - command on the loaded line with the product's divider
   * - pfdcp
     - 3
     - 4.9
     - 5.0
     - 5.1
     - plain deck and post script
   * - rx, div8, cosim
     - 4 together
     - 5.0, 0.8, 1.8
     - 4.7, 0.7, 1.7
     - 5.2, 0.7, 1.8
     - rx a command, div8 and cosim plain decks
   * - interp
     - 4
     - 24.1
     - 27.2
     - 25.9
     - plain deck and post script, every code up and down
   * - model
     - 5
     - 6.7
     - 6.6
     - 6.8
     - command on its own block decks
   * - logic, reset
     - 5, 1
     - 3.4, 0.0 (wall)
     -
     -
     - cocotb on Icarus, the reset test in Icarus

The benches printed about 326 CPU minutes in all, and the faults about 26 (the model bench at every corner for the filter fault, 6.7 to 7.0 each, and the logic bench once for the order-bit fault, 5.3 minutes of wall time). That is about 350 CPU minutes against the architecture's 240. The lock, line, order and interp benches are over their shares. The line and interp decks are not lighter per instance than the whole-product decks that they replace, because the loaded line holds every cell on a tap, and their saving comes from fewer reads. A settled read costs about 8 s of operating point and 1.6 to 1.9 ns of the loaded line at a 2 ps ceiling, and ceilings of 4 and 5 ps aborted. The lock bench's 35 ns run is set by the ss run, which starts 40 ps long from below the pump's window and settles about 80 cycles after the release. The pending list carries this as cpu_time.

CI run
------

``.ci/run`` on a fresh clone of commit ff33796 with an empty HOME and CI=true took 3689 s (61 minutes) of wall time on this machine (8 cores): installing its Python packages, building the netlists and the RTL, 473 unit tests, then ``signoff run -j 8``, which ended in SIGNOFF OPEN lulvane (not signed off): 2 passed; open: spec, goals; not applicable: logic, liberty, arcs, reference, rebuilt. The spec check took 3184 s and passed 48 of 62 items, every failing item on the pending list. The faults check took 441 s and caught both faults. The previous revision's CI run took 98 minutes with 18 workers on the same machine.

signoff queues the benches in the order of their rows, so lock47, whose row is the project's own, starts last. In this run it started about 28 minutes into the spec check, its lock run about 37 minutes in, and it ended at about 54 minutes, last of the spec check.
