Quadrature error of the noiseless lock run above 0.3 ps
=======================================================

The noiseless lock runs of the previous revision read tap errors of 1.051, 0.602 and 1.624 ps (tt, ss, ff; lock bench, CI run of commit ff33796, transistors) against 0.3 ps, the systematic share of the quadrature budget. Design review case R24 names two causes, bias ripple and unequal rise and fall in the stages, and ref's lighter load adds a third. The line's bias and loads were revised in three parts, which are now in the product:

* pre, the dummy stage and the two window delays take a second rbias, so that the line's vbn and vbp carry the four line stages alone;
* rbias's N3 went from 3 to 6 fins and N4 from 3 to 4, which gives the NMOS starving devices 1.5 times the PMOS current;
* ref and refb each carry an output buffer, the clock and data pins of a sampler pair, a band-0 capacitor in place of the interpolator's input pair and 2 fF of route.

Attempts, in order:

1. The stages off the line were fed from vbn and vbp through 20 kohm and 50 fF. In a probe at ff (band 4, vctrl = 0.36 V, build/p1_ff of that revision) the 5 GHz ripple fell under 0.6 mV and the tap gap spread from 7.1 to 3.7 ps. The filter put a pole and zero near 100 MHz on the diodes, inside the loop's bandwidth, so it was replaced by the second rbias.
2. The NMOS to PMOS current ratio was tried at 1.25, 1.5, 1.6 and 1.75 at ff in band 4. The falling minus rising stage delay went from +2.7 to +3.2 ps (1.25) through -0.3 to +0.1 ps (1.6) to -1.7 to -0.9 ps (1.75). No ratio balances the stage at every corner, because the imbalance follows the bias level: at 1.6 the falling edge led by 3.2 to 4.5 ps at ss in band 1 and lagged by 0.6 to 1.8 ps at ss in band 4. The ratio of 1.5 was kept.
3. Lock runs of the revision on the previous lock bench (build/h_taps/lock_tt, lock_ss and lock_ff, transistors) read 0.642, 0.846 and 0.623 ps. Near the lock points the 5 GHz ripple was 0.41 to 0.57 mV on vbn and 0.56 to 0.62 mV on vbp, and the detector buffer on ref switched 0.35 to 0.65 ps early against 1.07 to 2.97 ps before. In those runs the dcc had not settled: ph4 was high 1.4 to 1.5 ps longer than ph0, and trim still fell by about 0.1 mV a nanosecond.
4. The unsettled dcc came from the bench. Its reads started the receiver's coupling nodes at their DC solve, so they put the preset trim about 1.7 ps of high-time difference away from where the dcc holds in lock, and the dcc's time constant of about 100 ns outlasts the run (failure note on the trim preset). With the bench mended, the lock runs of this revision read 0.635, 0.778 and 0.525 ps (runs build/runs/rev_tt, fin_ss and rev_ff, transistors), with ph4 high 0.71 to 0.79 ps longer than ph0 and trim falling 0.23 to 0.34 mV over the last 50 cycles, against 1.77 ps and 1.01 mV in the previous bench's run at tt.

5. ph0 and ph4 got the same loads as the other taps (failure note "ph0 and ph4 loaded more than the other taps"): the dcc is fed through detector buffers with a dummy on every other tap, a second interpolator on the same code takes its inputs two taps on, and the dummy stage's outputs carry a tap's fixed load. Probes of the loaded line near 100 ps cut the part of the output error that moves out0 and out4 against out2 and out6 from 0.50, 0.60 and 0.25 ps to 0.10, 0.05 and 0.07 ps (tt, ss, ff). The lock runs, made with the lock bench before the trim preset of attempt 4 (build/taps_lock_tt, taps_lock_ss and taps_lock_ff, transistors), read 0.576, 0.434 and 0.398 ps, with static errors of 1.43, 0.77 and 1.01 ps and power 1.050 mW at tt.

.. list-table::
   :header-rows: 1

   * - Corner
     - tap_error_ps
     - out0 and out4 against out2 and out6
     - out0 against out4, each way
     - ph4 high minus ph0 high
   * - tt
     - 0.576
     - 0.245 ps
     - 0.31 ps
     - 1.79 ps
   * - ss
     - 0.434
     - 0.125 ps
     - 0.31 ps
     - 1.66 ps
   * - ff
     - 0.398
     - 0.126 ps
     - 0.27 ps
     - 1.53 ps

The parts were taken from each run's waveforms over its last 50 cycles. The last two columns come from the dcc, which had not settled by the end of the runs (trim still falling by about 0.1 mV a nanosecond). The remaining quadrature part sits in the taps themselves, not in their output buffers, and follows the stages' unequal rise and fall. The best figure is 0.398 ps at ff, and the row stays on the pending list.

6. In the CI run of commit 44e6e0b the lock runs read 0.419, 0.315 and 0.270 ps (tt, ss, ff) and 0.334 ps at 47% duty, with ph4 high 0.64 to 0.83 ps longer than ph0 and trim still falling 0.39 to 0.75 mV over the last 50 cycles. The lock run now prints where the dcc holds, and that lay 2.0 to 3.8 mV of trim below the end of each run (runs build/runs/c1_*, transistors). The reads measured the dcc's input 1.5 to 2 mV low, because the receiver's coupling nodes are lifted by about 14 mV at the start of every run and take about 6 ns to fall back (failure note on the coupling nodes' kick). Bench switches that held gp and gn until the input's first mean crossing left them 13 to 20 mV apart, and were dropped.

7. The first read now measures that kick, and every later read and the lock run start the coupling nodes that much lower, so the reads set trim nearer where the dcc holds. Over the last 50 cycles of the lock runs (transistors, before in runs build/runs/c1_*, after in build/runs/c2_*):

.. list-table::
   :header-rows: 1

   * - Corner
     - preset trim (V)
     - trim where the dcc holds, less trim at the end (mV)
     - trim drift (mV)
     - ph4 minus ph0 high time (ps)
     - tap_error_ps
   * - tt
     - 0.3670 / 0.3662
     - -3.17 / -2.43
     - -0.610 / -0.441
     - 0.765 / 0.652
     - 0.420 / 0.402
   * - ss
     - 0.3511 / 0.3507
     - -1.96 / -1.49
     - -0.468 / -0.272
     - 0.648 / 0.562
     - 0.317 / 0.308
   * - ff
     - 0.3830 / 0.3822
     - -3.62 / -2.81
     - -0.393 / -0.299
     - 0.721 / 0.630
     - 0.271 / 0.258
   * - tt at 47% duty
     - 0.4136 / 0.4133
     - -3.75 / -3.48
     - -0.749 / -0.658
     - 0.819 / 0.781
     - 0.333 / 0.327

The drift fell by 12 to 42%, and the tap error by 0.006 to 0.018 ps. The kick that the first read measures moves gp and gn against each other by only -0.4 to -0.7 mV, against -1.9 mV in a read at the tt lock point, so most of the trim error remains. The tap error stays above 0.3 ps at tt and ss.
