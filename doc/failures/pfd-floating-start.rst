Detector start with both inputs enabled
=======================================

The first offset sweep stopped before the transient began, because the operating point did not converge. With both enables tied high and both inputs low, the dynamic nodes of the detector float and have no defined DC level. The testbench now holds the enables low for the first period, which clears the detector into a static state, and the sweep ran at tt (bench pfdcp, transistors).
