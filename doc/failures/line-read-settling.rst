Line reads short of the settled delay
=====================================

The line bench read each point 3.75 periods into a run at 5 GHz and 4.75 periods at 3 GHz. Those reads came out short of the delay that the line keeps later in the same run. At tt in band 3 at 0.3463 V (5 GHz), one read of 14 periods gave 97.9, 99.7, 100.9 and 101.7 ps on periods 2 to 5 and 102.8 ps from period 12 on (build/exp/r1, transistors). At 3 GHz in band 7 at 0.2 V the delay rose from 236.2 ps on period 4 to 243.2 ps from period 12 on (build/exp/long3). The lock points that the line and interp benches found therefore sat about 9 mV of vctrl away from the loop's.

Cause
-----

The delay settles with a ratio of about 0.6 a period at both frequencies, a time constant near 0.4 ns at 5 GHz. In a dump of every node of that run (build/exp/r4) the starved rails moved with that time constant (the NMOS rail of stage 2 rose from 52 to 61 mV on average), vbn and vbp settled within about 1.2 ns, and the band capacitors' inner nodes over several nanoseconds. Presetting every band capacitor's inner node to vdd/2 (build/exp/r2), and vbn and vbp as well to their settled averages (build/exp/r3), moved period 2 by 0.3 and 0.45 ps and the later periods by less, so neither is the main cause. The starved rails have no level that the bench could preset without a settled run.

Fix
---

Every read now runs 7 periods at 5 GHz and 5 periods at 3 GHz, and its delay is the limit of the last three periods' delays taken as a geometric series. A read whose last two periods differ by more than 0.1 ps and that does not shrink by a steady ratio below 0.85 fails. On the two long runs above, the limit of periods 5 to 7 gave 102.85 ps against 102.81 ps, and that of periods 3 to 5 at 3 GHz gave 243.4 ps against 243.2 ps.
