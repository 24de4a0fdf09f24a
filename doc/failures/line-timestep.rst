Transient aborts with a 4 ps step ceiling
=========================================

The line's transients at tt aborted with "Timestep too small" (trouble with node vbp or the clock driver's input) at a 4 ps and at a 3 ps ceiling, in trap, at random points of the vctrl sweep, and ngspice still exited with code 0.
The cause is a convergence failure of the BSIM-CMG models that a shorter step avoids.
The line bench therefore runs with a 2 ps ceiling and fails when its log reports an aborted transient, which cleared every point at tt and ss (``signoff sim <config> line``, transistors). At ff two points (band 7 at vctrl = 0.535 V) still abort at 24 ps with the 2 ps ceiling, and that case is open.
