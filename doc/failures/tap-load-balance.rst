ph0 and ph4 loaded more than the other taps
===========================================

ph0 and ph4 carried three loads that no other tap carried: the dcc's input inverters, the interpolator pair selected at code 0, and the dummy stage, whose outputs had only a band load. Their rising edges were slower, and their output buffers switched later, so the 0° and 180° outputs lagged the 90° and 270° ones.

The dummy stage was the largest of the three. A stage's inputs charge its inverters' gate-drain capacitance while its outputs move, and the dummy's lightly loaded outputs moved 8.7 to 12 ps after its inputs against 21 to 27 ps for a line stage, so more of that charge fell inside the input edge. The selected pair counts as well: at code 0 the odd pair on ph1 and ph5 is selected with no current, and those taps still rose 0.5 to 1.3 ps slower than ph3 and ph7 at the three corners.

Probes
------

The probes ran the loaded line of the line and interp benches (transistors) at code 0 with the dcc held at its centre trim, for 14 periods at 5 GHz, with vctrl at the 100 ps points of the previous revision's line runs (band 2 at 0.3289 V at tt, band 1 at 0.3227 V at ss, band 4 at 0.3595 V at ff). The quadrature error is the part of the outputs' deviation from the T/4 grid that moves out0 and out4 against out2 and out6, with a quarter of D - T/2 taken off, because the probes did not hold D at exactly T/2. The dcc's duty error moves out0 against out4 and is left out of that part.

.. list-table::
   :header-rows: 1

   * - Circuit
     - Corner
     - Rise, ph0 and ph4
     - Rise, other taps
     - Quadrature error
     - Run
   * - previous
     - tt
     - 34.5, 34.2 ps
     - 30.9 to 32.2 ps
     - +0.50 ps
     - build/probe/base_tt
   * - previous
     - ss
     - 34.5, 34.1 ps
     - 31.4 to 32.7 ps
     - +0.60 ps
     - build/probe/base_ss
   * - previous
     - ff
     - 33.8, 33.5 ps
     - 31.0 to 32.1 ps
     - +0.25 ps
     - build/probe/base_ff
   * - dcc buffers and interpolator dummy only
     - ss
     - 36.6, 36.2 ps
     - 34.7 to 35.3 ps
     - +0.47 ps
     - build/probe/new1_ss
   * - present
     - tt
     - 34.6, 34.2 ps
     - 34.1 to 34.7 ps
     - +0.10 ps
     - build/probe/new2_tt
   * - present
     - ss
     - 34.9, 34.5 ps
     - 34.7 to 35.4 ps
     - +0.05 ps
     - build/probe/new2_ss
   * - present
     - ff
     - 34.4, 34.1 ps
     - 33.4 to 34.1 ps
     - +0.07 ps
     - build/probe/new2_ff

The present circuit read +0.05 ps at ss at codes 12 and 20 as well (build/probe/new2_ss_c12, new2_ss_c20).

Fix
---

* The dcc takes its inputs from a detector buffer on ph0 and one on ph4, and every other tap carries a dummy copy of that buffer. The buffers are alike and equally loaded, so the dcc still balances the taps' high times.
* A second interpolator on the same select and weight lines takes its inputs two taps on (its ph0 input on ph2). At every code each of ph0, ph2, ph4 and ph6 then carries exactly one selected pair, and the dummy's sum nodes move a quarter period after the real ones.
* The dummy stage's outputs carry a fixed band capacitor (band0 and band1 bits tied high) and 2 fF of route besides their band load, which brings their delay to 19 to 20 ps.

The extra loads slow every tap alike. Band 0 at the ss window top reads 75.43 ps in the line bench (build/taps_line_ss), against the project's 80 ps. Power in the lock run at tt rose from 0.944 mW (attempt 3 in the failure note on the lock run's quadrature error) to 1.050 mW (build/taps_lock_tt). The share of each added cell was not measured.

Buffering each tap into the interpolator would also isolate the taps, but it would sharpen the interpolator's input edges, which set its steps, and add an inverter's delay to its path. It was not tried.
