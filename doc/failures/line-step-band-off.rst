Stepped line reads dragged by a band bit switched off
=====================================================

The line bench was cut from one operating point a read to one transient a frequency, with the band bits and vctrl stepped between reads. The first such deck swept the bottom of the window in band order 0 to 7 and the top in order 7 to 0 (run build/line_runs/new_tt1, tt, transistors). Reads that followed a bit switching off kept moving. Band 4 at 0.2 V read 175.39, 175.13 and 174.91 ps on its three periods, a ratio of 0.82 a period, so its geometric limit came out at 173.93 ps against 174.79 ps from its own operating point. Band 7 at 0.2 V read 213.34 ps against 213.9 ps, and band 2 at vdd/2 at 5 GHz read 83.64 ps and falling against 83.35 ps.

Cause
-----

While a band bit is high, the inner node of its capacitor sits at vss. When the bit goes low, that node follows its tap through the capacitor, offset by the tap's level at that instant, and the offset leaks away through the 1 Mohm bleed over nanoseconds. Until it has gone, the capacitor works at a bias that it never has in steady state, which the product reaches within microseconds of a band change. From an operating point the node starts at its tap's level with no offset, so a read from its own operating point shows no such drift. A bit switched on is pulled to vss through its switch within picoseconds.

Fix
---

A read whose band switches a bit off now starts a transient of its own from its operating point. The 3 GHz band ends are read in three chains in which bits only switch on (bands 0, 1, 3 and 7, then 2 and 6, then 4 and 5), each band at both ends of the window before the next band, and the 5 GHz reads continue the running transient unless the band search or the vctrl search switches a bit off.

With the chains, every band end at 3 GHz and every 5 GHz read lies within 0.38 ps of the same read from its own operating point at tt, ss and ff (runs build/line_runs/new_tt3, new_ss3 and new_ff3 against old_tt, old_ss and old_ff).
