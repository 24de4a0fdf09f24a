dcc residual at ff above its row
================================

With the dcc stimulus corrected, the rx bench read a residual of 0.659 ps at ff (run build/h_rxpf/fin_rx_ff, transistors), against 0.3 ps allowed, while the long cases at the balance gave -237.57 and +237.58 nA, so the dcc's current at zero difference there looked close to zero. The loop cases, at the balance ±20 mV with ±3.97 ps of difference, drove +134.1 and -95.8 nA, whose mean is about 19 nA.

A curvature of the dcc's gain in trim would bias the straight line through two points 40 mV apart, so the loop cases were moved to the balance ±5 mV. The residual at ff stayed at 0.68 ps (build/h_rxpf/fin3_rx_ff), with the loop cases at +47.8 and -8.9 nA. In that run the long cases read -248.4 and +253.7 nA, 11 to 16 nA away from the first run, although their own stimulus, trim and starting levels were the same and only the other cases in the deck differed. The held currents therefore carry a numerical spread of that size, which is 0.3 to 0.5 ps of residual, and whether the residual at ff is above 0.3 ps is not settled by the bench. The loop cases stay at ±5 mV, and the stimulus check was tightened from 0.5 ps to 0.05 ps, because their differences are now about 1 ps. The runs measured the driven differences within 0.005 ps. Both dcc decks at ff were run again with trtol = 1 (build/h_rxpf/tol) and gave the same currents to 0.01 nA, so the spread does not come from the truncation-error control. The decks differ only in the other cases' source breakpoints, which set most of the time points. A reltol of 1e-4 stopped the operating point.

With a 1 ps step ceiling in place of 5 ps the two decks agree (build/h_rxpf/tol, runs fin_rx_ff_1p and fin3_rx_ff_1p): the long cases read -251.1 and +268.8 nA in one and -250.7 and +268.9 nA in the other. The loop cases read +142.6 and -123.9 nA at ±20 mV and +41.2 and -22.1 nA at ±5 mV, which put the residual at ff at 0.28 and 0.30 ps. The 5 ps ceiling is therefore the cause, and it moves the held currents by 15 to 30 nA. The dcc deck took 265 CPU seconds with the 1 ps ceiling against about 96 s with 5 ps. The bench now uses 2 ps (failure note "Duty loop bandwidth below its row once the bench fed the right difference").
