Cosimulation ports wider than 32 bits
=====================================

With the register bus added, the cosimulated top first had one input vector
of 36 bits and one output vector of 39 bits. In the smoke deck the outputs at
11 ns read force_top and dcc_hold low and two bits of prdata high, and the run
did not finish in 10 minutes. The Icarus shim of ``d_cosim`` holds each port
value in one 32-bit word (``src/xspice/verilog/icarus_shim.c`` in the ngspice
sources), so bits above 31 are lost or land elsewhere. ``lulvane_logic`` now
has two input ports (``din[13:0]`` and ``bus_in[21:0]``) and two output ports
(``dout[20:0]`` and ``bus_out[17:0]``), each within 32 bits, and the decks list
the nodes port by port.
