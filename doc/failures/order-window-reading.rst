Order deck read the window edges low
====================================

The order deck read the window edges at 15.50 / 15.71, 19.23 / 18.88 and 14.12 / 13.92 ps (early / late at tt, ss and ff, CI run of 44e6e0b, transistors), while the model bench read 16.98 / 16.51, 20.16 / 20.14 and 14.25 / 14.35 ps on the same netlists, up to 1.48 ps apart against the 1 ps that the two must agree within.
Three causes were found, all in the order deck.

Cause
-----

The detector buffers drove only ``detect``. In the core, refd and fbd also drive the PFD and the input multiplexers of its enable retimer, so the window flops' clock and data edges were faster in the deck than in the product.
A development run at the CI run's own lock point (band 3 at 0.3393 V, tt, run build/ordx/e1_tt) with the PFD, the retimer and the pump added put the vdd/2 crossings of its alternating sweep at 16.80 and 16.88 ps, against 16.12 and 16.23 ps in the CI run's waveforms read the same way.

The edge was the largest swept offset at which the flop's output stayed below 30% of vdd.
That is a lower bound, up to one sweep step (0.52 ps at tt) below the true edge, and it is taken at a threshold below the logic's.
Read at vdd/2 with interpolation, the CI run's own waveforms give 16.12 / 16.23, 19.75 / 19.92 and 14.35 / 14.18 ps.

The deck also chose its band by the sign of ph0's offset at vdd/2, not by the early/late flop at the force_mid level, and locked one band slower than the sequencer (see the note on the order deck's band rule).

The flop's output is a held level, and it rises through intermediate levels over about 1 ps of offset because the C2MOS flop does not regenerate.
What counts for the logic is whether the hold sets.
In run build/ordx/e1_tt, single events one per clk625 period set the early hold at -17.04 ps (flop output 0.56 V) and not at -16.49 ps (0.17 V), and the late hold at +16.96 ps (0.48 V) and not at +16.46 ps (0.12 V).
The vdd/2 crossings of those single events, 16.74 and 16.78 ps, lie between them.
The pattern of the cycles around an event moves the crossing by 0.12 ps or less: alternating +/-m cycles, a monotonic ramp on each side and single events give 16.80, 16.86 and 16.74 ps early and 16.88, 16.80 and 16.78 ps late in the same run.

Fix
---

The deck loads refd and fbd with the product's PFD and retimer and drives the pump into the source that holds vctrl, chooses its band by the sequencer's rule, and takes each edge where the flop's output half a period after its clock crosses vdd/2, interpolated between the two sweep cycles around the crossing.
The per-cycle reads that judge ``window_in`` still need a level within 30% of a rail, because an undecided output may or may not set the hold.
