div8 start state with a floating node
=====================================

The div8 testbench failed at ff before the transient began, because the operating point did not converge (ngspice reported a singular matrix at ``xc.m3a``). The third start state held both series PMOS devices of the last stage's input latch off, which left their shared node floating at 0 degC where leakage is too small to define it. The testbench now sets that node, and the matching nodes of the first two stages, in the same ``.ic`` line, and the divider then starts and divides by 8 from all three states at tt, ss and ff (``signoff sim`` of the div8 bench with a private configuration).
