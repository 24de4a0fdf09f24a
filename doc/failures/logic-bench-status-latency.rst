STATUS read before the state snapshot arrived
=============================================

The 2.5 GHz case read STATUS 26 ns after the sequencer entered CAL_FAIL and
got cal_fail = 1 with state = ACQUIRE. cal_fail crosses to pclk through a
two-flop synchroniser, while the state comes as a snapshot under request and
acknowledge and arrives about 30 ns later. Both values were really held, so
the read is legal, but the case now waits 100 clk625 cycles after CAL_FAIL
before it reads STATUS.
