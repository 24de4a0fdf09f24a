Interpolator bench over its CPU share
=====================================

The interp bench printed 21.5, 25.4 and 23.3 CPU minutes at tt, ss and ff in the CI run of 44e6e0b, against a share of 4 minutes a corner.

Cause
-----

Nearly all of the time goes into the sweep. Its 16 periods at code 0 and 129 code windows of two periods are 54.46 ns of the loaded line (31377 time points at the 2 ps ceiling at tt), and the loaded line costs 21 to 25 CPU seconds a nanosecond. A window cannot be shortened without reading the step less settled, because the pi's self-biased output stage settles with a time constant of 2.4 to 4.7 periods and each code is read at the last edge of its window (failure note "Interpolator INL with one period a code"). A sweep read in one direction only moves the figures, because the two sweeps lag in opposite directions (failure note "Interpolator INL read from one direction only").

Fix
---

Only the reads were cut. The band reads run back to back in one transient of 5-period reads, and the vctrl read that lands within 0.2 ps goes on into the sweep instead of being run again from a new operating point. The deck saves only the vectors that it reads. This removes about 3 ns of the loaded line and one or two operating points at every corner, and every figure agrees with the previous deck within 0.001 LSB (build/cut_tt, build/cut_ss and build/cut_ff, transistors). The printed CPU time, 21.9, 25.1 and 23.9 minutes, did not fall against the CI run, because these runs took 4 to 8% more CPU time for each simulated nanosecond on the shared machine. The previous deck run again at tt on the same machine (build/prev_tt) printed 22.35 minutes, 2% more than the present deck.

The share cannot be reached by a deck that reads the present figures on the product's single pi. The figures that the rest would need are given in Phase interpolator and divide-by-8, sections Bench cost and Output stage settling.
