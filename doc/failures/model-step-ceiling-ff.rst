Loaded-line runs abort at a 3 ps ceiling at ff
==============================================

The model bench's loaded-line transients were moved from a 2 ps to a 3 ps ceiling on the time step to save CPU. At tt and ss they ran to the end, but at ff the line run, the window run and the dcc run all aborted with "Timestep too small" at the forwarded clock's input node (``inp``, ``inpunder``) within their first 0.22 ns, with KLU and with Sparse alike (run build/m_fin1_ff). A 4 ps ceiling had already aborted the same way at tt. The node is driven through 50 ohm into the receiver's coupled input, and why the step collapses there was not studied.

The bench now tells an operating point that KLU does not find (the line run at ss) from an abort during the transient. The first is run again with Sparse at the same ceiling, and the second at the next smaller ceiling with the same solver. At ff the runs then go to 2 ps with KLU, and the bench used 7.71 CPU minutes there (run build/m_fin_ff), against 8.66 when every abort was also retried with Sparse at 3 ps before stepping down. The input network is shared with the other benches that drive the receiver, so it was not changed here.

With the forwarded clock taken from a behavioural source, which sets no breakpoints, the line run at ff still aborted at ``inp`` within 0.12 ns at 3 ps, with KLU and with Sparse (development runs in build/probe/lineff). It also aborted with 0.15 fF of wire on ``inp`` and ``inn``, with the input rising first instead of falling, and with a source whose breakpoints held the step near 2 ps for the first 0.3 ns, after which the run aborted at the next input edge (0.34 ns). The abort therefore recurs at every input edge at ff, and the bench keeps its step-down to 2 ps there.

