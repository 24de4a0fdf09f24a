Simulation time
===============

The plan estimated CPU time for one thread with no measurement behind it. The figures below were measured on this machine (one ngspice thread a run, BSIM-CMG through OSDI).

Device evaluation
-----------------

A chain of 200 inverters (400 BSIM-CMG instances) ran 2 ns at tt with a 1 ps maximum step. ngspice reported 7080 Newton iterations over 2128 time points and 21.4 s of device load time, which is 7.6 us for one evaluation of one device instance. A time point of the whole DLL costs about three iterations, so every device instance adds about 23 us of CPU to each picosecond of a transient at a 1 ps step.

Bench times
-----------

Every bench prints cpu_min, the CPU minutes of its own simulations: the ngspice process of a deck, read from /proc at the end of its control block (ngspice's rusage gives wall-clock time here), and the waited-for child processes of a command bench. The table gives each bench's share of CPU minutes a corner from the Benches table of the architecture, and what each printed in the CI run below (fresh clone of commit 954bd71, ``signoff run -j 8``, one ngspice thread a process).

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
     - 20.4
     - 21.5
     - 20.5
     - command: at most six preset reads with the static controls tied to the rails, release at 3.0 ns, stop 150 cycles later
   * - lock47
     - 15
     - 20.7
     -
     -
     - the same at 47% duty, tt
   * - line
     - 4
     - 8.5
     - 9.6
     - 9.9
     - plain deck and post script, KLU, levels read back to back in stepped transients
   * - order
     - 4
     - 10.0
     - 12.6
     - 10.0
     - plain deck and post script, the PFD, retimer and pump on the detector buffers, a probe before the lock-point run
   * - pfdcp
     - 3
     - 3.5
     - 3.8
     - 3.3
     - plain deck and post script, behavioural clock sources
   * - rx
     - 4 with div8 and cosim
     - 3.8
     - 3.2
     - 3.3
     - plain deck and post script, four circuits rebuilt in one control block
   * - div8
     -
     - 0.6
     - 0.6
     - 0.6
     - plain deck, 8.8 ns
   * - cosim
     -
     - 0.2
     - 0.2
     - 0.2
     - plain deck, kit buffers on the three timed outputs
   * - interp
     - 4
     - 21.5
     - 23.4
     - 21.0
     - plain deck and post script, band reads back to back, every code up and down
   * - model
     - 5
     - 5.0
     - 6.2
     - 7.1
     - command on the product's cells, one ngspice process at a time
   * - logic
     - 5
     - 1.4
     -
     -
     - cocotb on Icarus, tt only
   * - reset
     - 1
     - 0.0
     -
     -
     - Icarus, tt only

The benches printed 252.4 CPU minutes in all, and the faults 19.8 (the model bench at every corner for the filter fault, 5.5, 5.1 and 6.7, and the logic bench once for the order-bit fault, 2.5). That is about 272 CPU minutes against the architecture's 240, from about 304 in the previous CI run (commit 44e6e0b) and 350 in the one before. The lock, line, order, interp, model and pfdcp benches are over their shares, and rx, div8 and cosim together are within theirs at ss and ff and 0.6 minutes over at tt (pending cpu_time).

The run is held up by the cost of the loaded line, about 20 to 25 CPU seconds a nanosecond at the 2 ps ceiling, almost all of it BSIM-CMG evaluation. A 4 ps ceiling aborts at ff in every deck that was tried, looser solver tolerances do not cut the iteration count, and the taps' loads (two interpolators, obufs, samplers, detector buffers, dcc buffers) are the product's own cells, so the line cannot be made lighter. The cuts of this revision are the following.

* lock: the preset reads tie their static controls to the rails instead of through kit tie cells and buffers, a failing bias solve no longer falls back to a transient operating point, and the bench's clock to the logic stops at 4.2 ns instead of 10.2 ns, since its edges had cut the time step. The lock run itself stays 33 ns, because truncating the ss run shows it reads locked = 0 for any stop before 142 cycles after the release (lock notes).
* line: KLU for the operating points, which at ss replaces three slow source-stepping fallbacks, and only the nets that the post script reads are saved.
* order: KLU, a short probe ahead of the lock-point run, seven sweep steps a side instead of ten, and the PFD, retimer and pump on the detector buffers, which the window edges need (their extra devices cost part of the saving).
* interp: the band reads run back to back in one transient and the last vctrl read runs on into the sweep. The sweep of 128 two-period code windows is 54.5 ns of the loaded line, 19 to 23 CPU minutes by itself, and one period a code or one direction only moves the figures (interpolator notes, Bench cost).
* rx, div8, cosim: rx is one plain deck whose control block places the dcc runs, div8 stops at 8.8 ns, and cosim puts kit buffers on its three timed outputs only.
* model and pfdcp: behavioural clock sources for the dcc and pump runs, and the model's curves evaluated on plain floats, which shortens the cold starts. At ff the model's line runs still abort at 3 ps and rerun at 2 ps.

CI run
------

``.ci/run`` on a fresh clone of commit 954bd71 with an empty HOME and CI=true took 2972 s (50 minutes) of wall time on this machine (8 cores): installing its Python packages, building the netlists and the RTL, the unit tests, then ``signoff run -j 8``, which ended in SIGNOFF OPEN lulvane (not signed off): 2 passed; open: spec, goals; not applicable: logic, liberty, arcs, reference, rebuilt. The spec check took 2484 s and passed 47 of 62 items, every failing item on the pending list. The faults check took 408 s and caught both faults. The previous CI run (commit 44e6e0b) took 56 minutes.

A first CI run of this revision, with a decoupled line bias merged, was stopped after about 21 minutes, when its order deck at ss had failed to find a transient operating point (failure note "Decoupled line bias not taken in").
