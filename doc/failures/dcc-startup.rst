Start-up device stayed on at ff
===============================

With a 4-fin sense device (N9) the start-up node sat at 0.30 V at ff, so N11 stayed partly on, the bias current rose, and the integrator's gain grew 2.8 times (7 MHz of loop bandwidth in an exploratory run).
N9 now has 16 fins, sx sits under 20 mV at every corner, and the bias still starts from a supply ramped from zero with uic.
