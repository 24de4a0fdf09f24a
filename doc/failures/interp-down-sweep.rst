Interpolator INL read from one direction only
=============================================

A shorter sweep for the interp deck stepped up through all 64 codes and then down across the eight segment boundaries only, reaching each boundary by a jump inside its segment, and took the INL from the upward sweep. At the former bench's tt operating point (band 3 at 0.3542 V) it gave an INL of 0.773 LSB and a largest step of 1.264 LSB (build/h_lp/interp_old_tt, transistors), where the full up and down sweep on the same deck gives 1.071 LSB and 1.368 LSB (build/h_lp/interp_full_tt).

Cause
-----

At two periods a code each step is still settling when the next one comes, so a code's delay lags in the direction of travel and the two sweeps differ by up to 0.63 LSB. At tt the downward sweep is the worse one, and the shorter sweep left it out.

Fix
---

The deck sweeps every code up and down again, and inl_lsb is the worse of the two sweeps, as before. The sweep is 55 ns of the loaded line instead of 35 ns.
