Window edge moved by one sweep step
===================================

With the forwarded clock moved to a behavioural source and 0.15 fF of wire added on its inputs (no other change at tt), the model bench's early window edge read 15.62 ps against 16.98 ps before (a run at tt that was not kept, against build/runs/base_model_tt, transistors), while every other figure of the fit moved by less than 0.2 ps or 5%. The early flop read 0.414 V at an offset of -16.30 ps in the new run and 0.165 V at the same offset in the old one, so the read fell on the other side of vdd/2 and the edge, taken midway between the two reads across which the flop changes, moved by one step of the duty sweep (1.37 ps of offset). A flop read half a period after a clock edge that lands within a few tenths of a picosecond of its threshold is not yet resolved, so such a read can turn with any small change of the time steps.

The sweep now steps 0.6 ps of input duty near the early edge and 1.1 ps near the late edge at every corner, against 1 and 1.5 ps before. Its reads around the edges lie 0.64 to 0.92 ps of offset apart (runs build/runs/fin3_model_tt, ss and ff), so a read that turns moves an edge by at most 0.46 ps. The lead flop's edge still lies between reads 3 ps apart, and at ff such a read turned and moved its figure by 2.8 ps (section Results of the phase-domain model's reference). It has 33 steps against 32, and its first read now falls inside the pump's knot at -20 ps (failure note "First read after the release in the pump row").

The line and window runs have since returned to pwl sources (failure note "Behavioural forwarded clock slowed the line run"), and the finer sweep stays.
