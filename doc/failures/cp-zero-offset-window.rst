Zero-charge offset over the window
==================================

With 8-fin switches on both sides and the reference from rbias, the net charge crossed zero at -4.3 ps of offset at ss and -3.3 ps at ff with vctrl = 0.2 V, against -0.1 ps and -0.2 ps at vdd - 0.2 V (development sweeps of pfd, retime and cp behind the detector buffers, seven offsets up to 20 ps, transistors). At the bottom of the window the up switches run saturated, so their common source sits a PMOS gate-source voltage above vctrl and swings further at every hand-over than the down pair's does. A trim of the up drivers alone moved both ends together (-0.03 ps at 0.2 V, +3.8 ps at the top, ss) and left the spread of about 4 ps. Up switches of 16, 20 and 24 fins, with the up-side drivers scaled to them, narrowed the spread at ss to 2.3, 1.6 and 1.2 ps. The up switches are now 20 fins with drivers of 7 and 6 fins. A stronger follower on the dump node then widened the spread again, because the follower settles about 9 mV above vctrl at 0.2 V and 4 mV below it at the top at tt, and the switch sources share that difference with vctrl at every hand-over. The bench reads -1.3 to +1.0 ps at tt, -1.2 to +1.2 ps at ss and -1.2 to +1.2 ps at ff (bench pfdcp, transistors), so the offset is still outside 1 ps at both ends of the window. Holding the follower's input drain at the dump node's level would remove the remaining term.
