ss lock run started short of 40 ps
==================================

The lock bench's last read stepped vctrl down only to the window's bottom (0.2 V). At ss the search chooses band 0 from the window top, and band 0 reaches only +32.1 ps at 0.193 V, so the ss run started at +29.1 ps instead of the 40 ps that the lock run asks for (runs build/runs/f_ss of the lock bench's rework, transistors). The bench of the previous revision had reached +39.9 ps there because its reads went down to 0.1 V.

The read now steps down to 0.1 V, below the pump's window, where the rbias floor keeps every band switching. Band 0 at ss reads +42.5 ps at 0.100 V, and the preset of 0.123 V starts the run at +39.6 ps. With the run's stop at 110 cycles after the release that run read locked = 0 (build/runs/lock_ss): the phase error reached -3.3 ps by 17 ns, but vctrl still rose by 2.1 mV over the last 50 cycles, and dj read 1.17 ps because those cycles held the end of the settling. The run now stops 160 cycles after the release.
