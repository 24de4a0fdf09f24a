Pump operating points without the shunts
========================================

The pfdcp deck sets rshunt to 1 Gohm, because the detector cell's flops have nodes with no DC path. The shunt on vctrl draws up to 0.5 nA from the source that holds it, against idle currents into vctrl of a few nA. The deck was changed to raise rshunt to 1e15 ohm for its DC points and to restore it for the transients. The first operating point then failed in dynamic gmin stepping, true gmin stepping and source stepping, and the run stalled in the transient operating point until it was stopped (tt, run build/pf5_tt). The deck keeps the 1 Gohm shunts throughout, so ``leak_offset_ps`` includes their current. It reads 0.0156 ps at tt and 0.098 ps at ss, against 0.0099 ps and 0.125 ps from the earlier bench, whose DC deck had no shunts.
