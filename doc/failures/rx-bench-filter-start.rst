dcc cases started their filters off their settled levels
========================================================

The rx bench started each averaging filter of the dcc at vdd times its inverter input's low time and averaged the held currents over cycles 80 to 119. An 80 ns run of the long cases at tt (build/h_rxpf/long, transistors) settled at -231.1 and +222.1 nA, against -221.0 and +232.3 nA from the bench (build/h_rxpf/old_rx_tt). Their sum, which sets the residual, was off by 20 nA, about 0.35 ps of high-time difference, and the filters settle with a time constant of about 7 ns.

Two things were missed. Each inverter's mean output sits 5 to 8 mV below vdd times its input's low time, because of its own edges and the pull of its filter through its on-resistance. A run also begins at the rising edge of ph4, where each filter's ripple is at an extreme, 2.7 mV from its mean.

The bench now runs a short deck of four probes first (a long ph4 and a long ph0, each with its filters started at two levels 10 mV apart). The two copies give the inverter's sag towards its filter, and so the level at which filter and inverter output agree, and the ripple's offset at a rise of ph4. Each dcc case starts its filters there, interpolated in its difference.

That was not enough for a short run. With 40 cycles averaged from cycle 10, the bench read a residual of 0.007 ps at tt, and an 80 ns run of the two loop cases from the same start (build/h_rxpf/long) settled at 0.286 ps, with the currents still moving with a time constant of about 7 ns after cycle 30. The dcc deck now runs 150 cycles and averages cycles 110 to 149, where that run read 0.26 to 0.28 ps. This roughly doubles the bench's CPU time.

The held currents still depend on something that this does not settle. Over cycles 110 to 149 the bench read -222.7 and +219.5 nA for the long cases at tt (build/h_rxpf/fin3_rx_tt), against -231.1 and +222.1 nA at the end of the 80 ns run of the same two cases in a deck of their own, which had started its filters elsewhere and had not moved for 10 ns. The two runs differ by several nanoamperes, about 0.2 ps of residual, and the cause (a slower state, or the time steps of decks with different cases) is not found.
