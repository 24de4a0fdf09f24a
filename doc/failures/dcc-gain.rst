Single-stage transconductor left too much residual
==================================================

A five-transistor transconductor with 84 nm devices integrating on the trim capacitor had a gain near 52, so the loop settled 0.55 ps away from equal high times for every 0.1 V that trim moved from the transconductor's own balance point.
That balance point is the mirror's diode voltage, which sat at 0.42 V at ss and could not be held at vdd/2 with devices large enough for matching.
A resistor-loaded preamplifier now precedes the transconductor, and the rx bench at tt gives a residual of 0.065 ps for 0.1 V of trim.
