Receiver lost its trim at high input common mode
================================================

With the complementary pair coupled directly to the input, the receiver failed at an input common mode of 0.45 V: the duty cycle stayed between 46.1% and 47.3% over the whole trim range and was not monotonic, ck and ckb crossed up to 17 ps apart, and a single restoring inverter gave 21.7 ps edges.
The PMOS half is nearly off at that common mode, so one output rises only through the weak side.
The pair is now AC coupled (40 fF) with its gates biased from its own common-mode node through 300 kΩ, and each side has a two-inverter restorer, which gives the same duty cycle from 0.30 V to 0.45 V, as seen in exploratory transistor runs of the receiver at tt.
