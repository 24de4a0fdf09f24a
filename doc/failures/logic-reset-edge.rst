Reset without an event
======================

The first run of ``benches/reset_x.py`` counted 10 unknown outputs while reset
was held and the clock had not yet run. The testbench declared ``rst_n`` low
from the start, so the asynchronous reset never saw an event and the flops
stayed unknown until a clock edge. The testbench now drives ``rst_n`` low at
time zero, as the ivlng shim does in ngspice, and the count is 0.
