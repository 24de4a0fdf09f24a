Detector sweep at a 4 ps step ceiling
=====================================

The offset sweeps of the pfdcp deck were tried with a 4 ps step ceiling to save CPU time. The zero-charge offset at vdd - 0.2 V moved from +0.22 ps with a 2 ps ceiling to -0.95 ps (tt, runs build/pf4_tt and build/pf6_tt, transistors), the mid-window offset from +0.49 to +0.20 ps, and the slopes of the net charge changed by 2 uA. The run took about a fifth less time. The net charge of a cycle is the small difference of two pulses of about 40 uA, so a coarser grid on the pulse edges moves it by a large share of the 1 ps limit. The sweeps keep the 2 ps ceiling.
