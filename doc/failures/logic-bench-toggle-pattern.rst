Toggled early/late bit ended on four equal samples
==================================================

The first pattern of the lead_toggling case toggled the early/late bit every
clk625 cycle and then forced three ph0-first samples before the bit settled to
its true value (ref first). The last toggled sample was also ph0 first, so the
sequencer saw four equal samples and released ph0 first, as its rule allows.
The sample before the three forced ones is now ref first. With that pattern
the case passes on the product (four samples) and fails when the sequencer
takes the side from three or from one sample, which was checked by editing a
copy of the sequencer.
