Design review
=============

The architecture was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. Each finding below was worked as a concrete failing case, and the plan carries its fix. No requirement was eased. The last column names the test or run that covers the case, or says that it comes with a later part.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The loop sets D = T - t_high, so a receiver at 52% duty puts the quadrature taps 3 ps off, and 1% of duty uses the whole 1.5 ps budget. The receiver offset does the same.
     - high
     - ``dcc`` trims the receiver until ph4 and ph0 are high for equal times. ck and ckb are loaded alike and the input pair is sized for 3 mV sigma.
     - ``rx`` bench (``duty_span_pct``, ``dcc_sign_ok``). The mismatch bench with rx and dcc comes later.
   * - R2
     - Kit flops take 52 to 58 ps clock to output, so a kit-flop PFD has a reset loop near one period, 118 ps of overlap and dropped edges.
     - high
     - Custom TSPC tri-state PFD, reset loop at most 80 ps at ss, overlap 15 to 35 ps at every corner.
     - ``pfdcp`` bench, offset swept over +/-0.45 T (``edges_ok``, ``monotonic``, overlap).
   * - R3
     - A lock point 25 ps above the fastest delay sits where the curve is flat, so K_DL and the bandwidth collapse and at ss the up source loses headroom.
     - high
     - Compliance window 0.2 V to vdd - 0.2 V. Range measured inside it. Loop gain set from the measured K_DL.
     - ``line`` bench prints vctrl and K_DL at 100 ps. The lock run prints ``vctrl_v``.
   * - R4
     - 12-fin starving devices give 0.92 ps sigma a transition and a 3.8 ps median worst tap error over 30 seeds.
     - high
     - Starving devices of at least 48 fins, keepers inside the same budget.
     - ``dstage`` sizes (48-fin starving devices). An exploratory shift of one device's threshold puts the stage at about 0.4 ps sigma a transition, so the budget is not met yet and stands in the pending list. The mismatch bench comes later.
   * - R5
     - A fixed ph0-first release pairs a line preset 40 ps long with the wrong ref edge and drives it to 3T/2.
     - high
     - Release on the leading side, chosen by the early/late flop and the ``retime`` cell.
     - Lock run from a +40 ps preset (ref first). ``pfdcp`` bench ``retime_ok``.
   * - R6
     - A search at mid vctrl reports CAL_FAIL at ss and ff although a band brackets T/2, and a middle band can pass 2T.
     - high
     - Search at the window top for the slowest band whose top-end delay reads early with the order right.
     - Comes with the band search.
   * - R7
     - A 6 ps window floor cannot hold a legal 5 ps error plus jitter, so ACQUIRE times out and eight restarts halt.
     - medium
     - Delta 12 ps nominal and at least 9 ps at every corner, events held over each clk625 period, 512-cycle time-out.
     - ``order`` bench: the +/-10 ps and +/-20 ps cases and ``delta_ps`` (row ``window_delta``). The time-out comes with the lock counter.
   * - R8
     - A stopped forwarded clock leaves DN on, vctrl collapses and each gap ends in a false lock.
     - medium
     - no_clock disables the PFD and forces vctrl to the window top, re-entry through START.
     - Comes with the register block.
   * - R9
     - ph0 alone drives the PFD, retimer and window flops, so the loop aligns a more loaded tap.
     - medium
     - Matched detector buffers on ph0 and ref, a dummy on every other tap.
     - Lock run ``tap_error_ps`` (0.28 ps at tt).
   * - R10
     - A mux select and its weight that change on one edge make a 2 LSB jump or a runt at a segment boundary.
     - medium
     - Separate even and odd selects, and a select moves only while its weight is zero.
     - ``interp`` bench crosses every boundary both ways (``max_step_lsb``). The stepping logic comes later.
   * - R11
     - The code and the state cross to pclk bit by bit and a read returns a value never held.
     - medium
     - Gray code for the code, request and acknowledge snapshot for the state.
     - Comes with the register block.
   * - R12
     - The CPU budget left out the faults and came near 40 minutes on 8 cores.
     - medium
     - 4 ps steps for delays, 1 ps only for jitter. Compare started in lock. Measured times recorded.
     - ``doc/cpu_time.rst`` records the measured times.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - Band delays at the window top of 78 to 116 ps make the search pick the 98 ps band, so the loop locks 2 ps from the window top, where K_DL collapses, and a 3% drift loses lock.
     - high
     - To be designed with the band search: search at mid-window treating wrong order as late, START kept at the top, and bands spaced under half a span apart so that T/2 stays inside the window with drift margin.
     - Not built yet (listed in the pending list).
   * - S2
     - An input step also travels down the line, so the step agreement figure, divided by the 10 ps step, passes a model with no loop gain at tt.
     - high
     - To be built with the compare bench: the step falls between a ref fall and the next rise, the change in line delay is compared, and the largest difference is divided by the transistors' peak change.
     - Not built yet (listed).
   * - S3
     - A dcc wired with the wrong sign passes a 30 ns lock run, because its time constant is over 80 ns.
     - high
     - The dcc's average output current is measured against fixed phase inputs with known high-time difference, and a wrong sign fails.
     - ``rx`` bench ``dcc_sign_ok`` at tt. Every corner and the balance point come with the corner work.
   * - S4
     - Two control writes while clk625 is stopped toggle the request twice and cancel each other.
     - medium
     - To be built with the register block: an acknowledge toggle, held data and a dirty flag.
     - Not built yet (listed).
   * - S5
     - The dcc winds up while the clock is stopped and lock is reported with wrong taps.
     - medium
     - ``dcc`` has a ``hold`` input that holds trim at its centre, driven by the sequencer in RESET. The no_clock drive and the delayed lock flag come with the register block.
     - Hold input built. The stopped-clock case is not built yet (listed).
