A 6 GHz input locks
===================

input_6g expects CAL_FAIL, but at tt band 0 reaches 60.8 ps at the window top,
so T/2 = 83.3 ps lies inside the line's range. The search reads every band late
at mid-window, takes band 0 from the fallback read at the top, and the loop
locks with the right order (all order bits 0). Calibration can therefore
succeed at 6 GHz, and the case fails on its own expectation. It stays in as a
listed miss. input_above_range places T/2 at 0.9 times the shortest delay of
any band at the window top, where no band can reach it, and reaches CAL_FAIL
without a lock.
