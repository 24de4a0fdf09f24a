Order bench failed at ss and ff after the conditioning stage
===========================================================

After the conditioning stage and the 100 ohm band drivers were added, the order bench stopped at ss with "no band reaches T/2 with full swing inside the vctrl staircase" and read detect_ok = 0 at ff with correct order words.
Two causes were found, one for each corner.

At ss the bench's vctrl staircase held each level for 600 ps, but the bias takes about a nanosecond to settle from its starting level.
The band 0 delays read 104, 102 and 117 ps at vctrl 0.515, 0.427 and 0.338 V while vbn read 0.328, 0.339 and 0.319 V, so the delay did not fall monotonically with vctrl and no two steps bracketed T/2.
The bench now starts every run with the bias and the dcc at their own operating point and finds the lock point by a secant on ph0's offset, one run a level (see the note on probe settling).

At ff the +10 ps case read win_late = 1 although the late flop read in window in every cycle that was checked.
The window edge of the inverter delay sat at about +10.4 ps there, so a cycle near the edge left a runt on the flop's output, which the hold caught.
The window delay was redesigned (see the note on the window spread).
