Averaging filters had not settled in the dcc cases
==================================================

The dcc cases first ran for 8 ns from initial conditions on the averaging filters, and the currents of the equal-high-time cases still drifted by 24 nA between the first and second halves of the run at tt.
The filters settle with about 7 ns, because the preamplifier's gates add to their capacitors, and the initial conditions miss the inverters' own output levels.
The dcc deck now runs 150 cycles and averages the last 50, where the drift is under 6 nA in 5 ns.
