Cosimulation vectors reversed
=============================

In the first cosimulation of the logic with ideal sources no output ever
changed. A display added to a copy of the top level showed that the first node
of a ``d_cosim`` vector reaches the most significant bit of the Verilog port,
so clk625 arrived on ``din[24]``. Both vectors of the ``d_cosim`` instance in
``benches/cosim_smoke.sp`` are now listed from bit 24 down to bit 0, and the
bench checks the whole output word.
