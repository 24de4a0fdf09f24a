Line sweep aborted at ff
========================

At ff the model bench stopped in its line sweep, which is the line bench's deck of the whole product at 5 GHz. ngspice aborted four of the 56 transients with "Timestep too small", each reporting trouble at the forwarded clock's input node inp, 0.36 ns and 0.76 ns into the run, and the bench exited with an error as it must. The fit at ff therefore has no figures from this landing. The cause lies in the line bench's input drive at ff and is not mended yet; the ff parameter file in the test cases is the first fit, made from the last landing's line bench.
