Release side unknown after reset
================================

In the first run of the new testbench lead_q read x from reset until the first
release. It is loaded only in RELEASE and had been left out of the reset
branch when the sequencer was rewritten. The retimer would have seen an
unknown side select while the detector was disabled. lead_q now resets to 0.
