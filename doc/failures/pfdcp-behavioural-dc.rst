Behavioural clocks broke the pfdcp deck's DC sweeps
===================================================

The pfdcp deck's clocks and release were moved from pulse and pwl voltage sources to behavioural sources, so that their corners set no breakpoints, and the offset and release time became DC sources that the control block alters between runs. The first run at tt lost every DC point of the pump: the first DC sweep found no operating point by gmin or source stepping and fell back to a transient operating point, and its current columns came out empty (a run at tt, stopped there and not kept). A behavioural source's ``time`` holds the swept value during a DC sweep in this ngspice (a test deck with ``v = time*1e9`` read 2e8 at the second point of a sweep from 0.2 V), so the clocks and ``rel`` took arbitrary levels and released the detector.

Every behavioural source of the deck is now multiplied by ``v(run)``, a DC source that stays at 0 until the DC section is done (set now by the parameter ``running``, see failure note "pfdcp runs without a reset"). The DC figures then matched the previous deck's within a relative 2e-4 (run build/runs/pfd_b2_tt against the CI run of 44e6e0b).
