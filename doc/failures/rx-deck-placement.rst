rx deck placed the dcc away from its own waveforms
===================================================

The post script of the rx deck takes ref's balance and duty gain and the probes' filter states again from the saved waveforms and fails when the deck's own placement differs. The first runs failed that check at tt for three reasons.

- ``meas avg`` moves the ends of its window onto time points (a window to 3.8401 ns ran to 3.8416 ns), which moved the inverters' mean outputs by up to 0.3 mV (run build/d1_tt). The deck now takes each mean as a trapezoid sum over the exact window, with the points outside it moved onto its ends.
- The probes' first rise of ph4 lies 0.1 fs after the start of cycle 8, where the search began, and ``meas`` missed it, so the window was one cycle shorter than the post script's (run build/d3_tt). The search now begins a quarter period earlier.
- The rise search overwrote a vector that the next filter's mean used (run build/d3_tt). It has a name of its own.

The deck's balance agreed with the waveforms' within 2 uV and its filter states within 0.1 uV once these were mended (run build/d4_tt, transistors).
