Order bench fails at ss and ff after the conditioning stage
============================================================

The order bench met ``order_detect`` at tt, ss and ff on the bare line. After the conditioning stage and the 100 ohm band drivers were added to its deck, the CI run of commit 2351ba5 read detect_ok = 0 and window_ok = 0 at ff, with correct order words, and stopped at ss with "no band reaches T/2 with full swing inside the vctrl staircase". The cause has not been found. Likely places to look are the staircase's 600 ps dwell, which may be too short for the bias to settle behind the extra stage, and the window margins, which were already within about 1 ps of the +/-10 ps and +/-20 ps cases at ff. No fix is made yet, and both corners stand in the pending list.
