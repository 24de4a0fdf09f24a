Switched capacitors broke the operating point
=============================================

A band load made of an NMOS switch in series with an ideal capacitor left the capacitor node floating while its band bit was low.
With ten such loads on the line the operating point failed (every node went to NaN in the first Newton step, and gmin and source stepping failed), although one or two loads converged.
The load is now a MOS capacitor whose source and drain are driven by the band bit, which leaves no floating node, and it was seen in exploratory transistor runs of the line at tt.
