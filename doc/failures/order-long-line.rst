A line beyond one period does not swing
=======================================

The case beyond one period had run on taps made by bench sources, because the delay line cannot be held above T at 5 GHz with full swing.
Clocking the locked line faster instead, so that its delay is 1.5 periods, does not work either.
At 13 GHz in band 1 at vctrl 0.35 V (tt), ph3 swung 0.09 V and ph4 did not move, because every stage needs most of a half period to slew.
At 5 GHz in band 7 at 0.2 V, the slowest point of the window, ph1 swung 0.48 V, ph3 0.32 V and ph4 did not move (tt, development run build/ord/exp, transistors).
A line held at 1.5 T puts ph[k] where the line locked at T/2 puts ph[3k mod 8], so the bench wires eight more samplers of the product's cell in that order.
They watch the phase outputs (out0 to out7), because samplers on the taps themselves would add a sampler's load to every tap in every run of the deck.
They see the timing and full swing of a line at 1.5 T with the output buffers' edges, while the product's own detector keeps its usual taps.
