Stepped line deck without an operating point at ff
==================================================

In the sign-off run of commit 00a37a1 the line deck at ff found no operating point for the chain that starts with band 4 at vctrl = 0.2 V (gmin and source stepping failed with singular matrices at the band capacitors' inner nodes, and the transient operating point stopped with a time step too small). The deck did not stop there: the failed transient left no plot, the check of how far the run had reached kept the value of the previous chain, and the four reads of bands 4 and 5 were printed with delays of 0, so the post script was not run and every line row at ff failed. The taps had just been loaded alike, which adds the dcc's buffers and the interpolator's dummy to every tap. The per-read deck had met the same failure at ff in band 4 (failure note "Per-read line deck misreads a failed operating point").

A fresh transient now finds its operating point with every band capacitor off, and the read's band bits switch on at the first stop, as they do between the reads of a chain. The reached time is cleared before each check, so a run without a plot is reported as a line error. The deck then read every line row at ff (run build/lf_ff of the development worktree, transistors), with delay_min_ps 43.91, delay_max_ps 215.4 and the search position 0.4274.
