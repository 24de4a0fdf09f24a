Dcc run aborted at ff
=====================

At ff the model bench's dcc run (two dcc instances against ±2 ps of high-time difference, and two receivers driving pre at trims 50 mV apart) aborted 146 ps into its transient with "Timestep too small", trouble at vbp, while ngspice exited with code 0 (build/final2_ff). The bias in that deck carries only the two pre stages and 1 fF of route. The same deck at a 1 ps ceiling ran to the end in 20 s of CPU. The bench now runs an aborted dcc deck once more at 1 ps and fails if that aborts too. The line runs have the same fallback, first with Sparse in place of KLU and then at 1 ps.
