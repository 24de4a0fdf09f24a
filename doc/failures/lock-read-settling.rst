Preset reads that drifted through their whole length
====================================================

The first preset reads of the lock bench gave different high-time differences at one bias point from one run to the next (+0.91 ps and -0.02 ps at tt, vctrl = trim = 0.35 V, band 0), and the trim solved from them walked far from the balance at tt and ss. At tt the bench then stopped on a singular-matrix warning of a bias solve, which gmin stepping had cured (the bench no longer stops on that warning), and at ss on a read in which ph0 no longer followed ref. A read of 16 cycles showed ck's high time still moving by 0.15 ps a cycle at its end. The deck writer used one name both for the operating point of the receiver, bias and pump and for the levels of the tie cells, so the reads started with the receiver's coupling nodes at 0 V, and those settle with a time constant of about 6 ns through 300 and 360 kohm. The read deck now carries the bias solve in its ``.ic`` lines, and a unit test checks it (``benches/lock.py`` at tt and ss, transistors).
