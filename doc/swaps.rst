Closing the loop block by block
===============================

The loop was first closed on behavioural blocks and then moved to transistors one block at a time, with ``benches/loop_swap.sp`` (parameter ``step``). Each step ran at tt for 25 ns at a 1 ps maximum step from a preset vctrl with the release on the ref side. The figures below are the per-cycle phase error (ph0 rising edge minus the nearest ref rising edge) and vctrl at the end of each run, read from its ``loop.dat``.

.. list-table::
   :header-rows: 1

   * - Step
     - Blocks on transistors
     - Result at 25 ns
   * - 0
     - none (slewing stages with a vctrl-set current, XSPICE flip-flop detector, ideal pump current)
     - locked within 4 ns, error +0.9 ps, vctrl 0.361 V
   * - 1
     - line and bias (``dline``, ``rbias``)
     - locked, error -0.9 ps, vctrl 0.258 V in band 0. The first line put 100 ps low in the window, and the line was retuned afterwards.
   * - 2
     - detector buffers, ``pfd``, ``retime``
     - locked, error -7.5 ps. The detector's ref input was driven by strong bench inverters while fb came from a starved tap, so the buffers saw unequal edges (this is why the lock deck feeds ref from the receiver).
   * - 3
     - ``cp``, ``cfilt``
     - first run (early pump): error drifting through zero to -8.6 ps with vctrl still rising. Rerun with the pump's 1 pF replica capacitor: error +0.0 ps at 25 ns and still creeping by 0.2 mV a nanosecond. With 200 fF: settled at -7.4 ps within about 15 ns, the same offset as step 2.
   * - 4
     - ``rx``, ``dcc``
     - converging as in step 3 (error +0.7 ps and vctrl 0.257 V at 6 ns) until ngspice aborted at 7.8 ns with "timestep too small" at the ideal bench source on force_top. The step was not repeated, because the lock bench carries the same blocks.
   * - 5
     - everything else (order and window flops, divider, interpolator, output buffers, logic by cosimulation): the lock bench
     - see the lock run in ``doc/loop.rst``

Step 4 and the lock bench start from bias levels with ``uic``. The receiver's keeper latch and the dynamic nodes of the divider and detectors leave ngspice without an operating point (gmin and source stepping both fail), so the slow bias nodes (receiver coupling nodes, pump replica gate, dcc filters, vctrl and trim) are set with ``.ic`` and every other node settles in the first nanosecond, while reset is held.
