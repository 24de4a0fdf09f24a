Line deck operating points at ss found only by source stepping
==============================================================

In the CI run of 44e6e0b the line deck took 13.2 CPU minutes at ss against 10.0 at tt. Five of its six operating points at ss failed dynamic and true gmin stepping and were found by source stepping, and the run's log at tt and ff shows gmin stepping completing every time. Exploratory operating points of the loaded line at ss with every band bit low (build/exp/op_ss_sparse, transistors) took about 0.6 CPU minutes each by source stepping with the Sparse solver, so the operating points alone cost about 3 of the 13.2 minutes.

Cause and fix
-------------

The singular internal nodes of the band capacitors and of the dcc leave gmin stepping without a solution at ss. With KLU the same five operating points still fell back to source stepping but took 0.15 to 0.26 CPU minutes each (build/exp/op_ss_klu), and at ff and tt KLU found every one of five vctrl levels by gmin stepping in under 0.1 CPU minutes. On a stretch of the loaded line at 3 GHz (band 7 at 0.2 V, build/exp/p_base and p_klu) KLU gave the same three delays within 1 fs. The line deck now asks for KLU itself. Its runs at tt, ss and ff (build/line_cut_tt2, line_cut_ss2 and line_cut_ff2) read every delay of the CI run within 2 fs and took 9.59, 9.32 and 10.83 CPU minutes against the CI run's 9.99, 13.23 and 11.11. At ss three of the six operating points still needed source stepping. ngspice cannot change the solver within a session (``option sparse`` followed by ``reset`` kept KLU), so an operating point that KLU did not find would end the run with a line error.
