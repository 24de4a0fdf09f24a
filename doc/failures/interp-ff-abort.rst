Interpolator bench aborts at ff
===============================

At ff the interp bench found its operating point (band 4, vctrl 0.359 V, line at 100.02 ps after 16 periods), but the 64-code sweep stopped at 10.8 ns with "timestep too small" on the branch of the source that holds vctrl, first at a 2 ps ceiling and again at 1 ps (``signoff sim`` of bench interp at ff, transistors). Two of the operating-point reads had aborted the same way at 2 ps and passed at 1 ps. The earlier ff run with this revision's band loads and the previous pi sizes ran to the end (INL 1.00 LSB), so the change of the summing capacitors and end units or the longer settled reads are the likely places to look. No fix is made yet, and pi_inl and pi_sum_edge at ff stand in the pending list.
