Per-read line deck misreads a failed operating point
====================================================

On the revision with its own bias for pre and the dummy stage, the per-read line deck at ff found no operating point for band 4 at vdd/2, 5 GHz ("Transient op failed, timestep too small", run build/line_runs/old_ff, transistors). signoff voided the run. The deck went on and took the read as early with a delay of 0, because every measure of the failed read kept its value from the read before, so the swing check passed and the pairs stayed at 0.

Cause and fix
-------------

The deck started every read from its own operating point and checked neither the operating point nor the transient. The stepped deck makes that read inside a running transient, where it reads 85.9 ps (run build/line_runs/new_ff3), and it checks after every pause that the transient reached the pause, so an aborted transient ends the bench with an error instead of a read. No operating point of the stepped deck has failed in the runs so far, and one that did would void the run through ngspice's error.
