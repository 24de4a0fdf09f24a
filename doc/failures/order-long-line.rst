A line beyond one period does not swing
=======================================

The case beyond one period had run on taps made by bench sources, because the delay line cannot be held above T at 5 GHz with full swing.
Clocking the locked line faster instead, so that its delay is 1.5 periods, does not work either.
At 13 GHz in band 1 at vctrl 0.35 V (tt), ph3 swung 0.09 V and ph4 did not move, because every stage needs most of a half period to slew.
A line held at 1.5 T puts ph[k] where the line locked at T/2 puts ph[3k mod 8], so the bench now wires a second detector to the locked taps in that order.
Its samplers see the edges, slopes and swing of the real line at 1.5 T, while the product's own detector keeps its usual taps.
