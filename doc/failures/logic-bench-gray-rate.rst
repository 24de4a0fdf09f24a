Interpolator code read back faster than pclk samples it
=======================================================

With the bench's random synchroniser, random_sync_reads read PI = 30 while the
code stepped 33, 32, 31 and stopped at 31, so 30 was never held. The code
steps every 4 clk625 cycles (6.4 ns at 5 GHz), faster than pclk (10 ns), and
two Gray steps can fall between two pclk edges. A bit that arrives one cycle
late then mixes 33 (110001) with 31 (010000) into 010001, the Gray code of 30.
Gray code gives the old or the new value only while the source steps at most
once per receiving period, skew included. The code now crosses to pclk with
the state, as a snapshot under request and acknowledge, and the case reads 780
codes without an illegal one.
