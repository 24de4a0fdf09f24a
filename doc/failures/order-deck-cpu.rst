Order deck over its CPU share
=============================

The order deck took 10.47, 14.18 and 10.47 CPU minutes at tt, ss and ff in the CI run of 44e6e0b, against a share of 4.
Once its band followed the sequencer's rule, its first lock-point run at tt read ph0 1.10 ps from ref, and the 21-cycle run with its placement reads was repeated (11.69 CPU minutes, run build/ordx/n1_tt).

Cause
-----

Almost all of the time is device evaluation in the loaded line, and the deck's rows need about 100 input cycles of it.
In a 15-cycle run at tt, 89% of the transient time went to loading the matrix, at 119 time points a cycle and 3.9 Newton iterations a time point (run build/ordx/e2k_tt), so a cycle costs 5 to 6 CPU seconds at tt.
The lock-point run started from the chosen band's read and a delay gain of 0.3 ns/V, while the gain at the lock point lies between 0.24 and 0.40 ns/V over the corners, so its first guess often misses by more than 1 ps.

Fix
---

The deck solves with KLU, which takes the same time points and iterations as Sparse here for a fifth less CPU time (runs build/ordx/e2k_tt and build/ordx/e2s_tt).
A 6-cycle probe at the first guess and a secant through both reads place the lock-point run.
The sweep has 7 magnitudes a side at the same step, because the edges lie 1.36 to 1.39 times the window delay from ref at every corner.
The deck still needs about 98 cycles and stays above its share, because the share holds about 40 cycles at tt and 35 at ss.
