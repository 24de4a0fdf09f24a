Interpolator bench aborts at ff
===============================

At ff the interp bench found its operating point (band 4, vctrl 0.359 V, line at 100.02 ps after 16 periods), but the 64-code sweep stopped at 10.8 ns with "timestep too small" on the branch of the source that holds vctrl, first at a 2 ps ceiling and again at 1 ps. Five of its eleven operating-point reads had aborted the same way at 2 ps and passed at 1 ps (``signoff sim`` of bench interp at ff, transistors). An earlier ff run with the previous pi sizes had run to the end.

Cause
-----

The node that ngspice names is not the cause. The 16-period read at 0.359 V, run alone at 2 ps, aborted at 563.75 ps with the trouble at ``inp``, and the same deck with vctrl fed through 10 kohm into the product's filter aborted at exactly the same time with the trouble at ``vctrl``. A dump of every node of that read up to the abort showed the outputs of the order samplers and of the early/late flop swinging from -0.07 V to 0.93 V on a 0.735 V supply, with ``lead`` falling 0.48 V in the last 2 ps step. These are the dynamic outputs of the ``osamp`` flops, which float while their clock is low. The line bench's deck brings them out to nets with no load at all, so each is a node of a few tenths of a femtofarad that the clock kicks beyond the rails, and at ff the step control fails on it. In the product every one of them drives the logic's input.

Fix
---

Every detector output (``order0`` to ``order7``, ``lead``, ``win_early``, ``win_late``) now drives a kit ``BUFx2_ASAP7_75t_R``, as in the lock bench, in the operating-point reads and in the sweep alike. The interp bench therefore needs that kit cell in its cell list. The sweep's 2 ps ceiling and its tolerances are unchanged, and the rerun at 1 ps is kept for a deck that still aborts.

.. list-table:: Attempts at ff (transistors)
   :header-rows: 1
   :widths: 8 52 40

   * - Attempt
     - Change and run
     - Result
   * - none
     - the failed run's 16-period read at 0.359 V, alone at 2 ps
     - aborts at 563.75 ps, trouble at ``inp``
   * - 1
     - the same read with vctrl fed through 10 kohm into the product's filter ``cfilt``
     - aborts at 563.75 ps, trouble at ``vctrl``, so the filter was not kept
   * - 2
     - the same read with every detector output into a kit buffer, with and without the filter
     - runs to the end at 2 ps, 100.03 ps (100.02 ps at 1 ps before)
   * - 3
     - the failed run's whole sweep deck at 2 ps with the buffers and the filter
     - runs to the end, INL 1.24 LSB, sum_edge 44.9 ps
   * - 4
     - the bench with the buffers (``signoff sim``, run ff1)
     - all eleven reads pass at 2 ps, the sweep stops on the dcc's new port (netlists changing under the run)
   * - 5
     - the same bench (run ff2)
     - runs to the end at 2 ps in 24.2 CPU minutes, INL 1.64 LSB, sum_edge 45.5 ps, but the dcc netlist of that moment joined its hold level to the bench's force_mid (0 V) and ph4 came 115 ps after ph0, so the figures were not kept
   * - 6
     - the same bench (run ff3)
     - runs to the end at 2 ps in 21.4 CPU minutes, INL 1.235 LSB, sum_edge 44.9 ps, largest step 1.536 LSB, ph4 99.95 ps after ref

The same bench also gave an INL of 1.069 LSB and a sum_edge of 53.7 ps at tt (run tt1) and 0.891 LSB and 63.2 ps at ss (run ss1), with no deck aborted at any corner. The line bench's own deck leaves the same outputs unloaded.

With the logic's inputs moved into the line bench's own deck, so that the line and model benches load the detector outputs too, one point of the model bench's whole-product sweep at ff (band 0, third vctrl point) lost its operating point at a 1 ps ceiling ("timestep too small" at the initial time point, trouble at inp), while the same deck without the buffers ran. The sampler outputs have no DC level, and a buffer's input at mid-rail leaves Newton a high-gain node. A ``.nodeset`` of 0 V on the eleven detector outputs gives the solve a start, and the same point then runs to its end.
