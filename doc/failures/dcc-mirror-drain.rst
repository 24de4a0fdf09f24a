Unequal mirror drains offset the duty loop
==========================================

A symmetrical transconductor with 84 nm mirrors in weak inversion drove 20 to 70 nA into trim with equal high times at trim = 0.33 V, which left 0.4 ps of high-time difference in exploratory runs at tt.
The output devices and the second mirror sat 0.1 to 0.3 V of drain voltage away from their diodes, and drain-induced barrier lowering in weak inversion moves the current by several percent for each 0.1 V.
The mirrors are now 168 nm long with about 0.1 V of source degeneration, the NMOS diode sits near mid-range trim (R11, R12), and R9 is 3% below R7 to cancel the rest at mid-range trim.
The rx bench now leaves 0.12 to 0.13 ps at tt, ss and ff where the loop settles (transistors).
