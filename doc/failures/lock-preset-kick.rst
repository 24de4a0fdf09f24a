Lock run loses its vctrl preset in the first step
=================================================

The lock runs of this revision at tt and ss (``signoff sim`` of bench lock, transistors, 100 ns) were meant to start with the line 40 ps long at the vctrl that the preset reads found (0.268 V at tt), but vctrl read 0.448 V at the first time point. Under ``uic`` the MOS capacitors of the filter start with their inner nodes at 0 V, and the first step charges them through the gate and kicks vctrl by about 0.18 V. The loop therefore started with the line short, not long, and the printed preset error was not the one the run used.

The lock deck now holds vctrl and trim at their presets through bench switches for the first nanosecond, long before the detector is released. A 3 ns run of the tt deck with the fixture held vctrl at 0.2684 V until the switch opened and read 0.265 V 2 ns later. No whole lock run with the fixture has been made yet.

Both runs ended unlocked by the bench's definition although the phase error was steady (-1.19 to -1.33 ps over the last 50 cycles at tt, -3.32 to -3.54 ps at ss): vctrl still moved 1.08 mV (tt) and 2.61 mV (ss) over those cycles, against 1 mV. The drift follows the dcc, whose 38 to 53 ns time constant is not settled 36 ns after the release. A preset held correctly makes this worse, because the dcc then integrates the duty distortion of the long line (ph4 high 6.4 ps shorter than ph0 at the tt preset) for the 64 ns before the release. The lock bench needs either a run long enough for the dcc to settle (about 250 ns, some two hours of CPU a corner) or the two-run form that the specification allows above 30 minutes a corner. Neither is built.

The fixture held: the lock runs of the next revision started at their presets (vctrl 0.2684 V at tt until the switch opened). The drift after the release was cured in the dcc, which now stops integrating before the release (see the failure note on the dcc's wind-up), and every lock run then locked inside 100 ns.
