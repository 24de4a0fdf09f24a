KLU did not shorten the pfdcp deck
==================================

The pfdcp deck was run with ``.option klu`` to cut its CPU time, because KLU had cut the receiver deck's operating point from 15.6 s to 4.3 s. It gave the same figures as the default solver within a relative 3.6e-4 at tt, ss and ff, and took 4.01, 4.37 and 4.69 CPU minutes against 4.53, 4.22 and 4.33 with the default solver (runs build/h_rxpf/pf_new_tt, fin2_pfdcp_ss, fin2_pfdcp_ff and old_pfdcp_tt, old_pfdcp_ss, old_pfdcp_ff, transistors, on a machine at a load of 7 to 9). The difference is within the spread of the machine's load, because the deck's time goes into evaluating the devices of the detector cell, the pump and the static pump at every step of its 23 transients, not into the matrix. The deck keeps the default solver.
