Preset reads measured before the bias had settled
=================================================

A read of the product starts under ``uic`` with most inner nodes at 0 V. In the first 0.3 ns the stages' first edges pull vbn about 40 mV below its bias solve (0.320 V to 0.278 V at tt), and vbn then recovers with a time constant of about two cycles. In a read with vctrl under the pump's force, the filter's MOS capacitor also kicks vctrl up by about 80 mV, and the force takes it back over about 2 ns, so the first forced reads measured band 4 at tt at a mean vctrl of 0.3637 V while the force holds 0.3548 V. A read of 11 cycles measured over its last 3 therefore read band 4 at tt at +15.1 ps where the same deck settles at +11.8 ps (run folder build/runs/p2_tt), and the levels of a read in vctrl steps, two cycles apart, looked nearly equal (+20.6 ps and +21.8 ps at 0.314 V and 0.264 V, build/runs/p1_tt).

Every read now holds vbn and vbp, and under a force also vctrl, at the bias solve through bench switches for the first 0.4 ns. The same read then stays within 0.5 ps of its settled error from the sixth cycle on (22-cycle probe at tt, run folder build/runs/x3, transistors). The bias solve under the force gives the level that the pump then holds under switching (0.3548 V at tt), so a forced read settles like the others and runs 9 cycles.
