Simulation time
===============

The plan estimated CPU time for one thread with no measurement behind it. The figures below were measured on this machine (one ngspice thread a run, BSIM-CMG through OSDI).

Device evaluation
-----------------

A chain of 200 inverters (400 BSIM-CMG instances) ran 2 ns at tt with a 1 ps maximum step. ngspice reported 7080 Newton iterations over 2128 time points and 21.4 s of device load time, which is 7.6 us for one evaluation of one device instance. A time point of the whole DLL costs about three iterations, so every device instance adds about 23 us of CPU to each picosecond of a transient at a 1 ps step.

Bench times
-----------

Every bench prints cpu_min, the CPU minutes of its own simulations: the ngspice process of a deck, read from /proc at the end of its control block (ngspice's rusage gives wall-clock time here), and the waited-for child processes of a command bench. The table gives each bench's share of CPU minutes a corner from the Benches table of the architecture, and what each printed in the CI run below (fresh clone of commit 44e6e0b, ``signoff run -j 8``, one ngspice thread a process).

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
     - 24.2
     - 24.1
     - 24.8
     - command: at most six preset reads, the receiver settled first, release at 3.0 ns, stop 150 cycles later
   * - lock47
     - 15
     - 22.5
     -
     -
     - the same at 47% duty, tt
   * - line
     - 4
     - 10.0
     - 13.2
     - 11.1
     - plain deck and post script, levels read back to back in stepped transients
   * - order
     - 4
     - 10.5
     - 14.2
     - 10.5
     - plain deck and post script, search in the deck's control block
   * - pfdcp
     - 3
     - 3.0
     - 3.4
     - 3.5
     - plain deck and post script
   * - rx
     - 4 with div8 and cosim
     - 2.8
     - 2.9
     - 3.5
     - command on the product's clkin and dcc, four decks
   * - div8
     -
     - 0.5
     - 0.4
     - 0.6
     - plain deck
   * - cosim
     -
     - 1.6
     - 1.8
     - 1.5
     - plain deck
   * - interp
     - 4
     - 21.5
     - 25.4
     - 23.3
     - plain deck and post script, every code up and down
   * - model
     - 5
     - 5.7
     - 6.1
     - 7.2
     - command on the product's cells, one ngspice process at a time
   * - logic
     - 5
     - 1.8
     -
     -
     - cocotb on Icarus, tt only
   * - reset
     - 1
     - 0.0
     -
     -
     - Icarus, tt only

The benches printed 281.7 CPU minutes in all, and the faults 22.2 (the model bench at every corner for the filter fault, 5.6, 5.5 and 7.6, and the logic bench once for the order-bit fault, 3.5). That is about 304 CPU minutes against the architecture's 240, from about 350 in the previous CI run. The lock, line, order, interp, model, pfdcp and rx benches are over their shares, and the run is over the architecture's 240 CPU minutes (pending cpu_time). Against the previous CI run (commit ff33796) line fell from 14 to 23 to 10 to 13 minutes a corner, order from 13 to 16 to 10 to 14, pfdcp from 5 to 3.0 to 3.5, and rx from 5 to 3. The taps now carry the dcc's buffers and a second interpolator, so a nanosecond of the loaded line costs more than before, and the lock and interp benches did not fall. The lock bench's time is set by its 33 ns run at a 2 ps ceiling, since the product deck aborts at ff above 2 ps and the ss run needs about 145 cycles after the release (failure notes on the step ceiling and the lock run's stop). The interp deck reads all 64 codes both ways, at least 128 periods of the loaded line, which costs about 20 s of analysis a nanosecond, so its share of 4 minutes would buy about 11 ns (interpolator notes, Bench cost).

CI run
------

``.ci/run`` on a fresh clone of commit 44e6e0b with an empty HOME and CI=true took 3364 s (56 minutes) of wall time on this machine (8 cores): installing its Python packages, building the netlists and the RTL, 519 unit tests, then ``signoff run -j 8``, which ended in SIGNOFF OPEN lulvane (not signed off): 2 passed; open: spec, goals; not applicable: logic, liberty, arcs, reference, rebuilt. The spec check took 2823 s and passed 47 of 62 items, every failing item on the pending list. The faults check took 462 s and caught both faults. The previous CI run (commit ff33796) took 61 minutes.

signoff queues the benches in the order of their rows, so lock47, whose row is the project's own, starts late. In this run it started about 24 minutes into the spec check and ended at about 47 minutes, last of the spec check, and the faults ran after it. A first run of this revision (commit 00a37a1) was stopped after about 40 minutes, once its line deck at ff had found no operating point (failure note "Stepped line deck without an operating point at ff").
