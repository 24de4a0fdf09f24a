pfdcp runs without a reset
==========================

With behavioural clocks, the pfdcp deck was also made to alter DC sources for the offset, the release time, ``lead`` and the held vctrl between its 23 runs, in place of changing parameters and reloading the circuit. Its transients had 16% fewer time points than the previous deck's and about 14% fewer Newton iterations, yet run back to back at tt it took 3.73 CPU minutes against 3.68 for the previous deck (development runs in build/probe/pair, transistors, same figures within 0.03 ps). Each run's operating point then started from the end state of the run before and took about 620 iterations, against about 310 from a reloaded circuit (three offsets at tt, build/probe/pfd), which ate the gain of the transients.

The deck keeps the behavioural clocks and reloads the circuit before each run, with the offset, the release time, ``lead``, the held vctrl and ``running`` as parameters.
