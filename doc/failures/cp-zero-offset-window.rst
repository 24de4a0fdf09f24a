Zero-charge offset over the window
==================================

With 8-fin switches on both sides and the reference from rbias, the net charge crossed zero at -4.3 ps of offset at ss and -3.3 ps at ff with vctrl = 0.2 V, against -0.1 ps and -0.2 ps at vdd - 0.2 V (development sweeps of pfd, retime and cp behind the detector buffers, seven offsets up to 20 ps, transistors). At the bottom of the window the up switches run saturated, so their common source sits a PMOS gate-source voltage above vctrl and swings further at every hand-over than the down pair's does. A trim of the up drivers alone moved both ends together (-0.03 ps at 0.2 V, +3.8 ps at the top, ss) and left the spread of about 4 ps. Up switches of 16, 20 and 24 fins, with the up-side drivers scaled to them, narrowed the spread at ss to 2.3, 1.6 and 1.2 ps. The up switches are now 20 fins with drivers of 7 and 6 fins. A stronger follower on the dump node then widened the spread again, because the follower settled about 9 mV above vctrl at 0.2 V and 4 mV below it at the top at tt, and the switch sources shared that difference with vctrl at every hand-over. The bench read -1.3 to +1.0 ps at tt, -1.2 to +1.2 ps at ss and -1.2 to +1.2 ps at ff (bench pfdcp, transistors), so the offset was still outside 1 ps at both ends of the window. The follower was a single stage in which one input device had its drain on dump and the other on the mirror diode, so their drain voltages were equal only near one level of vctrl.

Attempt 4 made the follower a two-stage amplifier. The input pair compares dump with vctrl and drives a mirror whose output (bout) sets the gate of a PMOS source into dump, against an NMOS sink on vbcp that draws the tail's current. The PMOS source has twice the fins of the mirror's diode at twice its current, so bout sits at the diode's level when the loop is balanced, and both input devices and both mirror devices see equal drain voltages. The follower's DC offset fell to between +0.2 and -0.9 mV over the window at every corner (DC operating points of the pump and rbias, transistors). The zero-charge offset became -0.79, +0.89 and +0.76 ps at 0.2 V, vdd/2 and vdd - 0.2 V at tt, -0.05, +0.51 and +0.98 ps at ss, and -0.75, +1.00 and +0.99 ps at ff (development sweeps with the bench's sweep deck and offsets of 0, 5, 10 and 20 ps either way, transistors). The old offset had been holding the mid-window figure down, so the spread moved towards positive offsets instead of narrowing. The high first-stage gain also left the loop poorly damped, because the pole at bout sat close to the crossover that the 500 fF capacitor sets. The impedance of dump peaked at 3.9 times that of its capacitor near 470 MHz at 0.2 V (tt, AC analysis of the pump alone, transistors). A 50 kohm resistor from bout to the mirror diode carries no current when the loop is balanced and lowers the first stage's gain, which took the peak to at most 1.16 times at every corner and left the DC offset between +2.0 and -1.7 mV (ss). The sweeps then read -0.72 ps at 0.2 V (tt) and +1.04 ps at vdd/2 (ff).

Attempt 5 widened the down dump switch to 16 fins, twice the main down switch. While the pump idles, the down source's drain (dsrc) then sits higher than while it pumps, by 7 mV at 0.2 V, 22 mV at vdd/2 and 62 mV at vdd - 0.2 V (ff, DC operating points, transistors), so at the start of each down pulse that node gives back charge and the pulse draws less from vctrl. The heavier load on dnb also moved the dump switch's edges 1.3 to 2.2 ps later against dn (tt, waveforms of bench pfdcp, transistors). The trim is largest at mid-window and at the top, where the down switches run saturated and the excess down charge was, and it moved the offset at 0.2 V far less (by 0.03 ps with 12 fins at tt). The follower's offset at the top grows to -2.9 mV at ss, because the wider switch raises the down source's idle current and the follower supplies the difference. With 12 fins the sweeps read +0.75 ps at vdd/2 (ff) and -0.75 ps at 0.2 V (tt), and with 16 fins +0.58 ps at vdd/2 and +0.66 ps at the top (ff). The bench reads -0.51, +0.41 and +0.36 ps at 0.2 V, vdd/2 and vdd - 0.2 V at tt, -0.69, -0.31 and +0.42 ps at ss, and -0.18, +0.58 and +0.66 ps at ff (bench pfdcp, transistors), inside 1 ps over the whole window at every corner.
