Product deck aborts at 3 and 4 ps step ceilings
===============================================

The line bench's deck with the product's cells aborted with "Timestep too small" at a 4 ps ceiling in trap, with the trouble at the receiver's input node (48.75 ps and 196.75 ps into two runs at tt), and also with gear. A 3 ps ceiling aborted the same way in band 2 at tt. ngspice still exited with code 0. With a 2 ps ceiling tt and ss ran to the end, but at ff band 2 at vctrl = 0.2 V aborted at 369.75 ps (trouble at inp again) and band 6 at 0.2 V found no operating point.

The tighter tolerance (``reltol=1e-4``) cleared that one point in an exploratory run but cost 40% more CPU, and a whole ff run with it still aborted twice at inp (bands 0 and 2). A 1 ps ceiling cleared the aborted point that was tried, at 75% more CPU. The bench therefore keeps the 2 ps ceiling for the sweep and runs every point whose transient aborted, or whose operating point failed, once more alone with a 1 ps ceiling, and it fails if that run aborts too. It prints how many points were rerun. ``itl4=100`` found band 6's operating point at ff in an exploratory run and is kept.

A staircase of vctrl levels in one transient a band was tried to save the operating points and the settling of each point, but the bias takes about a nanosecond to settle after a vctrl step (band 0 at tt still moved 0.65 ps on the third cycle of a 50 mV step), so each point runs from its own operating point.
