rx bench drove the dcc with twice the intended difference
=========================================================

The model bench's dcc run gave a loop time constant of 94.6, 77.9 and 115 ns at tt, ss and ff, against 48, 37 and 52 ns from the rx bench, although both agreed on the integrating capacitance and the receiver's duty gain.

The rx bench drove ph4 high for T/2 + d and ph0 as its complement, which is high for T/2 - d, so the dcc saw a high-time difference of 2d. Its loop cases set d to K times their trim offset, where K is already the difference of ph4 and ph0 per volt of trim, so they fed the dcc twice the receiver's difference and read twice the loop's conductance. The stimulus check compared only ph4's high time with d and passed. The long cases were labelled ±4 ps and drove ±8 ps, so ``dcc_gain_na_per_ps`` was twice the current per picosecond of difference, and ``dcc_residual_ps`` was half the difference left where the loop settles.

The bench now drives ph4 high for T/2 + d/2, so that ph4 minus ph0 is d, and checks ph4's high time minus ph0's against d. The long cases keep their stimulus and are labelled ±8 ps. At tt the loop's time constant became 81.8 ns and its bandwidth 1.95 MHz, below the 2 MHz floor of ``dcc_bw`` (run build/h_rxpf/new7_tt, transistors). The row is listed as pending. The model bench's figures were right.
