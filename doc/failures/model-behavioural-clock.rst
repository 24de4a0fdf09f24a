Behavioural forwarded clock slowed the line run
===============================================

The model bench's forwarded clock was moved from pwl voltage sources to behavioural sources with the same corners, because a pwl source sets a breakpoint at every corner and ngspice cuts the time step to a tenth after each one. The line run at tt then had 2979 time points against 3474, and its reads moved by at most 0.27 ps (runs build/runs/base_model_tt and build/probe/lineb, transistors). Run back to back on the same load, however, the same line deck took 129.5 CPU seconds with behavioural sources against 114.8 s with pwl sources (build/probe/linepair). The receiver's input network is stiff (it aborts at a 3 ps ceiling at ff), and steps that cross the input's corners unannounced cost more Newton iterations than the breakpoints saved.

The line and window runs keep pwl sources. The dcc run keeps behavioural sources, because with them its duty gain at a 3 ps ceiling matches a run at 1 ps (169.5 against 169.6 ps/V at tt), where the pwl deck read 177.7 (development runs in build/probe/dcc1p).
