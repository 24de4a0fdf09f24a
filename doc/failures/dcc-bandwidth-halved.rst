Duty loop bandwidth below its row once the bench fed the right difference
=========================================================================

Once the rx bench fed the dcc the receiver's own high-time difference, and not twice it (failure note "rx bench drove the dcc with twice the intended difference"), the dcc loop read 1.996, 2.86 and 1.412 MHz at tt, ss and ff (runs build/h_rxpf/fin3_rx_*, transistors), under 2 MHz at tt and ff. The residual at ff read 0.68 ps, of which 0.3 to 0.5 ps came from the dcc deck's 5 ps step ceiling (failure note "dcc residual at ff above its row").

The transconductor's degeneration R6 was lowered to raise the integrator's gain. The bandwidth spread from ss to ff is about 2.1, inside the row's 2.5, so the gain was placed near the geometric middle of the window. The dcc deck's step ceiling went from 5 to 2 ps.

.. list-table::
   :header-rows: 1

   * - R6
     - Ceiling
     - Bandwidth tt / ss / ff (MHz)
     - Residual tt / ss / ff (ps)
     - Runs
   * - 680 kohm
     - 5 ps
     - 1.996 / 2.86 / 1.412
     - 0.232 / -0.077 / 0.68
     - build/h_rxpf/fin3_rx_*
   * - 410 kohm
     - 5 ps
     - 2.732 / 4.053 / 1.90
     - 0.163 / -0.126 / 0.601
     - build/d1_*
   * - 330 kohm
     - 5 ps
     - 3.078 / 4.653 / 2.122
     - 0.142 / -0.14 / 0.577
     - build/d2_*
   * - 330 kohm
     - 2 ps
     - 3.191 / 4.711 / 2.344
     - 0.217 / 0.127 / 0.281
     - build/d2s_*
   * - 330 kohm
     - 1 ps (ff only)
     - 2.367 at ff
     - 0.206 at ff
     - build/d2p_ff

The 2 ps ceiling reads the bandwidth at ff within 1% of the 1 ps run and the residual 0.075 ps higher, and costs 3.3 to 3.7 CPU minutes a corner against 5.8 at 1 ps. The residual at ff stays close to its 0.3 ps limit, and the bandwidth at ss close to its 5 MHz limit, so the passive crossings still leave the window (pending dcc_bw_crossing).
