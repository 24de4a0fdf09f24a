Order bench read a drifting line
================================

At ss the offset cases read window events that the flops did not make in the cycles that were checked, and ph0's offset from ref drifted from 26 ps to 7 ps during a run that should have held it at 10 ps.
The runs started with every node at zero, and the line's bias takes more than a nanosecond to settle from there, so start-up events overlapped the first clear and were held.
The operating point does not converge with the band loads, so the bench now starts the bias at the levels that its vctrl staircase measured near the lock point and clears the holds at 1.2 ns, and the order bench then held each offset within 0.4 ps after the clear at tt, ss and ff.
