Product deck aborts at 3 and 4 ps step ceilings
===============================================

The line bench's deck with the product's cells aborted with "Timestep too small" at a 4 ps ceiling in trap, with the trouble at the receiver's input node (48.75 ps and 196.75 ps into two runs at tt), and also with gear. A 3 ps ceiling aborted the same way in band 2 at tt. ngspice still exited with code 0. With a 2 ps ceiling tt and ss ran to the end, but at ff band 2 at vctrl = 0.2 V aborted at 369.75 ps (trouble at inp again) and band 6 at 0.2 V found no operating point.

The tighter tolerance (``reltol=1e-4``) cleared that one point in an exploratory run but cost 40% more CPU, and a whole ff run with it still aborted twice at inp (bands 0 and 2). A 1 ps ceiling cleared the aborted point that was tried, at 75% more CPU. The bench therefore keeps the 2 ps ceiling for the sweep and runs every point whose transient aborted, or whose operating point failed, once more alone with a 1 ps ceiling, and it fails if that run aborts too. It prints how many points were rerun. ``itl4=100`` found band 6's operating point at ff in an exploratory run and is kept.

A staircase of vctrl levels in one transient a band was tried to save the operating points and the settling of each point, but the bias takes about a nanosecond to settle after a vctrl step (band 0 at tt still moved 0.65 ps on the third cycle of a 50 mV step), so each point runs from its own operating point.

The ceiling was tried again after the detector outputs were loaded by the logic's input buffers, on one point of the product deck (band 3 at vdd/2, 5 GHz, build/x_step). At tt a 3 ps ceiling ran to the end and gave 98.57 ps against 98.54 ps at 2 ps and 98.52 ps at 1 ps, but 4 and 6 ps aborted, and at ff every ceiling from 3 ps up aborted, each time with the trouble at inp and after singular-matrix warnings at the inner nodes of a band capacitor of refb's load. Gear, ``minbreak=1e-14``, looser ``reltol`` and ``cshunt`` of 0.01 or 0.1 fF on every node did not clear it at ff (cshunt=0.1 fF ran at tt only). The sweeps therefore keep the 2 ps ceiling. KLU gave that point the same delay in 16% less CPU, but with KLU in signoff's header the operating points of the lock bench's bias deck (tt and ff) and of the pump deck of the pfdcp bench (tt) failed, after singular-matrix warnings at the inner nodes of kit devices, where Sparse finds them. signoff's header therefore keeps Sparse, and only the decks that start under ``uic`` (the lock bench's reads and lock run) ask for KLU themselves.

The ceiling was tried once more on the revision with its own bias for pre and the dummy stage, on stepped reads of the loaded line at 3 GHz and tt (band 0 at 0.2 V first, runs under build/line_runs). At 4 ps the transient aborted at 482 ps in trap, at 215 ps with gear and at 77 ps with trap and ``xmu=0.3``, each time with the trouble at inp and, in trap, after singular-matrix warnings at the inner nodes of two band capacitors. At 3 ps it ran to the end and read within 0.1 ps of 2 ps, but the steps took more Newton iterations and the CPU time a nanosecond fell by only about 10%. ``reltol=2e-3`` at 2 ps left the iterations at 3.8 a time point. The bench keeps the 2 ps ceiling.
