Receiver's coupling nodes kicked at the start of every run
==========================================================

The lock runs of this revision ended with trim still falling 0.39 to 0.75 mV over their last 50 cycles (runs build/runs/c1_tt, c1_ss, c1_ff and c1_47, transistors). The lock run now prints the dcc's input (ph0b less ph4b) over its last 50 cycles against the dcc's zero, and by the reads' dcc gain the dcc held 3.2, 2.0, 3.6 and 3.8 mV of trim below where those runs ended (tt, ss, ff and tt at 47% duty). The reads had therefore put the preset trim too high.

A read held at the tt lock point (band 2, vctrl 0.3277 V, trim 0.3670 V) and run on to 6.2 ns read a dcc input of 1.5 mV over cycles 7 and 8, where a read measures, and 2.27 mV at 5.7 ns, still rising (build/exp/slow, transistors). The same read with the detector released and vctrl on the filter also read 2.27 mV at 5.7 ns, so the pump's kicks are not the cause. The receiver's coupling nodes are. Started at their settled levels (303.6 and 301.8 mV, the DC solve plus the shift from the receiver's own 40 ns run), gp and gn averaged 317.0 and 317.1 mV over the first two cycles and then fell back with a time constant near 6 ns, and their difference reached its settled 1.9 mV only as they did. The receiver alone shows the same lift of about 14 mV at its start, whether its input starts at the low level or at its mean crossing, so the lift comes from the receiver's own first edges.

Bench switches that held gp and gn at their settled levels until the input's first mean crossing (18.75 ps) left them 13 to 20 mV apart, because the input charges the coupling capacitors through the switches (receiver alone, build/exp/slow). Started 13.4 and 15.3 mV lower instead, the read at the lock point read a flat 3.2 mV from its fourth cycle on, which is where the lock run ends up (2.59 mV at 1.1 mV less trim, about 3.2 mV at the preset trim).

Fix: the reads save gp and gn, the first read measures their mean over its first two cycles less their start (the kick), and every later read and the lock run start them that much lower. The kick read +14.1 and +14.6 mV at tt, +10.9 and +11.3 mV at ss, +19.6 and +20.3 mV at ff, and +14.2 and +14.6 mV at tt with the input at 47% duty (gp and gn, runs build/runs/c2_*). The part that moves the duty is the difference between the two. It was -0.4 to -0.7 mV in the first reads, -0.8 to -1.1 mV in the later reads at tt, and -1.9 mV in the read at the tt lock point, so the fix takes up only part of the error. The runs with it are in the failure note on the lock run's quadrature error (attempt 7). A kick measured in each read's own state was not tried.
