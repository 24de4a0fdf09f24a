Simulation time
===============

The plan estimated CPU time for one thread with no measurement behind it. The figures below were measured on this machine (one ngspice thread a run, BSIM-CMG through OSDI).

Device evaluation
-----------------

A chain of 200 inverters (400 BSIM-CMG instances) ran 2 ns at tt with a 1 ps maximum step. ngspice reported 7080 Newton iterations over 2128 time points and 21.4 s of device load time, which is 7.6 us for one evaluation of one device instance. A time point of the whole DLL costs about three iterations, so every device instance adds about 23 us of CPU to each picosecond of a transient at a 1 ps step.

Bench times
-----------

The figures below are single-thread CPU minutes a corner, measured while each block was designed in this landing with ``signoff sim`` on a machine shared by several runs at once (load 8 to 15 on 8 cores), so wall times were up to twice the CPU times. They replace the plan's estimates.

.. list-table::
   :header-rows: 1

   * - Bench
     - Plan (CPU, one corner)
     - Measured (CPU, one corner)
     - Notes
   * - lock
     - 15 min
     - about 60 min (estimate from the measured rate of 30 s a nanosecond at a 2 ps ceiling, 9 to 12 preset reads of about 1 min and a 100 ns run)
     - the release comes about 70 ns into the run, after the register writes, the control transfers and START
   * - lock47 (tt only)
     - none
     - as lock
     -
   * - line
     - 8 min
     - 20 to 27 min
     - the whole product on every tap, 2 ps ceiling, aborted points rerun at 1 ps
   * - order
     - 3 min
     - 28 min at tt and ff
     - the whole product, three runs
   * - interp
     - 6 min
     - 20 min at tt and ss, about twice that at ff
     - the line bench's product deck; ff reruns at a 1 ps ceiling
   * - model
     - 12 min
     - 22.6 min at tt, 28.3 min at ss
     - half of it the whole-product line sweep, a fifth the pump sweeps, a fifth the dcc runs
   * - pfdcp
     - none
     - 10.5 to 13.7 min
     - detector buffers, detector cell and rbias in the deck
   * - rx
     - none
     - 3.2 to 4.5 min
     - three quarters of it the dcc deck
   * - cosim
     - none
     - 1.7 min
     - 14 ns smoke run
   * - logic
     - part of 12 min
     - about 2 min
     - 25 cocotb cases on Icarus, no corner
   * - reset
     - part of 12 min
     - seconds
     -

The two faults rerun their rows at every corner: the filter fault reruns the model bench (about 25 min a corner) and the order-bit fault reruns the logic bench. The sum is about 600 CPU minutes for a whole ``signoff run``, so CI needs well over an hour on 8 cores, with the three lock runs as its longest path. That misses the 30-minute aim by far and is listed in the pending list (cpu_time). The levers are a shorter configuration phase in the lock bench's wrapper or the two-run form that the specification allows above 30 minutes a corner, fewer and shorter whole-product runs in the order and line benches, and a model bench that reads a cheaper line table.

No whole CI run of this landing was timed here: a fresh-clone run could not finish inside the working session, so CI's own run is the first whole one.
