Shorter offset runs moved the detector figures
==============================================

To cut the pfdcp deck's CPU time, its 23 offset runs were shortened from 1.3 ns to 1.1 ns, so that the last two whole cycles measured were the third and fourth ``ref`` edges after release instead of the fourth and fifth. At tt the run took 3.77 CPU minutes against 4.01 with 1.3 ns (runs build/h_rxpf/fin_pfdcp_tt and build/h_rxpf/pf_new_tt, both with KLU, transistors), which is within the spread of the machine's load, and the figures moved: ``reset_loop_ps`` from 46.2 to 50.8 ps, ``zero_offset_low_ps`` from -0.40 to -0.65 ps and ``overlap_window_max_ps`` from 27.4 to 29.3 ps. The earlier cycles are not yet settled after release, so the runs keep 1.3 ns.
