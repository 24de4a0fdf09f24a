Search band of the model one band off the sequencer's
=====================================================

The model chose its band by D < T/2 at the mid-window force level (band 3 at tt). The sequencer chooses by the early/late flop, and on transistors that flop reads ph0 early only when ph0 leads ref by more than 8.3 ps at the taps at tt (12.1 ps at ss, 4.8 ps at ff, window runs of build/final3_tt, _ss and _ff). The trim also sits where the dcc balances the high times of ph4 and ph0, which moves ref's fall by 1.7 ps against the centre trim at tt. With both, band 3 at mid-window reads late by 8.8 ps and the sequencer keeps band 2, which reads early by only 0.37 ps. An earlier run of the same bench (build/m3_tt) read the flop's zero 0.3 ps further out and kept band 1, so at tt the choice between bands 1 and 2 rests on sub-picosecond figures.

The model now takes the flop's zero from the duty sweep of its window run, the detector offset (error at the taps minus D - T/2) and the dcc's balance from the loaded line at mid-window, and applies the sequencer's rule to them. An attempt to find the flop's zero on the detector deck with offsets of ±6 ps failed, because the flop never changed over that span.
