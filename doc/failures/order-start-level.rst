Order bench receiver stalled after its start
============================================

The first order bench on the loaded line held the receiver's outputs high for the operating point with the forwarded clock already at +100 mV differential.
At tt the receiver's output then fell and stayed low from 0.1 to 0.8 ns, ref did not switch, and the first probes read no full swing in bands 1, 2 and 4 (run build/ordl1_tt, transistors).
The input now starts at its common mode and falls first, as in the interp bench, which starts the same receiver the same way.
With that start ref switches from the first cycle, and ph0's offset at the detector buffers settles to within 0.3 ps a cycle by 1.4 ns, so the probes are read from 1.65 ns and the main run's first clk625 period starts after 1.65 ns.
