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
     - The search was first moved to the window top, then, after second review case 1, to mid-window with a fallback read of band 0 at the top, a wrong order counting as late.
     - Logic bench cases search_band0_top and search_band7_bottom (T/2 within 5% of band 0's top and band 7's bottom): no CAL_FAIL.
   * - R7
     - A 6 ps window floor cannot hold a legal 5 ps error plus jitter, so ACQUIRE times out and eight restarts halt.
     - medium
     - Delta 12 ps nominal and at least 9 ps at every corner, events held over each clk625 period, 512-cycle time-out.
     - ``order`` bench: the +/-10 ps and +/-20 ps cases and ``delta_ps`` (rows ``window_delta``, ``window_in``, ``window_hold``; at ss the late edge sits above 19.1 ps and is listed). Logic bench case jitter_at_625: lock at 0.60 us with a 5 ps offset and 2 ps pp jitter repeating at 625 MHz.
   * - R8
     - A stopped forwarded clock leaves DN on, vctrl collapses and each gap ends in a false lock.
     - medium
     - no_clock disables the PFD and forces vctrl to the window top, re-entry through START.
     - Logic bench cases clock_gaps_1us and clock_gaps_10us: nine gaps each, relock within 0.35 us, no flags.
   * - R9
     - ph0 alone drives the PFD, retimer and window flops, so the loop aligns a more loaded tap.
     - medium
     - Matched detector buffers on ph0 and ref, a dummy on every other tap.
     - Lock run ``tap_error_ps`` (0.28 ps at tt).
   * - R10
     - A mux select and its weight that change on one edge make a 2 LSB jump or a runt at a segment boundary.
     - medium
     - Separate even and odd selects, and a select moves only while its weight is zero.
     - ``interp`` bench crosses every boundary both ways (``max_step_lsb``). Logic bench cases code_boundaries and code_jumps: no select changes with its weight.
   * - R11
     - The code and the state cross to pclk bit by bit and a read returns a value never held.
     - medium
     - Request and acknowledge snapshot for the state and the present code (the code steps every 6.4 ns, faster than pclk samples it, so Gray alone was not safe).
     - Logic bench case random_sync_reads, with each synchroniser bit delayed at random by 0 or 1 cycle: no read of a value never held.
   * - R12
     - The CPU budget left out the faults and came near 40 minutes on 8 cores.
     - medium
     - 4 ps steps for delays, 1 ps only for jitter. Compare started in lock. Measured times recorded.
     - ``doc/cpu_time.rst`` records the measured times. The 4 ps step is not used: the product decks abort at 3 and 4 ps ceilings on ASAP7 (failure note on the product deck's step ceilings), so every transistor bench runs at 2 ps. The lock bench brings the logic through its writes, RESET and most of START on a bench clock (about 34 in place of 55 to 59 CPU minutes a corner), the line and model benches run their decks in parallel, and CI's time is still over its 30-minute aim (listed as cpu_time).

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
     - Search at mid-window treating wrong order as late, START kept at the top, and bands re-centred so that T/2 stays inside the window with drift margin.
     - ``line`` bench: the search band holds 100 ps at 0.43 to 0.49 of the window at every corner, and a 3% drift moves the lock point by 9 to 12 mV. Logic bench case drift_in_lock: lock at 49% of the window, held through the drift.
   * - S2
     - An input step also travels down the line, so the step agreement figure, divided by the 10 ps step, passes a model with no loop gain at tt.
     - high
     - To be built with the compare bench: the step falls between a ref fall and the next rise, the change in line delay is compared, and the largest difference is divided by the transistors' peak change.
     - Not built yet (listed).
   * - S3
     - A dcc wired with the wrong sign passes a 30 ns lock run, because its time constant is over 80 ns.
     - high
     - The dcc's average output current is measured against fixed phase inputs with known high-time difference, and a wrong sign fails.
     - ``rx`` bench ``dcc_sign_ok`` at tt, ss and ff, and the balance trim and residual at each (row ``dcc_residual``).
   * - S4
     - Two control writes while clk625 is stopped toggle the request twice and cancel each other.
     - medium
     - An acknowledge toggle, held data, a dirty flag and a busy bit, and RESET left only when nothing is left to send.
     - Logic bench case writes_clock_stopped: both writes take effect when the clock returns.
   * - S5
     - The dcc winds up while the clock is stopped and lock is reported with wrong taps.
     - medium
     - ``dcc`` hold holds trim at its centre and shorts the dcc's filters, driven in RESET and asynchronously by no_clock. LOCKED waits for the dcc's settling time (a TIMING field).
     - ``rx`` bench holds trim within 0.3 mV of vdd/2. Logic bench cases dcc_duty_timeout and dcc_large_start.

Review of the first landing
---------------------------

After the first loop landed, the revised plan and the landed results were reviewed again, and the landed netlists and decks were read as a designer reads them at a review. The findings below were each checked against the landed files or rerun, and the plan carries the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R13
     - The line bench loaded each tap with stand-ins lighter than the product's cells, so at ss band 0 read 82 ps at the window top while the loop with its real loads reached 100 ps only at the top, where K_DL collapses.
     - high
     - Every tap is loaded with the product's own cells in the line bench and in the model's tables, and the bands are re-centred so that band 0 is at most 80 ps at vdd - 0.2 V at ss.
     - ``line`` bench with the product's own cells on every tap, at ss: band 0 reads 69.8 ps at the window top and the search band (1) holds 100 ps at 0.314 V, 0.43 of the window (row ``line_band0_top``, ``line_search_middle``). The model's tables come from the same deck.
   * - R14
     - The dcc measured 0.55 MHz at tt, so settling a 52% input took 0.75 us and a time-out path reached LOCKED after 2 us.
     - high
     - dcc bandwidth 2 to 5 MHz at every corner, held at its centre only in RESET and during no_clock, and the ACQUIRE time-out counted from the end of the dcc's settling time. The dcc integrates only in the search and while the detector runs, and keeps its trim in START and RELEASE, where the line's distorted duty would walk it away from the input's balance; its settling time counts only those cycles.
     - ``rx`` bench: 3.32 / 4.29 / 3.06 MHz at tt / ss / ff (row ``dcc_bw``), residual 0.11 ps or less, trim's rate with the integrator stopped 1.6 / 1.9 / 1.0 % of its free rate (row ``dcc_stopped``). The logic bench's dcc_duty_timeout (LOCKED at 1.76 us after one time-out) and dcc_large_start cases. The lock runs at every corner, where trim moved at most 0.75 mV after the release. One exploratory closed-loop run at tt settled slower than the bench predicts (listed as dcc_settling).
   * - R15
     - The mismatch bench cannot wait for the dcc, so each seed would be read at its starting trim.
     - high
     - Each seed's settled state is solved from the dcc's output current and the pump's net charge at two points.
     - Comes with the mismatch bench (listed in the pending list).
   * - R16
     - The pump's replica switches were of another flavour and fin ratio than the main switches, so at ss up and down differed by 5.5% at the product's reference current, while the bench fed a fixed one.
     - high
     - Replica switches of the main switches' flavour at their fin ratio, and the pfdcp bench takes the pump's reference from rbias at each vctrl.
     - ``pfdcp`` bench with the reference from rbias over the window: worst mismatch 0.69 / 1.50 / 0.68 % at tt / ss / ff (row ``cp_mismatch``).
   * - R17
     - The down switches made and broke near 75% of the swing and the up switches near 50%, which put the zero-charge point 2 to 3 ps off with equal input slopes, and the early/late flop loaded ref's buffer more than ph0's.
     - medium
     - Switch drive centred on each source node, the zero-charge offset a row of its own at 1 ps, and the detector buffers loaded alike.
     - ``pfdcp`` bench ``zero_offset_ps`` (row ``pfd_zero_offset``), worst over the window: -0.51 / -0.69 / +0.66 ps at tt / ss / ff after the dump follower was made a two-stage follower with equal drain voltages on its input pair and the down dump switch was widened (attempts 4 and 5 of the failure note on the zero-charge offset; ``signoff sim`` of bench pfdcp, transistors). The ``order`` bench shows the two detector buffers 0.02 to 0.03 ps apart into their loads.
   * - R18
     - The pump's amplifier and follower tails sat at 1 to 40 mV over the lower window at ss and ff, although the comments claimed saturation.
     - medium
     - Every amplifier tail saturated over the whole window at every corner.
     - ``pfdcp`` bench ``tail_headroom_mv`` (row ``cp_tail_headroom``): 17 / 36 / 13 mV at tt / ss / ff.
   * - R19
     - The lock deck chose band, vctrl preset and trim from the supply voltage, so a crossing corner got another corner's set-up.
     - medium
     - The lock bench finds its presets itself by short transistor runs at whatever corner it runs.
     - ``lock`` bench finds band, trim and vctrl by transistor reads at its corner and prints them (preset_band, preset_error_ps): bands 2 / 0 / 5 at tt / ss / ff with +42.6 / +39.9 / +40.2 ps, and every run locked (rows ``lock_tt`` and ``lock_all``). The reads start the receiver's coupling at the mean of the run's own input, so the 47% run finds its trim too. A run at a crossing corner is not made yet (listed as corner_crossings).
   * - R20
     - With a single 10 ps step run, the step agreement's tolerance was no larger than the drift that the lock test accepts, so a right model could fail and a wrong one pass.
     - medium
     - Paired runs from identical presets with and without the step, compared cycle by cycle.
     - Comes with the compare bench (listed in the pending list).
   * - R21
     - A clock stop during SEARCH returned through START in a trial band whose minimum delay was above T/2, and the clock's return left RESET, CAL_FAIL and FALSE_LOCK.
     - medium
     - The chosen band is held in its own register, SEARCH resumes if no band was chosen, and those three states are left only by their own exits.
     - Logic bench cases clock_gap_in_search and clock_gap_in_false_lock, and the sequencer's directed testbench.
   * - R22
     - Sizing comments claimed what runs contradicted (the starving devices' matching, the pump's saturation and switch timing).
     - medium
     - Every sizing comment states a reason that is true of the circuit, corrected in the change that a run contradicts.
     - The sizing comments of dstage, rbias, bandload, cp, pfd, dcc, osamp, wdelay, whold, detbuf and pi were read against this landing's runs and corrected where a run contradicted them.
   * - R23
     - The release side was latched from one synchronised sample of the early/late flop in the first cycles after reset, so with the input at 47% duty the detector paired the wrong edges and the order samplers forced a restart.
     - high
     - START keeps its 16 cycles with start_preset, and the side is taken only after 4 equal consecutive samples.
     - Logic bench case lead_toggling (a release rule of one or three samples fails it). Bench lock47 (the lock run at 47% duty, transistors, tt, in CI since this revision): released on ref's side after 4 equal samples on the divider's clock, locked with the order right and 1.02 ps of static error (row ``lock47_locked``, run build/s4/lock47_tt). The bench runs the logic's writes, RESET and the first 12 cycles of START on a bench clock, so the transistors see the last 4 cycles of START and the whole of RELEASE; the 16 cycles themselves are shown by the RTL testbench of the wrapper and the logic bench. The run at 53% is not made.

Review of the logic, model and corners
--------------------------------------

After the logic, the model and the corner repairs landed, the landed netlists, decks, logic and model were reviewed again, and the order bench's saved waveforms were read for the bias nets. The findings below were each checked against the landed files or waveforms, and the plan carries the fix.

.. list-table::
   :header-rows: 1
   :widths: 4 34 7 30 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R24
     - vbn and vbp carry only the starving gates, and pre and the dummy stage share them, so the bias ripples at 10 GHz and each stage switches at a bias of its own. With the bias made quiet the stages' rise and fall still differ by about 4 ps and the skew alternates down the line. The noiseless lock runs read tap errors of 0.97, 0.66 and 1.22 ps.
     - high
     - Only the four line stages on the line's bias, pre and the dummy stage biased apart, ripple under about 1 mV, each stage's rise and fall equal, ref loaded like a tap.
     - Partly fixed. Only the four line stages share vbn and vbp; pre, the dummy stage and the window delays take a second rbias in ``clkin``. ref and refb carry a tap's loads, so ref's detector buffer output is within 0.05 ps of ph0's at every corner, and ``ref_path_loading`` is closed. The dcc's inputs come through detector buffers with a dummy on every other tap, a dummy interpolator on the same code gives every quadrature tap one selected pair, and the dummy stage's outputs carry a tap's load. The NMOS starving current is 1.5 times the PMOS current. The ``lock`` bench reads tap_error_ps 0.402 / 0.308 / 0.258 ps at tt / ss / ff (CI run of 954bd71, transistors) against 1.051 / 0.602 / 1.624 at the review, so ``lock_tap_error`` is met at ff and stays pending at tt and ss with seven recorded attempts. The ``line`` deck now prints the 5 GHz component of the bias ripple, 0.33 / 0.38 / 0.32 mV on vbn and 0.45 / 0.56 / 0.40 mV on vbp, under 1 mV, while the swing stays 1.6 to 3.5 mV (pending ``bias_ripple``). A bias with twice the current and a MOS capacitor on each net held the swing under 0.9 mV but was reverted (failure note "Decoupled line bias not taken in"). Each stage's rise and fall still differ by up to 3.1 ps at tt and 6.9 ps at ss (pending ``stage_rise_fall``), and the ratio of starving currents that balances a stage was found at each corner (1.0, 1.33 and 1.5 at ss, tt and ff).
   * - R25
     - The model's lock window is one delay, read on the delay cell alone, a third narrower than the detector's on loaded taps, and the early and late edges differ.
     - medium
     - Separate early and late edges, measured with detbuf, wdelay and the flop on taps loaded as in the product.
     - Fixed. The ``model`` bench and the ``order`` deck read the window edges in the sequencer's band with the detector, the enable retimer and the pump on refd and fbd, and at the flop output's vdd/2 crossing. Early / late edges (CI run of 954bd71, transistors): model 16.19 / 16.82, 19.28 / 20.66 and 14.40 / 14.65 ps, order 16.29 / 16.45, 20.21 / 20.08 and 14.42 / 14.41 ps at tt / ss / ff, within 0.93 ps of each other, so ``window_agreement`` is closed. The order deck had left the detector and retimer off refd and fbd, read one band slower than the sequencer and took its edge one sweep step early (failure notes "Order deck read the window edges low" and "Order deck locked one band slower than the sequencer").
   * - R26
     - The 64 cold starts were one start repeated: RESET forces band 0 and the window top, so lock_time read 0.562 us at every corner and a slow loop moved nothing.
     - medium
     - The starts spread the input period over 3 to 5 GHz, the line's delay scale and start_preset levels over the whole range, D > T included.
     - Fixed. ``model`` bench (CI run of 44e6e0b): 64 correct starts at every corner, the forced starts locking in 7 / 8 / 5 bands and 4 / 3 / 4 starts restarting on a wrong order at tt / ss / ff; lock_time 1.721 / 1.924 / 1.721 us. Tests: a loop with a fifth of the gain lengthens lock_time by its extra settling cycles, and a preset with D > T restarts.
   * - R27
     - The lock bench, the model and the sequencer chose the band by three rules, so the transistor rows at ff came from a band that the product would not choose.
     - medium
     - The lock bench and the model choose by the sequencer's rule, the early/late flop at the force_mid level with the trim where the dcc holds it.
     - Fixed. The ``lock`` and ``model`` benches print band, level and error read, and both choose bands 2 / 0 / 4 at tt / ss / ff (CI run of 44e6e0b; band 0 at ss from the window top). ``doc/loop.rst`` shows them side by side.
   * - R28
     - The sign-off run took 98 of CI's 120 minutes, because every block bench simulated the whole product and the filter fault reran the whole model bench at every corner.
     - high
     - A CPU share for every bench, the whole run within 240 CPU minutes, block benches on the block and its next stages with only the points their rows need.
     - Partly met. Every bench prints cpu_min, and the CPU time notes compare the CI run with the shares. Every block bench is now a plain deck: line, order, interp, pfdcp, rx, div8 and cosim. The CI run of 954bd71 printed about 272 CPU minutes with its faults against 240 (304 in the run before) and took 50 minutes of wall time. The lock, line, order, interp, model and pfdcp benches stay over their shares, because a nanosecond of the loaded line costs 20 to 25 CPU seconds at the 2 ps ceiling and the decks abort at 4 ps (pending ``cpu_time``).
   * - R29
     - The plan's aim of a largest interpolator step of 1 LSB cannot be met, since the mean step is exactly 1 LSB.
     - low
     - The row ``pi_step`` stays as written and unmet, with three attempt records; rows of the project's own hold every step between 0.5 and 1.5 LSB.
     - Attempt records ``pi_step`` 1 to 3 in ``doc/attempts``. ``interp`` bench (CI run of 44e6e0b): min_step_lsb 0.433 / 0.105 / 0.433 and max_step_lsb 1.306 / 1.755 / 1.361 at tt / ss / ff, INL 0.645 / 0.909 / 0.672 LSB, so ``pi_min_step`` and ``pi_max_step`` stay on the pending list.
