Lock window spread with the corner
==================================

The window delay was two low-threshold inverters, and the flops' setup adds to it, so the window edge followed the speed of the gates.
An offset sweep of the window flops gave edges near 10.4 ps at ff and 19.6 ps at ss, a ratio of 1.9, which left about 0.4 ps between the ff edge and the +10 ps case that must read in window.
No inverter sizing can hold the edge above about 11.5 ps at ff and below about 18.5 ps at ss at once.

Starving the first inverter from the line's vbn and vbp alone did not help.
With 8 fins the delay was 19 ps at tt in the order bench (the window edge near 25 ps), and with 24 fins the edges were 13.0, 16.0 and 21.6 ps at ff, tt and ss (ratio 1.66), because the search locks a heavier band at ff and so raises the bias current there.
A quarter-scale copy of the band load on the starved node makes the delay follow the band as the taps do, and 64-fin starving devices with a 14/10-fin output inverter put the edges at 12.1, 13.1 and 17.2 ps (ratio 1.42).
These sweeps drove the window flops and detector buffers from bench clocks, with the bias from rbias at each corner's lock level (schematic transistors, runs not kept).
The order bench measures the edges on the whole product at every corner.
With the line redrawn (60-fin starving devices and MOS band capacitors) and the band copy redrawn to match, the order bench measured window edges of 15.7 ps at tt, 13.5 ps at ff and above 19.1 ps on the late side at ss (ratio about 1.4 or more), so the +20 ps events at ss read in window.
The window is still open at ss.
