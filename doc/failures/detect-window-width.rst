Lock window too wide at ss
==========================

The first window delay (two 1-fin inverters at 42 nm) delayed by 22 ps, and the window flops add about 5 ps of setup on the edge it makes, so offsets of ±18 ps still read in window at tt.
A delay of 3 and 4 fins put the window edges at ±15 ps at tt but beyond ±20 ps at ss, because the delay and the setup both grow by about 1.8 times from ff to ss.
The delay is now two 21 nm low-threshold inverters of 4 and 5 fins, which puts the edges near ±14 ps at tt, ±19 ps at ss and ±11 ps at ff, as an offset sweep of the window flops with schematic transistors at each corner showed.
