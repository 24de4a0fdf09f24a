Quadrature error of the noiseless lock run above 0.3 ps
=======================================================

The noiseless lock runs read tap errors of 1.06, 0.61 and 1.65 ps (tt, ss, ff; lock bench of the revision before the bias split, runs build/runs/f_tt, f_ss and f_ff, transistors) against 0.3 ps, the systematic share of the quadrature budget. Design review case R24 names two causes, bias ripple and unequal rise and fall in the stages, and ref's lighter load adds a third. A revision of the line's bias and loads was built, run on the line and lock benches, and then taken in with the clock input and front cells. The model, order and rx benches each build their own copy of the line's bias wiring.

The revision had three parts:

* pre, the dummy stage (moved from ``dline`` into ``dll_core``) and the two window delays took a second rbias, so that the line's vbn and vbp carried the four line stages alone;
* rbias's N3 went from 3 to 6 fins and N4 from 3 to 4, which gives the NMOS starving devices 1.5 times the PMOS current;
* ref and refb each carried an output buffer, the clock and data pins of a sampler pair, a band-0 capacitor in place of the interpolator's input pair and 2 fF of route.

Attempts, in order:

1. The stages off the line were fed from vbn and vbp through 20 kohm and 50 fF. In a probe at ff (band 4, vctrl = 0.36 V, build/p1_ff of that revision) the 5 GHz ripple fell under 0.6 mV and the tap gap spread from 7.1 to 3.7 ps. The filter put a pole and zero near 100 MHz on the diodes, inside the loop's bandwidth, so it was replaced by the second rbias.
2. The NMOS to PMOS current ratio was tried at 1.25, 1.5, 1.6 and 1.75 at ff in band 4. The falling minus rising stage delay went from +2.7 to +3.2 ps (1.25) through -0.3 to +0.1 ps (1.6) to -1.7 to -0.9 ps (1.75). No ratio balances the stage at every corner, because the imbalance follows the bias level: at 1.6 the falling edge led by 3.2 to 4.5 ps at ss in band 1 and lagged by 0.6 to 1.8 ps at ss in band 4. The ratio of 1.5 was kept.
3. Lock runs of the whole revision (the previous lock bench, build/h_taps/lock_tt, lock_ss and lock_ff, transistors) read 0.642, 0.846 and 0.623 ps, with static errors of 0.48, 0.14 and 1.11 ps and power 0.944 mW at tt. Near the lock points the 5 GHz ripple was 0.41 to 0.57 mV on vbn and 0.56 to 0.62 mV on vbp, the detector buffer on ref switched 0.35 to 0.65 ps early against 1.07 to 2.97 ps before, and the line rows were all met (band 0 at the top 51.7 / 69.3 / 40.2 ps, slowest end 213.4 / 204.9 / 207.5 ps). The AC pole from vctrl to vbn lay at 0.96, 0.79 and 1.10 GHz.

Two causes remain in those runs. The dcc had not settled by the end of the run (ph4 high 1.4 to 1.5 ps longer than ph0, trim still falling by about 0.1 mV a nanosecond). ph0 and ph4 carry the dcc's input inverters and, at code 0, the interpolator's selected pair, so their rising edges take 37.6 to 38.0 ps from 20 to 80% against 35.0 to 36.1 ps on the other taps. The selected pair's load moves with the code, so no fixed dummy on the other taps matches it. The best figure of those runs is 0.642 ps at tt.

4. ph0 and ph4 got the same loads as the other taps (failure note "ph0 and ph4 loaded more than the other taps"): the dcc is fed through detector buffers with a dummy on every other tap, a second interpolator on the same code takes its inputs two taps on, and the dummy stage's outputs carry a tap's fixed load. Probes of the loaded line near 100 ps cut the part of the output error that moves out0 and out4 against out2 and out6 from 0.50, 0.60 and 0.25 ps to 0.10, 0.05 and 0.07 ps (tt, ss, ff). The lock runs (build/taps_lock_tt, taps_lock_ss and taps_lock_ff, transistors) read 0.576, 0.434 and 0.398 ps, with static errors of 1.43, 0.77 and 1.01 ps and power 1.050 mW at tt.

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
