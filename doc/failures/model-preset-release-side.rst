Preset starts near lock released on the wrong side
==================================================

In the model's cold starts at tt (build/final_tt) one start_preset start, released from 0.335 V in band 2 with ph0 a few picoseconds early, took 1.72 us to lock, against 0.56 us for a forced start. The early/late flop reads ph0 early only when it leads by more than its own zero (8.3 ps at tt, 12.1 ps at ss, window runs of the same folders), so for a line released between that zero and T/2 the sequencer releases the detector on ref's side. The detector then pairs each ref edge with the ph0 edge almost a period later, the pump runs vctrl to the top of the window, and the 512-cycle time-out restarts the acquisition. The restart forces the window top, where ph0 leads by far more than the zero, and the loop locks. At ss the same case took 1.93 us, close to the 2 us limit.

No forced start of these runs met the case, because the window top leaves the line far shorter than T/2. It is not mended here. It needs a smaller zero offset of the early/late flop (its clock and data paths through the detector buffers and its own setup time), or a release decision that allows for the offset.
