dcc settling longer than the TIMING field
=========================================

dcc_large_start sets TIMING's dcc field to the time that a 4.5% duty error
(9 ps) takes to settle to 0.3 ps, the fitted time constant times ln 30. The
first tt table carried the dcc of the last landing, 292 ns, which needs 0.99 us
(621 clk625 cycles), beyond the field's largest value of 15 x 32 cycles
(0.77 us), and the sequencer declared lock with 0.64 ps of duty error left.
The redrawn dcc (R14's 2 to 5 MHz) fitted at 30.7 ns needs 3 units (96 cycles),
and the case now locks at 0.60 us with the duty error below 0.01 ps.
