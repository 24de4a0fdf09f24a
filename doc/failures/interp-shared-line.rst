Interpolators sharing one line
==============================

To cut the interp bench's CPU time, seven more ``pi`` cells, each with its two ``obuf`` and 10 fF loads, were hung on the taps of the loaded line, so that eight codes could be read in one run. A 2 ns run at tt (band 3, vctrl 0.3253 V, 2 ps ceiling) took 101.6 s of analysis against 40.5 s for the line with its own single pi, and the delay from ref to ph4 rose from 99.89 ps to 124.30 ps (development decks build/exp/e1.sp and e3.sp, transistors).

Cause
-----

Each pi puts two 6-fin slvt pair gates on every tap, so each extra instance adds about 3.5 ps to the line at a fixed vctrl. At tt band 3 reads 91.6 ps and band 4 reads 101.5 ps at mid-window, so three extra instances would already move the sequencer's band from 3 to 2. The taps would then sit in a band and at a bias that the product never uses. Each instance also costs about a fifth of the loaded line's time, so eight instances need 2.5 times the CPU time for each nanosecond and save little over one pi with shorter code windows.

Fix
---

The bench keeps the product's single pi on the line. A sweep of one period a code was tried in its place and was not taken either (failure note "Interpolator INL with one period a code").

A 4 ps ceiling was tried on the same deck as well, and the transient aborted at 348.75 ps with "timestep too small" at ``inp`` (build/exp/e2.sp), so the 2 ps ceiling is kept.
