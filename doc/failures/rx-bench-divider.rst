rx bench lost its operating point with the product's loads
==========================================================

With each receiver loaded by pre, its band loads, detector buffers and the divider, the rx deck stopped at tt with "Transient op failed, timestep too small" after gmin and source stepping had failed.
Operating-point runs of one receiver with parts of its load showed that the divider alone caused it, even with .nodeset on its nodes, because its dynamic nodes have no unique DC state.
The divider's nodes now start from a state given by .ic, as in the div8 bench, which converged at tt, ss and ff.
At two corner crossings (ff with passives at 1.2, ss at 0 C) the deck failed the same way, and the receiver's latch (ya, yb), whose inputs rest at their common mode, now starts from a state given by .ic too.
