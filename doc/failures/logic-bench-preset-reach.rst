Presets outside the searched band
=================================

At tt the search picks band 1, whose shortest delay at the window top is
70.1 ps, so the case with a line 40 ps short (60 ps) found no vctrl and stopped.
A preset is now placed in a band that reaches both T/2 and the preset delay,
the searched band first. Where none reaches the preset exactly, the nearest end
of a band's table is taken, and the case reports the error that it really
starts from: at tt the short preset is band 0 at 0.50 V, 39.2 ps short. The
case fails if that error is more than 5 ps from the one asked for.

No band reaches 1.5 periods (300 ps) inside the tt table, whose longest delay
is 192 ps (band 3 at 0.2 V), and below the table the line stalls. The
false-lock cases therefore shorten the input period until the longest delay in
the table, taken 10 mV inside its end, is 1.5 periods. The order samplers and
the window flops see the same relation to the period as at 5 GHz, which is all
the logic reads.
