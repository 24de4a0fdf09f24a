Switched capacitors broke the operating point
=============================================

A band load made of an NMOS switch in series with an ideal capacitor left the capacitor node floating while its band bit was low.
With ten such loads on the line the operating point failed (every node went to NaN in the first Newton step, and gmin and source stepping failed), although one or two loads converged.
The load is now a MOS capacitor whose source and drain are driven by the band bit, which leaves no floating node, and it was seen in exploratory transistor runs of the line at tt.

That MOS capacitor in turn left no operating point with its bit high (see the note on band loads with a band bit high). The final load keeps the switch, puts a 1 Mohm bleed from the switched node to the tap so the node never floats, and uses the gate of an NMOS device on the tap as the capacitor.
