Whole DLL deck without an operating point
=========================================

With the redrawn band loads in place, an operating point of the lock bench's deck still failed at tt: gmin stepping and source stepping failed, and the transient operating point had not finished after 340 s of CPU. Operating points of the blocks alone converged for the receiver, duty correction, line, detector, pump and interpolator, and failed for the divide-by-8 alone even with every internal node in ``.ic``, with every node reading nan after the first iteration. The divider's dynamic nodes leave it without a DC solution. The lock deck and the preset reads therefore keep ``uic``. Their start state is no longer typed: an operating point of the receiver, bias and pump alone, solved by the bench at the run's own vctrl and trim, gives the receiver's coupling nodes and the pump's filter nodes, whose time constants of 10 to 20 ns would otherwise outlast the run.
