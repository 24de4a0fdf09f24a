Time step failure in the offset sweep
=====================================

The offset sweep stopped at 16.3 ns with a time step too small when the largest step was 2 ps. ngspice exits with code 0 in that case, so the bench reads the log and checks that every wave file reaches the end of its run. The sweep now uses a largest step of 1 ps and completes at tt, ss and ff (bench pfdcp, transistors).
