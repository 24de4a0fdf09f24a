Bias solve that fails near one trim
===================================

The bias solve of the receiver, replica bias and pump failed to converge at tt for trim from 0.379 V to 0.381 V, through gmin and source stepping, with vctrl under the force (trouble at the receiver's node xa). It solved at 0.370 V, 0.385 V and 0.390 V. The receiver's keepers make a latch with no unique rest state, and a node set on one side of the latch did not help. The lock bench now repeats a failed solve 5 mV and then 10 mV away on either side and starts the read from that solve, while the read itself holds trim at its own level. The receiver's input gates then start about 2 mV (0.45 times 5 mV) from their level at that trim and settle through their bias resistors over several nanoseconds, longer than a read, so a read after a repeated solve carries part of that offset. Its size in a read has not been measured (``benches/lock.py`` at tt, transistors).

A first run of the bench at tt with the receiver's settling hit the same range with trim at 0.380 V (transistors, stopped during its lock run). It compared the receiver's settled coupling nodes at 0.380 V with the DC solve at 0.385 V, so gp and gn came out 2.1 mV apart instead of about 4 mV, and every later read and the lock run started with that error. The bench now also solves as far the other way (0.375 V) and averages the two solves, which stands for a solve at the read's own trim, and the receiver's settling runs at the trim of the solve that it is compared with.

The DC sweep that finds the dcc's zero carries the receiver on trim and failed the same way in the first lock47 run, at trim 0.4146 V with the trouble at xa (run build/runs/rev47_tt, transistors). It is now repeated 5 mV and then 10 mV away on either side. At tt the zero moved by less than 0.1 uV when the receiver was left out of the sweep, and by at most 0.05 mV (about 0.015 ps) for trim from 0.367 to 0.377 V (build/exp/dcc), so a sweep a few millivolts away gives nearly the same zero.

The failed solves were also the bench's most costly ones. After gmin and source stepping, ngspice tried its transient operating point, which ran about 17 s of CPU before it failed too, and in batch mode the ``.op`` ran once more after the control block, so a failed solve took about 35 s. At tt the trim probe of the first band puts trim at 0.380 V, in the failing range, and the solve for the receiver's settling and the read's own solve each failed there once (70 s of the presets' 7.8 CPU minutes, run build/runs/p0_tt). The bias solve and the dcc sweep now turn the transient operating point off, so a failed solve ends after about 2 s and is repeated nearby as before, and the bias deck quits after writing its result. A solve that converges gave an identical raw file either way (tt, trim 0.35 V, build/exp/prof).
