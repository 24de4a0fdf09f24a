Preset reads measured before the bias had settled
=================================================

A read of the product starts under ``uic`` with most inner nodes at 0 V. In the first 0.3 ns the stages' first edges pull vbn about 40 mV below its bias solve (0.320 V to 0.278 V at tt), and vbn then recovers with a time constant of about two cycles. In a read with vctrl under the pump's force, the filter's MOS capacitor also kicks vctrl up by about 80 mV, and the force takes it back over 2 ns. Reads of 10 cycles measured over their last 3 therefore saw the line 3 to 15 ps longer than when settled (band 4 at tt read +15.1 ps, settled +11.8 ps), and the levels of a read in vctrl steps looked nearly equal (+20.6 ps and +21.8 ps at 0.314 V and 0.264 V).

Every read now holds vbn and vbp, and under a force also vctrl, at the bias solve through bench switches for the first 0.4 ns. The same read then stays within 0.5 ps of its settled error from the sixth cycle on (22-cycle probe at tt, run folder build/runs/x3, transistors). vctrl under the force still needs about ten cycles to reach the force level from the bias solve's, because the solve has no switching (0.3637 V against 0.3545 V at tt), so a forced read settles for 14 cycles.
