Lock bench band chosen by a rule of its own
===========================================

The lock bench called a band early when the line delay D was below T/2 with trim at vdd/2 and vctrl at vdd/2, while the sequencer takes the slowest band whose early/late flop reads ph0 ahead of ref at the force_mid level, with the dcc running. The two rules differ by the receiver's duty at trim centre, by the force level under switching and by the flop's own decision point. The bench's band could therefore differ from the product's by about one band step (review R27).

The bench now reads the flop itself at the force_mid level that the pump holds, with the trim at the dcc's balance. The flop reads early only well ahead of zero error: at tt band 3 reads -0.34 ps and late while band 2 reads -9.28 ps and early, and at ss band 1 reads -3.98 ps and late. At ff band 4 read -5.96 ps and early at one trim and -3.29 ps and late at the other, so the band there depends on where the dcc holds trim (run folders build/runs/f_tt, f_ss and f_ff, transistors). The runs lock in bands 2, 0 and 3 (tt, ss, ff). A first version of the new reads, not yet settled, read band 2 at tt at -6.2 ps and late and chose band 1 (build/runs/p2_tt), so a model of the search must use the flop's decision point as measured on settled lines, not D = T/2.
