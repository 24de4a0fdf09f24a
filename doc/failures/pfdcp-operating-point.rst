No operating point with the detector cell
=========================================

With the product's detector cell on ref and fb, the offset sweep stopped before the transient because the operating point did not converge. The cell's clocked flops have nodes with no DC path while their clocks are static, and the forced-level deck, where vctrl starts at 0 V, failed in the same way. Every transient deck of the bench now sets rshunt to 1 Gohm, which draws under 1 nA from any node, and all of them start (bench pfdcp, transistors).
