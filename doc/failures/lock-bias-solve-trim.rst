Bias solve that fails near one trim
===================================

The bias solve of the receiver, replica bias and pump failed to converge at tt for trim from 0.379 V to 0.381 V, through gmin and source stepping, with vctrl under the force (trouble at the receiver's node xa). It solved at 0.370 V, 0.385 V and 0.390 V. The receiver's keepers make a latch with no unique rest state, and a node set on one side of the latch did not help. The lock bench now repeats a failed solve 5 mV and then 10 mV away on either side and starts the read from that solve, while the read itself holds trim at its own level. The receiver's input gates then start about 2 mV (0.45 times 5 mV) from their level at that trim and settle through their bias resistors over several nanoseconds, longer than a read, so a read after a repeated solve carries part of that offset. Its size in a read has not been measured (``benches/lock.py`` at tt, transistors).
