Force dividers leaking into vctrl at ss
=======================================

With the second divider for ``force_mid`` in place, the idle current into vctrl at ss (100 C) was 30 nA at vctrl = 0.2 V, against 2 nA at tt (bench pfdcp, DC operating points, transistors). The loop must answer it with a phase offset of the leakage over the pump current times the period, which came to 0.36 ps at 0.2 V, above the static budget's 0.3 ps for leakage. An operating point at ss with each block removed in turn put 29 nA in the pump. The channels of the pump switches carried under 20 pA there, and the rest came through the off lvt switches of the two dividers, which hold 0.47 V and 0.2 V across them. The divider switches are now rvt at twice the fins, which leaves 10 nA at ss and 0.2 V (0.12 ps) and moves the forced levels by under 5 mV (bench pfdcp, transistors).
