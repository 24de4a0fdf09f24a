Repeating pwl sources dropped a point
=====================================

The first form of the rx deck drove every clock from a ``pwl`` source that repeats one period (``r=``). In the release part at tt, ph4 fell from 0.63 V to 0.028 V for one time point at 11.449 ns, where a rising ramp ends and the repeat begins, and rang for several steps after it, so the stimulus check failed with a period that varied by more than 10% (run build/d1_tt, transistors). A 150-cycle test of the same source beside a ``pulse`` source showed the same fault on the ``pwl`` copy only.

Every clock of the deck is now a ``pulse`` source in series with a ``pwl`` ramp that holds it at its mean until its first edge. The probes' filter states then matched those of the command bench on the same netlists within 1e-10 V (runs build/d3_tt and build/old_rx_tt).
