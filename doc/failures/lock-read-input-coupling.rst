Lock reads at 47% duty start the receiver's coupling wrong
==========================================================

The lock run at 47% duty (``signoff sim`` of bench lock47 at tt, transistors) settled in phase but read locked = 0, because trim fell 9 mV over the 36 ns after the release and vctrl followed it. Its reads had found the lock point with ph4 and ph0 high for equal times (0.04 ps), yet the closed loop showed ph4 high 5 ps longer than ph0 at the same trim. The bench solved the receiver's operating point with both clock inputs at the common mode, which is the mean of a 50% input only. The receiver is AC coupled, and its coupling capacitors take about 8 ns to move to the mean of a 47% input (6 mV lower on inp, 6 mV higher on inn), so every 2 ns read saw a crossing point that the loop leaves soon after its start.

Fix: the bias solve puts each clock input at the mean level of its own waveform for the run's duty (``input_means`` in the lock bench), so the reads and the run start with the coupling charge of the input they carry. The 47% run then found trim 0.4125 V in place of 0.4366 V and locked (locked = 1, static error 1.03 ps).
