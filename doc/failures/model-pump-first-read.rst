First read after the release in the pump row
============================================

With the finer window sweep, the model bench's bandwidth at ss fell from 57.01 to 52.82 MHz and I_cp from 24.90 to 23.24 uA (run build/runs/fin1_model_ss against the CI run of 44e6e0b, transistors). Only the pump's knot at -20 ps had moved, by a fifth. The first read of the sweep, in the cycle after the release, carried +0.011 fC where its neighbours carried about -0.5 fC, because the retimer's enable cut that cycle's down pulse at ss, and the new sweep's first read (-22.9 ps of error) fell inside the knot's 5 ps reach. The previous sweep started at -22 ps of input duty, whose read (-27 ps of error) lay outside every knot, so the same read had been left out by chance.

The pump row now leaves out the first read of the sweep at every corner. The window edges still use it.
