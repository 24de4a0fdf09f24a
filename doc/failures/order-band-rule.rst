Order deck locked one band slower than the sequencer
====================================================

The order deck chose the slowest band in which ph0's offset at the detector buffers was negative with vctrl at vdd/2.
The sequencer takes the slowest band in which the early/late flop reads ph0 early with vctrl at the pump's force_mid level.
The flop needs ph0 to lead by a few picoseconds, and the force_mid level lies 4 to 6 mV above vdd/2.
In the CI run of 44e6e0b the deck locked in bands 3, 1 and 5 (tt, ss, ff) and the model bench, which follows the sequencer's rule, in bands 2, 0 and 4.
At tt, band 3 at the force_mid level (0.3548 V) reads ph0 4.75 ps early at the detector buffers while the flop still reads late (run build/ordx/n1_tt, transistors), so the sequencer takes band 2.

Cause
-----

The deck's rule ignored the flop's own threshold and the force divider's level.

Fix
---

Before the search the deck reads both force levels from the pump's own dividers, with the source that holds vctrl let go and force_mid or force_top asserted (0.3548 and 0.4996 V at tt).
Each search read then takes the early/late flop's output half a period after the last refd rise, with the PFD disabled as in the sequencer's search, and a band reads early when that output is above vdd/2.
