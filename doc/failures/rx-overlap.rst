ck and ckb overlapped at the loop's operating point
===================================================

An exploratory closed-loop run at tt (receiver and dcc, with a cross-coupled inverter pair standing in for the line, and a 52% input duty) settled with ph4 and ph0 high for equal times but with ck high 51.4% and ckb high 51.6% of the period, 3.1 ps of skew between them.
The two outputs are squared separately, so the trim offset that the loop needs moves each output's crossing of its own inverter threshold by a different amount, and the PFD, which sees ck alone, would then see the line's input about 1.5 ps away from ck.
Weak cross-coupled keepers (1 fin) now join the two restorer midpoints, which cut the skew at the trim extremes to 1.5 ps in the rx bench at every corner. Keepers of 2 fins cut it to 0.4 ps but made the operating point fail at ff.
